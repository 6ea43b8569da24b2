"""Pin stimulus of the whole-macro benches, and the plan that their scorers read.

    python3 -m meas.stimulus march  OUTDIR
    python3 -m meas.stimulus access OUTDIR
    python3 -m meas.stimulus access_codes OUTDIR
    python3 -m meas.stimulus read_energy_ones OUTDIR
    python3 -m meas.stimulus reset_write OUTDIR

writes OUTDIR/NAME_stim.spice (one PWL source a pin, on bench nodes s_PIN that
the deck buffers onto the macro's pins, and the .ic of the words that the
array stores at t = 0) and OUTDIR/NAME_plan.json (the clock edges, what
each cycle does, the words stored at t = 0 and the word each read must
return). Both are generated; the decks .include the first and the post
scripts read the second.

Timing: 50 MHz, CLK high for the first half of each cycle. Inputs for cycle k
are applied HOLD_NS after the rising edge of cycle k-1, so every input changes
exactly at the stated hold time (DR-1, DR-6); adjacent rows get opposite data.

The access benches write nothing: the words that they read are stored at
t = 0 by the .ic, and the plan runs reset, the band code's agreement and
the reads alone. The march writes from the first cycle out of reset (a write
needs no agreed code) and reads from the first cycle with the code agreed.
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
RESET_CYCLES = 2       # RST_N low for the first two rising edges; it rises HOLD_NS after the second
# The controller's reset synchroniser releases at the second rising edge after
# RST_N rises, so the first operation that it takes is at the third.
RELEASE_EDGES = 2
# A weaker band code is in force only after the synchronised sample has shown
# it at 12 successive rising edges (DR-19): the first measured read, and a read
# after the band pins move, comes at this rising edge after RST_N's rise or the
# pins' move. The post scripts check the code in force there, which catches a
# wait too short.
AGREE_EDGES = 14
# a tolerance changes this long before a read's edge or its cycle's end: every node settled
QUIET_NS = 2.0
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


def after_reset(edges):
    """The cycle index of the given rising edge after RST_N's rise (the first edge after it is 1)."""
    return RESET_CYCLES - 1 + edges


def access_words(slow_row=15, word=0xAAAA):
    """Stored at t = 0: the slow word in the far row and its inverse in the neighbouring row.

    Row 15 is the far row of the decoder and 0xAAAA sets bit 15, so the far
    column (at the end of RWL) reads the conducting value: its LBL discharges."""
    return {slow_row: word, slow_row - 1: word ^ 0xFFFF}


def access_ops(slow_row=15, word=0xAAAA):
    """Read the inverse from the neighbouring row, then the slow word: every DOUT bit moves."""
    other = slow_row - 1
    return [("read", other, word ^ 0xFFFF), ("read", slow_row, word)]


def ones_words(rows=(14, 15)):
    """16 ones stored in two rows."""
    return {row: 0xFFFF for row in rows}


def ones_ops(rows=(14, 15)):
    """Read two rows of 16 ones in turn: the second read's previous word is all ones too.

    Every bit conducts, so each read discharges 16 local bitlines and all 16 GBLs,
    and every DOUT pulses to 0 and back while the output latch is transparent."""
    return [("read", row, 0xFFFF) for row in rows]


def idle_until(plan, cycle):
    """Idle cycles appended to the plan up to (not including) the given cycle index."""
    if len(plan) > cycle:
        raise PlanError(f"cycle {cycle} is already taken: the plan has {len(plan)} cycles")
    return plan + [{"op": "idle"} for _ in range(cycle - len(plan))]


def reset_plan():
    """RST_N low for RESET_CYCLES edges, then idle until the controller takes operations."""
    plan = [{"op": "reset"} for _ in range(RESET_CYCLES)]
    return idle_until(plan, after_reset(RELEASE_EDGES + 1))


def cycles(ops, plan=None, first_read=0):
    """The cycle list: plan (reset by default), then ops; idle cycles go in before the first read
    so that it comes at cycle index first_read or later."""
    plan = list(reset_plan() if plan is None else plan)
    for op, row, word in ops:
        if not 0 <= row < ROWS or not 0 <= word < 1 << WORD_BITS:
            raise PlanError(f"row {row} or word {word:#x} out of range")
        if op not in ("write", "read", "idle"):
            raise PlanError(f"unknown operation {op!r}")
        if op == "read" and first_read:
            plan = idle_until(plan, max(len(plan), first_read))
            first_read = 0
        plan.append({"op": op, "row": row, "word": word})
    return plan


