"""The keeper sweep: UGDN of one local bitline against one keeper leg's size.

    python3 -m meas.keeper_sweep post
        post script of the keeper_sweep bench: UGDN of the run in $SIGNOFF_DIR
        (sweep.txt) with the checks of meas/ugdn_post.py, printed as
        sweep_ugdn_mv, and the run's point (temperature, W, L, UGDN) written to
        point.json beside it.
    python3 -m meas.keeper_sweep table DOC DAT FOLDER...
        gathers every point.json under the folders and writes the sweep's table
        between the markers of DOC and its plot as ImageMagick draw commands to
        MVG (the make target renders it to doc/keeper-sweep.png).

Sizes come from the run's own $SIGNOFF_WSW and $SIGNOFF_LSW (set by
`signoff sim ... --at wsw=...,lsw=...`); a run without them fails.
"""

import json
import math
import os
import sys
from pathlib import Path

from meas.ugdn_post import environment_number, measure
from meas.wave import MeasureError

SWEEP_NAMES = {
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

SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def micrometres(text):
    """A SPICE length such as 61u, 0.5u, 500n or 2e-6 in micrometres."""
    word = str(text).strip().lower()
    if word.endswith("meg"):
        raise MeasureError(f"length {text!r} is not a device length")
    try:
        if word and word[-1] in SCALE:
            value = float(word[:-1]) * SCALE[word[-1]]
        else:
            value = float(word) * 1e6
    except ValueError:
        raise MeasureError(f"length {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"length {text!r} is not a positive length")
    return value


def weakest_meeting(points, target_mv):
    """Longest channel L (um) whose UGDN still meets target_mv, from (L, UGDN) pairs.

    UGDN falls as L grows; between the last point that meets the target and the
    first that misses it, L is interpolated in log L. Fails when no point meets
    the target or none misses it (the answer would lie outside the sweep), or
    when two points share one L.
    """
    ordered = sorted(points)
    if len(ordered) < 2 or len({length for length, _ in ordered}) != len(ordered):
        raise MeasureError("the sweep needs two or more distinct lengths")
    if ordered[0][1] < target_mv:
        raise MeasureError(f"the strongest leg in the sweep misses {target_mv} mV")
    if ordered[-1][1] >= target_mv:
        raise MeasureError(f"the weakest leg in the sweep still meets {target_mv} mV")
    for (l0, u0), (l1, u1) in zip(ordered, ordered[1:]):
        if u0 >= target_mv > u1:
            share = (u0 - target_mv) / (u0 - u1)
            return math.exp(math.log(l0) + share * (math.log(l1) - math.log(l0)))
    raise MeasureError(f"UGDN does not fall through {target_mv} mV in one step")


def post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("$SIGNOFF_DIR is not set")
    vdd = environment_number("SIGNOFF_VDD")
    temp = environment_number("SIGNOFF_TEMP")
    sizes = {}
    for name in ("WSW", "LSW"):
        text = os.environ.get(f"SIGNOFF_{name}")
        if text is None:
            raise MeasureError(f"$SIGNOFF_{name} is not set: pass --at {name.lower()}=...")
        sizes[name] = micrometres(text)
    band = environment_number("SIGNOFF_BAND")
    point = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
             "w_um": sizes["WSW"], "l_um": sizes["LSW"]}
    try:
        ugdn_mv, lbl_mv, code = measure(Path(folder) / "sweep.txt", vdd, band, names=SWEEP_NAMES)
    except MeasureError as error:
        # the table shows this point's reason; the run itself still fails
        point.update(ugdn_mv=None, failed=str(error))
        (Path(folder) / "point.json").write_text(json.dumps(point) + "\n")
        raise
    point.update(ugdn_mv=round(ugdn_mv, 2), lbl_mv=round(lbl_mv, 1), code=code)
    (Path(folder) / "point.json").write_text(json.dumps(point) + "\n")
    print(f"sweep_ugdn_mv = {ugdn_mv:.2f}")
    print(f"sweep_lbl_mv = {lbl_mv:.1f}")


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
                entry = {key: point[key] for key in ("corner", "vdd", "temp", "w_um", "l_um", "ugdn_mv")}
            except (ValueError, KeyError, TypeError) as error:
                raise MeasureError(f"{path}: not a sweep point ({error})") from None
            if entry["ugdn_mv"] is None:
                if not point.get("failed"):
                    raise MeasureError(f"{path}: no UGDN and no reason")
                entry["failed"] = point["failed"]
            points.append(entry)
    return points


def table_text(points, target_mv=150.0):
    temps = sorted({p["temp"] for p in points})
    sizes = sorted({(p["w_um"], p["l_um"]) for p in points}, key=lambda s: (s[0] / s[1]))
    value = {(p["w_um"], p["l_um"], p["temp"]): p["ugdn_mv"] for p in points}
    reasons = sorted({p["failed"] for p in points if p["ugdn_mv"] is None})
    corners = sorted({(p["corner"], p["vdd"]) for p in points})
    lines = [f"UGDN (mV) of leg A alone (code 0) against its limiter MLA's W/L, "
             f"corner {', '.join(f'{c} at {v:g} V' for c, v in corners)}; "
             f"MEA 0.15/0.13 um and MKA 0.15/2 um in series as in lbl_periph.", ""]
    lines.append("| MLA W (um) | MLA L (um) | " + " | ".join(f"{t:g} C" for t in temps) + " |")
    lines.append("|---:|---:|" + "---:|" * len(temps))
    def cell(key):
        if key not in value:
            return "not run"
        if value[key] is None:
            return "none (see below)"
        return f"{value[key]:.1f}"
    for w, l in reversed(sizes):
        lines.append(f"| {w:g} | {l:g} | " + " | ".join(cell((w, l, t)) for t in temps) + " |")
    lines.append("")
    if reasons:
        lines.append("Points marked none have no UGDN: LBLN stood above Vn from Vn near 0 until it "
                     "flipped, so the keeper held no margin worth the name (under 10 mV). "
                     "The measurement said:")
        lines.append("")
        lines.extend(f"- {reason}" for reason in reasons)
        lines.append("")
    lines.append(f"Longest MLA L at W = 0.15 um that meets U* = {target_mv:g} mV (log-L interpolation):")
    lines.append("")
    for t in temps:
        pairs = [(l, value[(w, l, t)]) for w, l in sizes if w == 0.15 and value.get((w, l, t)) is not None]
        try:
            lines.append(f"- {t:g} C: L = {weakest_meeting(pairs, target_mv):.1f} um")
        except MeasureError as error:
            lines.append(f"- {t:g} C: {error}")
    return "\n".join(lines) + "\n"


def plot_data(points):
    """UGDN against MLA L at W = 0.15 um for plot/keeper_sweep.gp: a block a temperature
    (a "T C" title line, then "L_um UGDN_mV" lines; blocks two blank lines apart); a point with no
    UGDN is left out."""
    temps = sorted({p["temp"] for p in points})
    series = {t: sorted((p["l_um"], p["ugdn_mv"]) for p in points
                        if p["temp"] == t and p["w_um"] == 0.15 and p["ugdn_mv"] is not None)
              for t in temps}
    if not any(series.values()):
        raise MeasureError("no point at W = 0.15 um to plot")
    blocks = [f"\"{t:g} C\"\n" + "".join(f"{l:g} {u:.2f}\n" for l, u in series[t]) for t in temps if series[t]]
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
