"""The keeper sweep: UGDN of one local bitline against the strength of a whole keeper code.

    python3 -m meas.keeper_sweep post
        post script of the keeper_sweep bench: UGDN of the run in $SIGNOFF_DIR
        (sweep.txt) with the checks of meas/ugdn_post.py, printed as
        sweep_ugdn_mv, the code's keeper current at the ramp's start (the
        meter's LBL source, i(vlm)) as sweep_keep_na, and the run's point
        (code, temperature, kref, keeper current, UGDN) written to point.json
        beside it.
    python3 -m meas.keeper_sweep table DOC DAT FOLDER...
        gathers every point.json under the folders and writes the sweep's table
        between the markers of DOC and its plot data to DAT (blocks of
        "keeper current, UGDN" a code, for plot/keeper_sweep.gp).

The factor on the reference current comes from the run's own $SIGNOFF_KREF
(`signoff sim ... --at kref=...`) and the code from $SIGNOFF_BAND; a run
without them fails.
"""

import json
import math
import os
import sys
from pathlib import Path

from meas.ugdn_post import environment_number, measure
from meas.wave import MeasureError, read_table, value_at, vector

# the bench's t0ramp: the ramp starts, the writes and the precharge are over
RAMP_START_S = 14e-9

SWEEP_NAMES = {
    "keep": "i(vlm)",
    "vn": "v(rwl1)",
    "vn_other": "v(rwl7)",
    "lbln": "v(lbln)",
    "lbl": "v(lbl)",
    "q": [f"v(xb{row}.q)" for row in range(8)],
    "high": ["v(pre_n)", "v(rwl0)"],
    "ken": ["v(ken_n1)", "v(ken_n2)", "v(ken_n3)"],
}

BEGIN = "<!-- keeper-sweep table: begin (written by make keeper-sweep) -->"
END = "<!-- keeper-sweep table: end -->"

def weakest_meeting(points, target_mv):
    """Largest x whose UGDN still meets target_mv, from (x, UGDN) pairs, UGDN falling as x grows.

    Between the last point that meets the target and the first that misses it,
    x is interpolated in log x. Fails when no point meets the target or none
    misses it (the answer would lie outside the sweep), or when two points
    share one x.
    """
    ordered = sorted(points)
    if len(ordered) < 2 or len({x for x, _ in ordered}) != len(ordered):
        raise MeasureError("the sweep needs two or more distinct points")
    if ordered[0][1] < target_mv:
        raise MeasureError(f"the strongest leg in the sweep misses {target_mv} mV")
    if ordered[-1][1] >= target_mv:
        raise MeasureError(f"the weakest leg in the sweep still meets {target_mv} mV")
    for (l0, u0), (l1, u1) in zip(ordered, ordered[1:]):
        if u0 >= target_mv > u1:
            share = (u0 - target_mv) / (u0 - u1)
            return math.exp(math.log(l0) + share * (math.log(l1) - math.log(l0)))
    raise MeasureError(f"UGDN does not fall through {target_mv} mV in one step")


def keeper_current_na(path, when):
    """The meter's keeper current (nA) at time `when` from the sweep's table; it must be positive."""
    table = read_table(path)
    times = table[next(iter(table))]
    current = value_at(times, vector(table, SWEEP_NAMES["keep"]), when) * 1e9
    if not current > 0:
        raise MeasureError(f"the meter's keeper current at {when:g} s is {current:g} nA, not a current into LBL")
    return current


def post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("$SIGNOFF_DIR is not set")
    vdd = environment_number("SIGNOFF_VDD")
    temp = environment_number("SIGNOFF_TEMP")
    if os.environ.get("SIGNOFF_KREF") is None:
        raise MeasureError("$SIGNOFF_KREF is not set: pass --at kref=...")
    kref = environment_number("SIGNOFF_KREF")
    if not (math.isfinite(kref) and kref > 0):
        raise MeasureError(f"kref = {kref:g} is not a positive factor")
    band = environment_number("SIGNOFF_BAND")
    path = Path(folder) / "sweep.txt"
    point = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
             "code": round(band), "kref": kref}
    try:
        keep_na = keeper_current_na(path, RAMP_START_S)
        point["keep_na"] = round(keep_na, 3)
        ugdn_mv, lbl_mv, code = measure(path, vdd, band, names=SWEEP_NAMES)
    except MeasureError as error:
        # the table shows this point's reason; the run itself still fails
        point.update(ugdn_mv=None, failed=str(error))
        (Path(folder) / "point.json").write_text(json.dumps(point) + "\n")
        raise
    point.update(ugdn_mv=round(ugdn_mv, 2), lbl_mv=round(lbl_mv, 1))
    (Path(folder) / "point.json").write_text(json.dumps(point) + "\n")
    print(f"sweep_ugdn_mv = {ugdn_mv:.2f}")
    print(f"sweep_lbl_mv = {lbl_mv:.1f}")
    print(f"sweep_keep_na = {keep_na:.3f}")