def ended(plan):
    """One idle cycle after the last: the last read is scored at the end of its cycle."""
    return plan + [{"op": "idle"}]


def pin_levels(cycle, previous):
    """Logic level of every pin except CLK and BAND during one cycle."""
    op = cycle["op"]
    levels = {"RST_N": 0 if op == "reset" else 1, "ME": int(op in ("write", "read")), "WE": int(op == "write")}
    row = cycle.get("row", previous.get("row", 0))
    word = cycle.get("word", previous.get("word", 0))
    levels |= {f"ADDR{bit}": row >> bit & 1 for bit in range(4)}
    levels |= {f"DIN{bit}": word >> bit & 1 for bit in range(WORD_BITS)}
    return levels


def build(name, plan, band_plan, stored=None):
    """PWL text and plan dictionary. band_plan: list of (cycle index, code) or None for the corner's {band};
    stored: {row: word} that the array holds at t = 0 (every other row 0)."""
    stored = dict(stored or {})
    for row, word in stored.items():
        if not 0 <= row < ROWS or not 0 <= word < 1 << WORD_BITS:
            raise PlanError(f"stored row {row} or word {word:#x} out of range")
    for k, cycle in enumerate(plan):
        if cycle["op"] in ("read", "write") and k < after_reset(RELEASE_EDGES + 1):
            raise PlanError(f"cycle {k} {cycle['op']}s before the controller is out of reset")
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
    lines.append(f".param stim_stop={stop:.4f}n")
    lines += [f".csparam {name}={when * 1e-9:.6e}" for name, when in tolerance_marks(plan, edges)]
    lines += array_state(stored).splitlines()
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
                "edges_ns": edges, "ops": [cycle["op"] for cycle in plan], "rows": rows, "reads": reads, "band_plan": band,
                "stored": {str(row): word for row, word in sorted(stored.items())}}
    return "\n".join(lines) + "\n", plan_out


def tolerance_marks(plan, edges):
    """[(name, ns)]: stim_readsN QUIET_NS before the first edge of the Nth run of read cycles, and
    stim_restN QUIET_NS before the end of its last, for a deck that runs reset and waits at
    ngspice's default tolerance and its reads at the configuration's (stop and resume)."""
    marks, group, k = [], 0, 0
    while k < len(plan):
        if plan[k]["op"] != "read":
            k += 1
            continue
        last = k
        while last + 1 < len(plan) and plan[last + 1]["op"] == "read":
            last += 1
        group += 1
        marks += [(f"stim_reads{group}", edges[k] - QUIET_NS),
                  (f"stim_rest{group}", edges[last] + PERIOD_NS - QUIET_NS)]
        k = last + 1
    return marks


RESET_WRITE_ROW = 7
RESET_WRITE_WORDS = {6: 0x0FF0, 7: 0x5555, 8: 0xF00F}  # the target row's old word and its neighbours'
RESET_WRITE_NEW = 0xAAAA  # written to the target row by the write in which reset falls
RESET_WRITE_FALL_NS = 2.0  # RST_N's fall after that write's rising edge: inside the high phase, WWL open


def reset_write():
    """Reset inside a write (DR-20): rows 6, 7, 8 written, then row 7 with a fourth word, RST_N falling
    RESET_WRITE_FALL_NS into that write's high phase; after reset's release the three rows are read.

    Band code 3 (reset's code) throughout, so no read waits for a code. The plan's reads hold the
    neighbours' words and, for row 7, the new word, with its old one as old_word."""
    plan = [{"op": "reset"} for _ in range(RESET_CYCLES)] + [{"op": "idle"}, {"op": "idle"}]
    plan += [{"op": "write", "row": row, "word": word} for row, word in RESET_WRITE_WORDS.items()]
    plan.append({"op": "write", "row": RESET_WRITE_ROW, "word": RESET_WRITE_NEW})
    cut = len(plan) - 1
    plan += [{"op": "reset"} for _ in range(RESET_CYCLES)] + [{"op": "idle"}, {"op": "idle"}]
    words = RESET_WRITE_WORDS | {RESET_WRITE_ROW: RESET_WRITE_NEW}
    plan += [{"op": "read", "row": row, "word": words[row]} for row in sorted(words)]
    plan.append({"op": "idle"})
    text, out = build("reset_write", plan, [(0, 3)])
    # RST_N: released HOLD_NS after the last reset cycle's edge, as build() does, but falling
    # RESET_WRITE_FALL_NS after the cut write's edge instead of HOLD_NS
    edges = out["edges_ns"]
    fall = edges[cut] + RESET_WRITE_FALL_NS
    rises = [edges[RESET_CYCLES - 1] + HOLD_NS, edges[cut + RESET_CYCLES] + HOLD_NS]
    track = [(0.0, 0), (rises[0] - EDGE_NS / 2, 0), (rises[0] + EDGE_NS / 2, 1), (fall - EDGE_NS / 2, 1),
             (fall + EDGE_NS / 2, 0), (rises[1] - EDGE_NS / 2, 0), (rises[1] + EDGE_NS / 2, 1)]
    line = "vs_rst_n s_RST_N 0 pwl(" + " ".join(f"{t:.4f}n {{{level}*vdd}}" for t, level in track) + ")"
    lines = [line if old.startswith("vs_rst_n ") else old for old in text.splitlines()]
    if lines.count(line) != 1:
        raise PlanError("reset_write: no single RST_N source to move")
    out["reset_fall_ns"] = fall
    for read in out["reads"]:
        if read["row"] == RESET_WRITE_ROW:
            read["old_word"] = RESET_WRITE_WORDS[RESET_WRITE_ROW]
    return "\n".join(lines) + "\n", out


