"""Figures of the whole-macro benches, from their waveforms and plans.

Every function raises MeasureError where its input cannot give the figure:
a missing vector, a window outside the waveform, an edge that is not there.
"""

from meas.wave import MeasureError, crossings, first_crossing, value_at, vector

WORD_BITS = 16
# A bit is read as a solid level only: above 80 % or below 20 % of the supply.
HIGH_SHARE, LOW_SHARE = 0.8, 0.2
# Sampling point of a read: its cycle's end, less this (ns), just before the next edge.
SAMPLE_BEFORE_END_NS = 0.2


def bit_level(volts, vdd):
    """1, 0, or None for a level between the two thresholds."""
    if volts >= HIGH_SHARE * vdd:
        return 1
    if volts <= LOW_SHARE * vdd:
        return 0
    return None


def score_reads(table, reads, vdd, outputs="v(dout{bit})"):
    """Count correct bit reads: DOUT of each read cycle at its end against the word written (DR-3).

    Returns (bits_ok, misses), misses a list of (cycle, bit, expected, volts)."""
    if not reads:
        raise MeasureError("the plan has no reads to score")
    times = table["time"]
    ok, misses = 0, []
    for read in reads:
        when = (read["end_ns"] - SAMPLE_BEFORE_END_NS) * 1e-9
        for bit in range(WORD_BITS):
            volts = value_at(times, vector(table, outputs.format(bit=bit)), when)
            expected = read["word"] >> bit & 1
            if bit_level(volts, vdd) == expected:
                ok += 1
            else:
                misses.append((read["cycle"], bit, expected, volts))
    return ok, misses


def access_time(table, read, vdd, clock="v(clk)", outputs="v(dout{bit})"):
    """Clock pin's 50 % rise to the last DOUT bit's last 50 % crossing towards its read value, in ns.

    Each bit must end the cycle at the word's level; a bit that was already at its
    level and never crossed counts from the edge itself (zero), so the bench reads
    after the inverse word to make every bit move."""
    times = table["time"]
    start, end = read["edge_ns"] * 1e-9, read["end_ns"] * 1e-9
    edge = first_crossing(times, vector(table, clock), vdd / 2, "rise", after=start - 1e-9, before=start + 2e-9)
    latest, moved = edge, 0
    for bit in range(WORD_BITS):
        values = vector(table, outputs.format(bit=bit))
        expected = read["word"] >> bit & 1
        level = bit_level(value_at(times, values, end - SAMPLE_BEFORE_END_NS * 1e-9), vdd)
        if level != expected:
            raise MeasureError(f"DOUT{bit} ends the read of cycle {read['cycle']} at {level}, not {expected}")
        towards = [t for t in crossings(times, values, vdd / 2, "rise" if expected else "fall") if edge < t < end]
        if towards:
            moved += 1
            latest = max(latest, towards[-1])
    return (latest - edge) * 1e9, moved


def output_hold_ns(table, reads, vdd, clock="v(clk)", outputs="v(dout{bit})"):
    """Output hold: the least delay, over reads, from the clock pin's 50 % rise to the first
    50 % crossing of any DOUT bit in either direction before the read's end, in ns."""
    if not reads:
        raise MeasureError("no reads to measure the output hold in")
    times = table["time"]
    least = None
    for read in reads:
        start, end = read["edge_ns"] * 1e-9, read["end_ns"] * 1e-9
        edge = first_crossing(times, vector(table, clock), vdd / 2, "rise", after=start - 1e-9, before=start + 2e-9)
        for bit in range(WORD_BITS):
            values = vector(table, outputs.format(bit=bit))
            moves = [t for way in ("rise", "fall") for t in crossings(times, values, vdd / 2, way) if edge < t < end]
            if moves:
                delay = (min(moves) - edge) * 1e9
                least = delay if least is None else min(least, delay)
    if least is None:
        raise MeasureError("no DOUT bit moved in any read")
    return least


def code_in_force(table, when_ns, vdd, names=("v(ken_n1)", "v(ken_n2)", "v(ken_n3)")):
    """The keeper code that KEN_N[3:1] give at one time: the number of enabled (low) legs B, C, D.

    It must be a thermometer code: KEN_N1 low before KEN_N2, and so on."""
    times = table["time"]
    levels = [bit_level(value_at(times, vector(table, name), when_ns * 1e-9), vdd) for name in names]
    if None in levels:
        raise MeasureError(f"KEN_N is between levels at {when_ns} ns: {levels}")
    enabled = [level == 0 for level in levels]
    code = sum(enabled)
    if enabled != [True] * code + [False] * (len(names) - code):
        raise MeasureError(f"KEN_N[1:3] = {levels} at {when_ns} ns is not a thermometer code")
    return code


def charge_energy_pj(table, current, windows_ns, vdd):
    """Mean energy drawn from a supply over each window: VDD times the integral of its current, in pJ.

    current is the name of the supply source's branch current; ngspice gives a
    source that delivers power a negative current, so the sign is turned."""
    if not windows_ns:
        raise MeasureError("no windows to integrate over")
    times, amps = table["time"], vector(table, current)
    total = 0.0
    for start_ns, stop_ns in windows_ns:
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        if start < times[0] or stop > times[-1] or stop <= start:
            raise MeasureError(f"window {start_ns}..{stop_ns} ns lies outside the waveform")
        charge = 0.0
        points = [start] + [t for t in times if start < t < stop] + [stop]
        for t0, t1 in zip(points, points[1:]):
            charge += (value_at(times, amps, t0) + value_at(times, amps, t1)) / 2 * (t1 - t0)
        total += -charge * vdd
    return total / len(windows_ns) * 1e12


def least_delay_ns(table, first, first_edge, second, second_edge, vdd, windows_ns):
    """The least, over windows, of (second's 50 % crossing - first's 50 % crossing), in ns.

    In each window the first signal's first crossing on first_edge is taken, and the
    second signal's first crossing on second_edge after (first - 1 ns), so that a
    second edge that comes too early shows as a negative margin, not as a later one."""
    if not windows_ns:
        raise MeasureError("no windows to measure in")
    times = table["time"]
    worst = None
    for start_ns, stop_ns in windows_ns:
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        t_first = first_crossing(times, vector(table, first), vdd / 2, first_edge, after=start, before=stop)
        t_second = first_crossing(times, vector(table, second), vdd / 2, second_edge, after=max(start, t_first - 1e-9), before=stop)
        delay = (t_second - t_first) * 1e9
        worst = delay if worst is None else min(worst, delay)
    return worst


def largest_delay_ns(table, first, first_edge, second, second_edge, vdd, windows_ns):
    """The largest, over windows, of (second's crossing - first's crossing), in ns (as least_delay_ns)."""
    if not windows_ns:
        raise MeasureError("no windows to measure in")
    return max(least_delay_ns(table, first, first_edge, second, second_edge, vdd, [window]) for window in windows_ns)