def gather(folders):
    """Every run's point under the folders; a run (a folder with run.sp) without one fails.

    A point whose UGDN could not be measured has ugdn_mv None and its reason in
    'failed'; it is shown so in the table, never as a number.
    """
    points = []
    for folder in folders:
        runs = sorted(path.parent for path in Path(folder).rglob("run.sp"))
        if not runs:
            raise MeasureError(f"{folder}: no sweep run (did the sweep run?)")
        for run in runs:
            path = run / "point.json"
            if not path.is_file():
                raise MeasureError(f"{run}: no point.json: the run or its post script failed before measuring")
            try:
                point = json.loads(path.read_text())
                entry = {key: point[key] for key in ("corner", "vdd", "temp", "code", "kref", "ugdn_mv")}
                entry["keep_na"] = point.get("keep_na")
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise MeasureError(f"{path}: not a sweep point ({error})") from None
            if entry["ugdn_mv"] is None:
                if not point.get("failed"):
                    raise MeasureError(f"{path}: no UGDN and no reason")
                entry["failed"] = point["failed"]
            elif not (isinstance(entry["keep_na"], (int, float)) and entry["keep_na"] > 0):
                raise MeasureError(f"{path}: a UGDN without the code's keeper current")
            points.append(entry)
    return points


def weakest_current(points, target_mv):
    """Least keeper current (nA) whose UGDN still meets target_mv, from (current, UGDN) pairs.

    UGDN rises with the keeper current; between the weakest point that meets
    the target and the strongest below the target it is interpolated in log
    current. Fails when no point meets the target or every point does (the
    answer would lie outside the sweep), or when two points share a current.
    """
    by_resistance = [(1.0 / current, ugdn_mv) for current, ugdn_mv in points]
    return 1.0 / weakest_meeting(by_resistance, target_mv)


# UGDN's target and the band tops plus 5 C at which each code is sized (DR-25)
TARGET_MV = 150.0
CODE_TEMP = {0: 5.0, 1: 50.0, 2: 90.0, 3: 125.0}


def table_text(points, target_mv=TARGET_MV):
    corners = sorted({(p["corner"], p["vdd"]) for p in points})
    reasons = sorted({p["failed"] for p in points if p["ugdn_mv"] is None})
    lines = ["UGDN (mV) of one local bitline against the strength of each whole keeper code "
             "(legs and the bias branch kbias together, a factor kref on kbias's reference current), "
             f"corner {', '.join(f'{c} at {v:g} V' for c, v in corners)}. "
             "Keeper current: the code's, LBL at VDD/2 and LBLN at 0.", ""]
    lines.append("| code | temperature | kref | keeper current (nA) | UGDN (mV) |")
    lines.append("|---:|---:|---:|---:|---:|")
    ordered = sorted(points, key=lambda p: (p["code"], p["temp"], p["kref"]))
    for p in ordered:
        keep = "-" if p["keep_na"] is None else f"{p['keep_na']:.1f}"
        ugdn = "none (see below)" if p["ugdn_mv"] is None else f"{p['ugdn_mv']:.1f}"
        lines.append(f"| {p['code']} | {p['temp']:g} C | {p['kref']:g} | {keep} | {ugdn} |")
    lines.append("")
    if reasons:
        lines.append("Points marked none have no UGDN. The measurement said:")
        lines.append("")
        lines.extend(f"- {reason}" for reason in reasons)
        lines.append("")
    lines.append(f"Weakest keeper current of each code that holds U* = {target_mv:g} mV at its band's "
                 "top plus 5 C (log-current interpolation), against the code as drawn (kref = 1):")
    lines.append("")
    for code, temp in sorted(CODE_TEMP.items()):
        here = [p for p in points if p["code"] == code and p["temp"] == temp and p["ugdn_mv"] is not None]
        drawn = [p for p in here if p["kref"] == 1]
        drawn_text = (f"{drawn[0]['keep_na']:.1f} nA drawn, UGDN {drawn[0]['ugdn_mv']:.1f} mV"
                      if drawn else "the drawn code (kref = 1) was not run")
        try:
            least = weakest_current([(p["keep_na"], p["ugdn_mv"]) for p in here], target_mv)
            lines.append(f"- code {code} at {temp:g} C: {least:.1f} nA holds {target_mv:g} mV; {drawn_text}")
        except MeasureError as error:
            lines.append(f"- code {code} at {temp:g} C: {error}; {drawn_text}")
    return "\n".join(lines) + "\n"


def plot_data(points):
    """UGDN against the keeper current for plot/keeper_sweep.gp: a block a code at its
    temperature (a "code N, T C" title line, then "keep_nA UGDN_mV" lines; blocks two blank
    lines apart); a point with no UGDN is left out."""
    keys = sorted({(p["code"], p["temp"]) for p in points})
    series = {k: sorted((p["keep_na"], p["ugdn_mv"]) for p in points
                        if (p["code"], p["temp"]) == k and p["ugdn_mv"] is not None)
              for k in keys}
    if not any(series.values()):
        raise MeasureError("no point with a UGDN to plot")
    blocks = [f"\"code {c}, {t:g} C\"\n" + "".join(f"{i:g} {u:.2f}\n" for i, u in series[(c, t)])
              for c, t in keys if series[(c, t)]]
    return "\n\n".join(blocks)


def write_table(doc, plot, folders):
    points = gather(folders)
    text = Path(doc).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError(f"{doc}: the table markers are missing or out of order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(doc).write_text(head + BEGIN + "\n" + table_text(points) + END + tail)
    Path(plot).write_text(plot_data(points))


def main(argv):
    try:
        if argv[:1] == ["post"] and len(argv) == 1:
            post()
        elif argv[:1] == ["table"] and len(argv) >= 4:
            write_table(argv[1], argv[2], argv[3:])
        else:
            raise MeasureError("usage: python3 -m meas.keeper_sweep post | table DOC MVG FOLDER...")
    except MeasureError as error:
        print(f"keeper_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
