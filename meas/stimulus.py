"""Pin stimulus of the whole-macro benches, and the plan that their scorers read.

    python3 -m meas.stimulus march  OUTDIR
    python3 -m meas.stimulus access OUTDIR
    python3 -m meas.stimulus access_codes OUTDIR
    python3 -m meas.stimulus read_energy_ones OUTDIR

writes OUTDIR/NAME_stim.spice (one PWL source a pin, on bench nodes s_PIN that
the deck buffers onto the macro's pins) and OUTDIR/NAME_plan.json (the clock
edges, what each cycle does, and the word each read must return). Both are
generated; the decks .include the first and the post scripts read the second.

Timing: 50 MHz, CLK high for the first half of each cycle. Inputs for cycle k
are applied HOLD_NS after the rising edge of cycle k-1, so every input changes
exactly at the stated hold time (DR-1, DR-6); adjacent rows get opposite data.
"""

import json
import sys
from pathlib import Path

PERIOD_NS = 20.0       # 50 MHz
FIRST_EDGE_NS = 10.0   # first rising edge of CLK
EDGE_NS = 0.1          # 100 ps source edges
# The stated hold time (README, pin and timing table): the latest CLK-pin to
# input-latch close measured over the corners, plus margin.
HOLD_NS = 0.5
RESET_CYCLES = 2       # RST_N low for the first two rising edges
SETTLE_CYCLES = 6      # idle cycles after reset: the band code is agreed about four cycles after release
WORD_BITS = 16
ROWS = 16
PINS = ["CLK", "RST_N", "ME", "WE", "ADDR0", "ADDR1", "ADDR2", "ADDR3",
        *(f"DIN{bit}" for bit in range(WORD_BITS)), "BAND0", "BAND1"]


class PlanError(Exception):
    """A stimulus that cannot be built as asked."""


def checkerboard(row):
    """Row r's checkerboard word: bit b is (b + r) mod 2, so adjacent rows and bits differ."""
    return sum(1 << bit for bit in range(WORD_BITS) if (bit + row) % 2)


def march_ops():
    """Checkerboard written and read, then its inverse written and read: 512 bit reads."""
    ops = []
    for inverse in (False, True):
        words = [checkerboard(row) ^ (0xFFFF if inverse else 0) for row in range(ROWS)]
        ops += [("write", row, words[row]) for row in range(ROWS)]
        ops += [("read", row, words[row]) for row in range(ROWS)]
    return ops


def access_ops(slow_row=15, word=0xAAAA):
    """Write the slow word and its inverse into the neighbouring row, read the inverse, then the slow word.

    Row 15 is the far row of the decoder and 0xAAAA sets bit 15, so the far
    column (at the end of RWL) reads the conducting value: its LBL discharges."""
    other = slow_row - 1
    return [("write", slow_row, word), ("write", other, word ^ 0xFFFF),
            ("read", other, word ^ 0xFFFF), ("read", slow_row, word)]


def ones_ops(rows=(14, 15)):
    """Write 16 ones into two rows and read them in turn: the second read's previous word is all ones too.

    Every bit conducts, so each read discharges 16 local bitlines and all 16 GBLs,
    and every DOUT pulses to 0 and back while the output latch is transparent."""
    return [("write", row, 0xFFFF) for row in rows] + [("read", row, 0xFFFF) for row in rows]


def cycles(ops, band_steps=None):
    """The cycle list: reset, settle, then ops. band_steps maps a cycle index to a new band code."""
    plan = [{"op": "reset"} for _ in range(RESET_CYCLES)]
    plan += [{"op": "idle"} for _ in range(SETTLE_CYCLES)]
    for op, row, word in ops:
        if not 0 <= row < ROWS or not 0 <= word < 1 << WORD_BITS:
            raise PlanError(f"row {row} or word {word:#x} out of range")
        if op not in ("write", "read", "idle"):
            raise PlanError(f"unknown operation {op!r}")
        plan.append({"op": op, "row": row, "word": word})
    plan.append({"op": "idle"})  # the last read is scored at the end of its cycle
    return plan


def pin_levels(cycle, previous):
    """Logic level of every pin except CLK and BAND during one cycle."""
    op = cycle["op"]
    levels = {"RST_N": 0 if op == "reset" else 1, "ME": int(op in ("write", "read")), "WE": int(op == "write")}
    row = cycle.get("row", previous.get("row", 0))
    word = cycle.get("word", previous.get("word", 0))
    levels |= {f"ADDR{bit}": row >> bit & 1 for bit in range(4)}
    levels |= {f"DIN{bit}": word >> bit & 1 for bit in range(WORD_BITS)}
    return levels


