"""Post script of the march bench: scores DOUT and prints the march's figures.

Reads $SIGNOFF_DIR/march.txt (the deck's wrdata table) and the plan that
meas/stimulus.py wrote (build/stim/march_plan.json). Prints, as name = number:

  bits_ok              correct bit reads of 512 (DOUT at each read cycle's end, DR-3)
  e_read_pj            mean energy from the macro's VDD over a read cycle, per 16-bit word
  m_enfar_pren_ns      least delay from EN_FAR's fall to PRE_N's fall (DR-1)
  m_enfar_latch_ns     least delay from EN_FAR's fall to the input latches' opening (DR-1)
  m_wwl_wbl_ns         least delay, over the write cycles, from the accessed row's WWL fall
                       through 10 % of VDD to the first move of WBL, WBLB or D_L of the far
                       column (DR-18)
  m_rwl_pren_ns        least delay, over the read cycles, from the accessed row's RWL fall
                       through 10 % of VDD to PRE_N's fall through 90 % of VDD (DR-18)
  m_laten_gbl_ns       least delay from LAT_EN's fall to a discharged GBL's rise (DR-2)
  t_latch_close_ns     largest delay from the CLK pin's rise to the input latches' close
                       (the data latches' gate at the edges that start writes, the others' at every edge)
  t_in_early_ns        least delay from the CLK pin's rise to the ADDR0 pin's next change (the
  t_in_late_ns         stimulus moves every input at the stated hold time; these show it at the pins)
  t_dout_hold_ns       output hold: least delay from the CLK pin's rise to any DOUT bit's first
                       50 % crossing in a read cycle
  code_start           keeper code in force at the first read; the run fails unless it is {band}
  m_vbp_move_mv        largest |VBP - its value just before the phase| over the access phases:
                       in each read or write cycle, where PRE_N and the accessed row's RWL or
                       WWL are both above VDD/2 (DR-23); each such cycle must have one

Exits non-zero when any figure cannot be made.

With --ones it is the post script of the read_energy_ones bench: reads
$SIGNOFF_DIR/read_energy_ones.txt and build/stim/read_energy_ones_plan.json
(16 ones written into two rows, then both read) and prints

  e_read_ones_pj       energy from the macro's VDD over the last read cycle, as e_read_pj
  bits_ok              correct bit reads of the two reads (32); any miss fails the run
  dout_pulsed          DOUT bits that crossed 50 % downwards in the last read (0 since the output
                       latch opens late: DOUT holds its ones)
  code_at_read         keeper code in force at the last read's edge; the run fails unless it is {band}
"""

import bisect
import json
import os
import sys
from pathlib import Path

from meas import readout
from meas.wave import MeasureError, crossings, first_crossing, read_table, value_at, vector

# Probed nodes, as the deck saves them (the macro instance is xm).
CLOCK = "v(clk)"
ADDR0 = "v(a0)"
EN_FAR = "v(xm.en_far)"
PRE_N = "v(xm.pre_n)"
LAT_EN = "v(xm.lat_en)"
LATCH_GATE = "v(xm.xctrl.latch_g)"
DATA_LATCH_GATE = "v(xm.xctrl.latch_gd)"  # the data latches' gate: latch_g and the WE pin
GBLS = {0: "v(xm.xc0.gbl)", 15: "v(xm.xc15.gbl)"}
SUPPLY = "i(vddm)"
KEN = ("v(xm.ken_n1)", "v(xm.ken_n2)", "v(xm.ken_n3)")
RWL = "v(xm.rwl{row})"
WWL = "v(xm.wwl{row})"
# The far column from the decoder, where a real WWL closes last. The row lines
# carry no resistance (the column is extracted with C only), so a row line is
# one node and every column sees it close at once; column 15's write driver and
# D_L stand for all 16, which share WEN and the latches' gate.
FAR_WRITE = ("v(xm.wbl15)", "v(xm.wblb15)", "v(xm.d_l15)")
# A wordline is closed, and another line has moved, at 10 % of VDD from its level.
MOVE_SHARE = 0.1
VBP = "v(xm.vbp)"  # the keepers' bias line at the macro instance