def make(name):
    # the measured read comes at the AGREE_EDGES-th rising edge after RST_N's rise
    measured = after_reset(AGREE_EDGES)
    if name == "march":
        return build(name, ended(cycles(march_ops(), first_read=measured)), None)
    if name == "access":
        return build(name, ended(cycles(access_ops(), first_read=measured - 1)), None, access_words())
    if name == "read_energy_ones":
        # both reads with the corner's code: a first read with code 3 leaves the limiters of the
        # legs that the code then turns off to recharge from VDD in the measured read (design
        # notes, E3)
        return build(name, ended(cycles(ones_ops(), first_read=measured)), None, ones_words())
    if name == "access_codes":
        # code 3, the reset code, is in force at once: the hot reads follow reset. The band
        # pins move to code 0 in the cycle of the hot measured read; the first rising edge
        # after the move is the next cycle's, and the cold measured read comes at the
        # AGREE_EDGES-th
        hot = cycles(access_ops())
        switch = len(hot)
        plan = ended(cycles(access_ops(), hot, first_read=switch + AGREE_EDGES - 2))
        return build(name, plan, [(0, 3), (switch, 0)], access_words())
    if name == "reset_write":
        return reset_write()
    raise PlanError(f"no stimulus named {name!r}")


def array_state(stored=None, columns=WORD_BITS, rows=ROWS):
    """An .ic that starts the macro's bitcells (instance xm) with the stored words, and the replica row's 1.

    stored: {row: word}; every other row stores 0. Without a start state the
    operating point leaves each cell with Q and QB near mid-rail, and the
    transient that resolves 256 cells at once has stopped on 'timestep too
    small' at the first clock edge (design notes, S2). A .nodeset did not
    hold: the whole macro's operating point goes to gmin stepping, which
    drops it, and every cell sat at mid-rail at t = 0 (S9); the .ic holds the
    nodes through the operating point and frees them at t = 0. The columns are the
    drawn column's flat extracted netlist, whose nets keep the schematic's
    names with '_' for the hierarchy's '.' (xb0.q becomes xb0_q). Bit b of a
    word is column b's cell."""
    stored = stored or {}
    lines = ["* Start state of the macro's bitcells, generated by meas/stimulus.py; do not edit. "
             + ("Stored: " + ", ".join(f"row {row} {word:#06x}" for row, word in sorted(stored.items()))
                + "; every other row 0." if stored else "Every cell stores 0.")]
    for column in range(columns):
        pairs = []
        for row in range(rows):
            q = stored.get(row, 0) >> column & 1
            pairs.append(f"v(xm.xc{column}.xb{row}_q)={'{vdd}' if q else 0} v(xm.xc{column}.xb{row}_qb)={0 if q else '{vdd}'}")
        for first in range(0, rows, 4):
            lines.append(".ic " + " ".join(pairs[first:first + 4]))
    # the decoder's replica row: its write bitlines hold Q = 1, which every write restores
    replica = [f"v(xm.xdec.xrc{cell}.q)={{vdd}} v(xm.xdec.xrc{cell}.qb)=0" for cell in range(columns)]
    for first in range(0, columns, 4):
        lines.append(".ic " + " ".join(replica[first:first + 4]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m meas.stimulus march|access|access_codes|read_energy_ones|reset_write OUTDIR")
    text, plan = make(argv[1])
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{argv[1]}_stim.spice").write_text(text)
    (folder / f"{argv[1]}_plan.json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