def build(name, plan, band_plan):
    """PWL text and plan dictionary. band_plan: list of (cycle index, code) or None for the corner's {band}."""
    edges = [FIRST_EDGE_NS + k * PERIOD_NS for k in range(len(plan))]
    stop = edges[-1] + PERIOD_NS
    points = {pin: [] for pin in PINS}

    def step(pin, when, level):
        track = points[pin]
        if track and track[-1][1] == level:
            return
        if track and when - EDGE_NS <= track[-1][0]:
            raise PlanError(f"{pin}: edges closer than {EDGE_NS} ns at {when} ns")
        if not track:
            track.append((0.0, level))
        else:
            track += [(when - EDGE_NS / 2, track[-1][1]), (when + EDGE_NS / 2, level)]

    points["CLK"].append((0.0, 0))
    for edge in edges:
        points["CLK"] += [(edge - EDGE_NS / 2, 0), (edge + EDGE_NS / 2, 1),
                          (edge + PERIOD_NS / 2 - EDGE_NS / 2, 1), (edge + PERIOD_NS / 2 + EDGE_NS / 2, 0)]
    previous, rows = {}, []
    for k, cycle in enumerate(plan):
        when = 0.0 if k == 0 else edges[k - 1] + HOLD_NS
        levels = pin_levels(cycle, previous)
        rows.append(sum(levels[f"ADDR{bit}"] << bit for bit in range(4)))
        for pin, level in levels.items():
            step(pin, when, level)
        previous = {key: cycle[key] for key in ("row", "word") if key in cycle} or previous
    band = None
    if band_plan is not None:
        for k, code in band_plan:
            if not 0 <= code <= 3:
                raise PlanError(f"band code {code} out of range")
            when = 0.0 if k == 0 else edges[k - 1] + PERIOD_NS / 4
            step("BAND0", when, code & 1)
            step("BAND1", when, code >> 1)
        band = band_plan

    lines = [f"* {name} stimulus: generated by meas/stimulus.py ({name}); do not edit.",
             f"* Sources feed nodes s_PIN, which the deck buffers onto the pins. {len(plan)} cycles."]
    for pin in PINS:
        if pin.startswith("BAND") and band_plan is None:
            continue  # the deck sets the band pins from the corner's {band}
        track = points[pin] or [(0.0, 0)]
        pairs = " ".join(f"{t:.4f}n {{{level}*vdd}}" for t, level in track)
        lines.append(f"vs_{pin.lower()} s_{pin} 0 pwl({pairs})")
    reads = []
    for k, cycle in enumerate(plan):
        if cycle["op"] == "read":
            reads.append({"cycle": k, "edge_ns": edges[k], "end_ns": edges[k] + PERIOD_NS,
                          "row": cycle["row"], "word": cycle["word"]})
    plan_out = {"name": name, "period_ns": PERIOD_NS, "hold_ns": HOLD_NS, "stop_ns": stop,
                "edges_ns": edges, "ops": [cycle["op"] for cycle in plan], "rows": rows, "reads": reads, "band_plan": band}
    return "\n".join(lines) + "\n", plan_out


def make(name):
    if name == "march":
        return build(name, cycles(march_ops()), None)
    if name == "access":
        return build(name, cycles(access_ops()), None)
    if name == "read_energy_ones":
        return build(name, cycles(ones_ops()), None)
    if name == "access_codes":
        # hot code first, then the band moves to code 0 and the same reads repeat once
        # the new code has been agreed (two idle cycles to synchronise, two to agree, two spare)
        first = access_ops()
        plan = cycles(first + [("idle", 15, 0)] * 6 + first[2:])
        switch = RESET_CYCLES + SETTLE_CYCLES + len(first)
        return build(name, plan, [(0, 3), (switch, 0)])
    raise PlanError(f"no stimulus named {name!r}")


def array_nodeset(columns=WORD_BITS, rows=ROWS):
    """A .nodeset that starts every bitcell of the macro (instance xm) storing 0, and the replica row's 1.

    Without it the operating point leaves each cell with Q and QB near mid-rail,
    and the transient that resolves 256 cells at once has stopped on 'timestep
    too small' at the first clock edge (design notes, S2). The columns are the
    drawn column's flat extracted netlist, whose nets keep the schematic's
    names with '_' for the hierarchy's '.' (xb0.q becomes xb0_q)."""
    lines = ["* Start state of the macro's bitcells (all storing 0), generated by meas/stimulus.py; do not edit."]
    for column in range(columns):
        pairs = [f"v(xm.xc{column}.xb{row}_q)=0 v(xm.xc{column}.xb{row}_qb)={{vdd}}" for row in range(rows)]
        for first in range(0, rows, 4):
            lines.append(".nodeset " + " ".join(pairs[first:first + 4]))
    # the decoder's replica row: its write bitlines hold Q = 1, which every write restores
    replica = [f"v(xm.xdec.xrc{cell}.q)={{vdd}} v(xm.xdec.xrc{cell}.qb)=0" for cell in range(columns)]
    for first in range(0, columns, 4):
        lines.append(".nodeset " + " ".join(replica[first:first + 4]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 3 and argv[1] == "nodeset":
        folder = Path(argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "array_nodeset.spice").write_text(array_nodeset())
        return
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m meas.stimulus march|access|access_codes|read_energy_ones|nodeset OUTDIR")
    text, plan = make(argv[1])
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{argv[1]}_stim.spice").write_text(text)
    (folder / f"{argv[1]}_plan.json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
