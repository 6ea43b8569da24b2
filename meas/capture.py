"""Capture set-up and hold of the controller's input latches, by bisection on benches/capture.sp.

    python3 -m meas.capture CONFIG --corner C [--corner C ...] --out DIR [--case NAME ...] [-j N]

For each case and corner it runs `signoff sim CONFIG capture --corner C --at
case=N --at t=T --out DIR/C/NAME/T` and judges the run's capture.txt
(verdict below). The least passing t is searched between LOW_NS, which must
fail, and the stated time (0.6 ns set-up, 0.5 ns hold, datasheet's timing
table), which must pass; an end is run only when the search closes on it.
Printed, a line a case and corner: NAME.CORNER = least passing t in ns, to
RESOLUTION_NS, and the margin to the stated time. A run that fails, a table
that can't be read or a bracket whose ends don't fail and pass exits non-zero.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas.wave import MeasureError, first_crossing, read_table, vector

# name: (the deck's case, set-up or hold, the operation intended)
CASES = {
    "addr_setup": (0, "setup", "write"),
    "addr_hold": (1, "hold", "write"),
    "we_setup_write": (2, "setup", "write"),
    "we_hold_write": (3, "hold", "write"),
    "we_setup_read": (4, "setup", "read"),
    "we_hold_read": (5, "hold", "read"),
    "din_setup": (6, "setup", "write"),
    "din_hold": (7, "hold", "write"),
}
STATED_NS = {"setup": 0.6, "hold": 0.5}
LOW_NS = -0.2          # the input moves 0.2 ns on the wrong side of the edge: must fail
RESOLUTION_NS = 0.02
# benches/capture.sp's times, ns
INPUTS_NS = 11.0       # the inputs' first level
EDGE_NS = 14.0         # the tested rising edge
FALL_NS = 24.0         # its falling edge
OPEN = 0.9             # a wordline fires: it reaches this share of VDD
CLOSED = 0.1           # a wordline stays closed: below this share of VDD
ROWS = 16
TARGET_ROW = 15


def verdict(table, case, vdd):
    """(passed, reason) of one run: the intended wordline of row 15 fires and no other opens;
    for DIN, D_L0 is in before WWL15 opens (set-up) or held until it has closed (hold)."""
    number, kind, operation = CASES[case]
    times = [value * 1e9 for value in vector(table, "time")]
    start = next(index for index, when in enumerate(times) if when >= EDGE_NS - 1.0)
    lines = {f"{word}{row}": vector(table, f"v({word}{row})") for word in ("rwl", "wwl") for row in range(ROWS)}
    wanted = f"{'wwl' if operation == 'write' else 'rwl'}{TARGET_ROW}"
    peak = {name: max(values[start:]) for name, values in lines.items()}
    if peak[wanted] < OPEN * vdd:
        return False, f"{wanted} reaches only {peak[wanted]:.3f} V"
    opened = [name for name in lines if name != wanted and peak[name] >= CLOSED * vdd]
    if opened:
        worst = max(opened, key=peak.get)
        return False, f"{', '.join(sorted(opened))} open (the highest, {worst}, to {peak[worst]:.3f} V)"
    if case.startswith("din"):
        d_l = vector(table, "v(d_l0)")
        wwl = lines[wanted]
        if kind == "setup":
            data_in = first_crossing(times, d_l, OPEN * vdd, "rise", after=INPUTS_NS)
            opens = first_crossing(times, wwl, 0.5 * vdd, "rise", after=EDGE_NS)
            if data_in > opens:
                return False, f"D_L0 is in {data_in - opens:.3f} ns after WWL15 opens"
        else:
            loaded = first_crossing(times, d_l, OPEN * vdd, "rise", after=INPUTS_NS)
            data_out = first_crossing(times, d_l, OPEN * vdd, "fall", after=loaded)
            closes = first_crossing(times, wwl, CLOSED * vdd, "fall", after=FALL_NS)
            if data_out < closes:
                return False, f"D_L0 leaves {closes - data_out:.3f} ns before WWL15 has closed"
    return True, "captured"


def run_folder(out, corner, case, t_ns):
    return Path(out) / corner / case / f"t{t_ns:+.4f}"


def simulate(config, corner, case, t_ns, out, vdd):
    """One run of the capture bench at t_ns; (passed, reason)."""
    folder = run_folder(out, corner, case, t_ns)
    command = ["signoff", "sim", str(config), "capture", "--corner", corner,
               "--at", f"case={CASES[case][0]}", "--at", f"t={t_ns:.4f}", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    tables = sorted(folder.glob("spec/capture/*/capture.txt"))
    if len(tables) != 1:
        raise MeasureError(f"{folder}: {len(tables)} capture.txt files, not one (signoff sim exit status "
                           f"{done.returncode}; {folder.parent / (folder.name + '.log')})")
    log = tables[0].with_name("run.log").read_text()
    if "timestep too small" in log or "Total analysis time" not in log:
        raise MeasureError(f"{tables[0].with_name('run.log')}: the run did not finish")
    return verdict(read_table(tables[0]), case, vdd)


def search(probe, low, high, resolution=RESOLUTION_NS):
    """The least passing t in (low, high], a failing low and a passing high; probe(t) -> bool.
    An end is probed only once the search has closed on it."""
    fail, good = low, high
    while good - fail > resolution:
        middle = round((fail + good) / 2, 6)
        if probe(middle):
            good = middle
        else:
            fail = middle
    if good == high and not probe(high):
        raise MeasureError(f"the stated {high:g} ns fails")
    if fail == low and probe(low):
        raise MeasureError(f"{low:g} ns passes: the bracket's low end must fail")
    return good


def corner_vdd(config, corner):
    """VDD of a corner, read from `signoff validate`-checked configuration files."""
    import tomllib
    seen, stack = set(), [Path(config)]
    while stack:
        path = stack.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        for entry in data.get("corner", []):
            if entry.get("name") == corner:
                return float(entry["vdd"])
        included = data.get("include", [])
        stack += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    raise MeasureError(f"no corner {corner} in {config} or what it includes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("-j", type=int, default=2, help="bisections at once, one ngspice run each")
    args = parser.parse_args(argv)
    jobs = [(corner, case) for corner in args.corner for case in (args.case or CASES)]

    def one(job):
        corner, case = job
        vdd = corner_vdd(args.config, corner)
        notes = []

        def probe(t_ns):
            passed, reason = simulate(args.config, corner, case, t_ns, args.out, vdd)
            notes.append(f"  {case}.{corner} t = {t_ns:+.4f} ns: {'pass' if passed else 'fail'}, {reason}")
            return passed

        stated = STATED_NS[CASES[case][1]]
        least = search(probe, LOW_NS, stated)
        return corner, case, least, stated, notes

    failed = False
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                corner, case, least, stated, notes = future.result()
            except (MeasureError, OSError, ValueError) as error:
                print(f"{job[1]}.{job[0]}: FAILED: {error}", file=sys.stderr)
                failed = True
                continue
            print("\n".join(notes))
            print(f"{case}.{corner} = {least:.3f} ns (stated {stated:g} ns, margin {stated - least:.3f} ns)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