def figures(table, plan, vdd, band, emit=lambda name, value: None):
    """The march's figures as a dict; emit(name, value) sees each one as soon as it is made."""
    period = plan["period_ns"]
    edges = plan["edges_ns"]
    active = [k for k, op in enumerate(plan["ops"]) if op in ("read", "write")]
    reads = plan["reads"]
    if not active:
        raise MeasureError("the plan has no read or write cycles")
    found = _Found(emit)
    found["bits_ok"], misses = readout.score_reads(table, reads, vdd)
    for cycle, bit, expected, volts in misses:
        print(f"miss: cycle {cycle} bit {bit} expected {expected} read {volts:.3f} V")
    found["e_read_pj"] = read_energy_pj(table, reads, vdd)
    falling = [(edges[k] + period / 2 - 0.5, edges[k] + period - 0.5) for k in active]
    found["t_dout_hold_ns"] = readout.output_hold_ns(table, reads, vdd)
    found["m_enfar_pren_ns"] = readout.least_delay_ns(table, EN_FAR, "fall", PRE_N, "fall", vdd, falling)
    found["m_enfar_latch_ns"] = readout.least_delay_ns(table, EN_FAR, "fall", LATCH_GATE, "rise", vdd, falling)
    discharged = []
    for bit, gbl in GBLS.items():
        windows = [(r["edge_ns"] + period / 2 - 0.5, r["end_ns"] - 0.5) for r in reads if r["word"] >> bit & 1]
        if not windows:
            raise MeasureError(f"no read discharges column {bit}'s GBL")
        discharged.append(readout.least_delay_ns(table, LAT_EN, "fall", gbl, "rise", vdd, windows))
    found["m_laten_gbl_ns"] = min(discharged)
    rising = [(edges[k] - 0.5, edges[k] + period / 2 - 0.5) for k in range(1, len(edges))]
    writes = [(edges[k] - 0.5, edges[k] + period / 2 - 0.5) for k in active if plan["ops"][k] == "write"]
    if not writes:
        raise MeasureError("the plan has no write, so the data latches' close is not measured")
    found["t_latch_close_ns"] = max(readout.largest_delay_ns(table, CLOCK, "rise", LATCH_GATE, "fall", vdd, rising),
                                    readout.largest_delay_ns(table, CLOCK, "rise", DATA_LATCH_GATE, "fall", vdd, writes))
    toggles = {"rise": [], "fall": []}
    for k in range(len(edges) - 1):
        # ADDR0 changes at the hold time after edge k when cycle k+1's row differs from cycle k's in bit 0
        now, after = plan["rows"][k], plan["rows"][k + 1]
        if (now ^ after) & 1:
            toggles["rise" if after & 1 else "fall"].append((edges[k] - 0.5, edges[k] + period / 2 - 0.5))
    if not toggles["rise"] or not toggles["fall"]:
        raise MeasureError("ADDR0 does not both rise and fall after an edge in the plan")
    offsets = [readout.least_delay_ns(table, CLOCK, "rise", ADDR0, edge, vdd, [window])
               for edge, windows in toggles.items() for window in windows]
    found["t_in_early_ns"], found["t_in_late_ns"] = min(offsets), max(offsets)
    # the writes follow reset at once (code 3 in force); the corner's code must be in force by the first read
    first = plan["reads"][0]["edge_ns"]
    found["code_start"] = readout.code_in_force(table, first, vdd, KEN)
    if found["code_start"] != band:
        raise MeasureError(f"keeper code {found['code_start']} is in force at the first read, not the corner's {band}")
    return dict(found)


def order_figures(table, plan, vdd):
    """The closing order measured from the accessed real rows (DR-18), as a dict."""
    return {"m_wwl_wbl_ns": wwl_to_write_move_ns(table, plan, vdd), "m_rwl_pren_ns": rwl_to_pren_ns(table, plan, vdd)}


def vbp_move_mv(table, plan, vdd):
    """Largest |VBP - VBP at the sample before the phase| in mV over every read and write cycle's
    access phase: the samples of the cycle (its edge less 0.5 ns to the next edge less 0.5 ns)
    where PRE_N and the accessed row's RWL (read) or WWL (write) are both above VDD / 2."""
    times, vbp, pre_n = table["time"], vector(table, VBP), vector(table, PRE_N)
    period, edges = plan["period_ns"], plan["edges_ns"]
    largest = None
    for k, op in enumerate(plan["ops"]):
        if op not in ("read", "write"):
            continue
        line = vector(table, (RWL if op == "read" else WWL).format(row=plan["rows"][k]))
        start, stop = (edges[k] - 0.5) * 1e-9, (edges[k] + period - 0.5) * 1e-9
        phase = [j for j in range(bisect.bisect_left(times, start), bisect.bisect_left(times, stop))
                 if pre_n[j] > vdd / 2 and line[j] > vdd / 2]
        if not phase:
            raise MeasureError(f"cycle {k} ({op} of row {plan['rows'][k]}) has no access phase")
        if phase[0] == 0:
            raise MeasureError("the record starts inside an access phase")
        before = vbp[phase[0] - 1]
        move = max(abs(vbp[j] - before) for j in range(phase[0], phase[-1] + 1)) * 1e3
        largest = move if largest is None else max(largest, move)
    if largest is None:
        raise MeasureError("the plan has no read or write cycle")
    return largest


def closing_windows(plan, op):
    """(row, start_ns, stop_ns) of each cycle of op: from 0.5 ns before CLK's fall to 0.5 ns before the next edge."""
    period, edges = plan["period_ns"], plan["edges_ns"]
    windows = [(plan["rows"][k], edges[k] + period / 2 - 0.5, edges[k] + period - 0.5)
               for k, kind in enumerate(plan["ops"]) if kind == op]
    if not windows:
        raise MeasureError(f"the plan has no {op} cycle")
    return windows


