"""Waveforms written by ngspice's wrdata (with wr_singlescale and wr_vecnames)
and the crossings measured on them.

A table has one time (or sweep) column first and one column per vector. Every
reader here fails loudly, with MeasureError, on a missing file, a missing
vector, a garbled line or a crossing that is not there: a figure is never made
up from a partial waveform.
"""

import math
from pathlib import Path


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_table(path):
    """Return {name: [values]} from a wrdata file; the first column keeps its own name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name repeats in the header {names}")
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {words}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    scale = columns[0]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the first column ({names[0]}) runs backwards")
    return dict(zip(names, columns))


def vector(table, name):
    """One vector of a table by its ngspice name, such as v(dout0)."""
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no vector {name}; the table has {sorted(table)}")
    return table[key]


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside its span."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            return v1 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


def crossings(times, values, level, edge):
    """Every time where the waveform crosses level; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def first_crossing(times, values, level, edge, after=None, before=None):
    """The first crossing of level on edge inside (after, before); it must exist."""
    for when in crossings(times, values, level, edge):
        if (after is None or when > after) and (before is None or when < before):
            return when
    span = f" between {after:g} and {before:g}" if after is not None and before is not None else ""
    raise MeasureError(f"no {edge} through {level:g}{span}")
