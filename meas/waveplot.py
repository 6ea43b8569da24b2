"""A small timing diagram of some waveforms, as ImageMagick draw commands (MVG).

    python3 -m meas.waveplot TABLE START_NS STOP_NS OUT.mvg TITLE "LABEL=vector" ...

draws each vector of a wrdata table over [START_NS, STOP_NS] in a lane of its
own (0 V at the lane's foot, the table's largest value at its head), with its
label; `convert mvg:OUT.mvg OUT.png` renders it (make datasheet-plots). Fails
on a missing vector or a window outside the table.
"""

import sys

from meas.wave import MeasureError, read_table, vector

WIDTH, LANE, LEFT, TOP = 640, 52, 90, 20


def mvg(table, start_ns, stop_ns, lanes, title=""):
    """MVG text of the lanes [(label, vector name)] over the window."""
    times = table["time"]
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    if not lanes:
        raise MeasureError("no waveform to draw")
    if stop <= start or start < times[0] - 1e-15 or stop > times[-1] + 1e-15:
        raise MeasureError(f"window {start_ns}..{stop_ns} ns lies outside the table")
    inside = [k for k, t in enumerate(times) if start <= t <= stop]
    top = max(max(vector(table, name)) for _, name in lanes) or 1.0
    height = TOP + LANE * len(lanes) + 30
    lines = [f"viewbox 0 0 {WIDTH} {height}", "fill white rectangle 0 0 %d %d" % (WIDTH, height),
             "font DejaVu-Sans", "font-size 12", f"fill black text 10 14 '{title}'"]
    for lane, (label, name) in enumerate(lanes):
        values = vector(table, name)
        foot = TOP + LANE * (lane + 1) - 8
        points = " ".join(f"{LEFT + (times[k] - start) / (stop - start) * (WIDTH - LEFT - 10):.1f},"
                          f"{foot - values[k] / top * (LANE - 16):.1f}" for k in inside)
        lines += [f"fill black text 8 {foot - 10} '{label}'",
                  "stroke gray line %d %d %d %d" % (LEFT, foot, WIDTH - 10, foot),
                  f"fill none stroke blue stroke-width 1.5 polyline {points}", "stroke none"]
    axis = TOP + LANE * len(lanes) + 14
    lines.append(f"fill black text {LEFT} {axis} '{start_ns:g} ns'")
    lines.append(f"fill black text {WIDTH - 70} {axis} '{stop_ns:g} ns'")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 7:
        raise SystemExit(__doc__)
    lanes = []
    for word in argv[6:]:
        label, _, name = word.partition("=")
        if not name:
            raise SystemExit(f"waveplot: {word!r} is not LABEL=vector")
        lanes.append((label, name))
    try:
        text = mvg(read_table(argv[1]), float(argv[2]), float(argv[3]), lanes, title=argv[5])
    except (MeasureError, ValueError) as error:
        print(f"waveplot: error: {error}", file=sys.stderr)
        return 1
    with open(argv[4], "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