def first_move(times, values, vdd, start, stop):
    """The first time in (start, stop) where the waveform has left its level at start by MOVE_SHARE of VDD, or None."""
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the waveform")
    origin = value_at(times, values, start)
    step = MOVE_SHARE * vdd
    found = [t for level, edge in ((origin + step, "rise"), (origin - step, "fall"))
             for t in crossings(times, values, level, edge) if start < t < stop]
    return min(found) if found else None


def wwl_to_write_move_ns(table, plan, vdd):
    """Least delay, over the write cycles, from the accessed row's WWL fall through 10 % of VDD
    to the first move of any of FAR_WRITE; a move before the fall gives a negative delay.
    A cycle where none moves (the same data written next, WEN held) has no delay; one at least must."""
    times = table["time"]
    lines = [vector(table, name) for name in FAR_WRITE]
    least = None
    for row, start_ns, stop_ns in closing_windows(plan, "write"):
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        closed = first_crossing(times, vector(table, WWL.format(row=row)), MOVE_SHARE * vdd, "fall", after=start, before=stop)
        moves = [t for t in (first_move(times, line, vdd, start, stop) for line in lines) if t is not None]
        if moves:
            delay = (min(moves) - closed) * 1e9
            least = delay if least is None else min(least, delay)
    if least is None:
        raise MeasureError("no write bitline or D_L moved after any write")
    return least


def rwl_to_pren_ns(table, plan, vdd):
    """Least delay, over the read cycles, from the accessed row's RWL fall through 10 % of VDD to
    PRE_N's fall through 90 % of VDD, its first move; PRE_N must start each window high and fall."""
    times, pre_n = table["time"], vector(table, PRE_N)
    least = None
    for row, start_ns, stop_ns in closing_windows(plan, "read"):
        start, stop = start_ns * 1e-9, stop_ns * 1e-9
        if readout.bit_level(value_at(times, pre_n, start), vdd) != 1:
            raise MeasureError(f"PRE_N is not high at {start_ns} ns, before the read of row {row} closes")
        closed = first_crossing(times, vector(table, RWL.format(row=row)), MOVE_SHARE * vdd, "fall", after=start, before=stop)
        precharge = first_crossing(times, pre_n, (1 - MOVE_SHARE) * vdd, "fall", after=start, before=stop)
        delay = (precharge - closed) * 1e9
        least = delay if least is None else min(least, delay)
    return least


def read_energy_pj(table, reads, vdd):
    """Mean energy from the macro's VDD over the given read cycles (clock edge to the next edge), in pJ a word."""
    return readout.charge_energy_pj(table, SUPPLY, [(read["edge_ns"], read["end_ns"]) for read in reads], vdd)


def ones_figures(table, plan, vdd, band):
    """The read_energy_ones bench's figures: its last read, a word of 16 ones after a word of 16 ones."""
    reads = plan["reads"]
    if len(reads) < 2 or any(read["word"] != 0xFFFF for read in reads[-2:]):
        raise MeasureError("the plan's last two reads are not both of 16 ones")
    ok, misses = readout.score_reads(table, reads, vdd)
    if misses:
        cycle, bit, _, volts = misses[0]
        raise MeasureError(f"{len(misses)} bit reads are wrong, the first DOUT{bit} at {volts:.3f} V in cycle {cycle}")
    last = reads[-1]
    code = readout.code_in_force(table, last["edge_ns"], vdd, KEN)
    if code != band:
        raise MeasureError(f"keeper code {code} is in force at the last read, not the corner's {band}")
    start, end = last["edge_ns"] * 1e-9, last["end_ns"] * 1e-9
    pulsed = sum(any(start < t < end for t in crossings(table["time"], vector(table, f"v(dout{bit})"), vdd / 2, "fall"))
                 for bit in range(readout.WORD_BITS))
    return {"e_read_ones_pj": read_energy_pj(table, [last], vdd), "bits_ok": ok, "dout_pulsed": pulsed, "code_at_read": code}


class _Found(dict):
    def __init__(self, emit):
        super().__init__()
        self.emit = emit

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        self.emit(name, value)


def main(argv):
    name = "read_energy_ones" if "--ones" in argv[1:] else "march"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        band = int(float(os.environ["SIGNOFF_BAND"]))
        plan = json.loads(Path(f"build/stim/{name}_plan.json").read_text())
        table = read_table(folder / f"{name}.txt")
        if name == "march":
            show = lambda key, value: print(f"{key} = {value:.6g}", flush=True)
            figures(table, plan, vdd, band, show)
            for key, value in order_figures(table, plan, vdd).items():
                show(key, value)
            show("m_vbp_move_mv", vbp_move_mv(table, plan, vdd))
        else:
            for key, value in ones_figures(table, plan, vdd, band).items():
                print(f"{key} = {value:.6g}")
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"march_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
