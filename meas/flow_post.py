"""Figures of the controller's OpenROAD flow (mk/flow.mk), from its run folder.

    python3 -m meas.flow_post FLOW_WORK

Reads the detailed router's metrics (logs/.../5_2_route.json, the violations
left in the final route) and the two timing logs that flow/report.tcl wrote
(timing_slow.log, timing_fast.log: one setup_slack_ns and one hold_slack_ns
line each), and prints route_violations and the four slacks as
"name = number". A missing file, key or line, a repeated line or a value that
is not a finite number exits non-zero: no figure is made up.
"""

import json
import math
import re
import sys
from pathlib import Path

from meas.wave import MeasureError

RESULTS = Path("ihp-sg13g2") / "swakeep_ctrl" / "base"
ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def route_violations(path):
    """The detailed router's violation count after its last iteration."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no detailed-route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise MeasureError(f"{path}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: {ROUTE_METRIC} = {value!r} is not a count")
    return value


def slacks(path):
    """{name: ns} for the setup and hold slack lines of one corner's timing log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no timing log")
    found = {}
    for line in path.read_text().splitlines():
        for name in SLACKS:
            if not line.startswith(name):
                continue
            match = re.fullmatch(rf"{name} = ({NUMBER})", line.strip())
            if match is None:
                raise MeasureError(f"{path}: garbled line {line!r}")
            if name in found:
                raise MeasureError(f"{path}: {name} twice")
            value = float(match.group(1))
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} = {value} is not finite")
            found[name] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def figures(work):
    """The five figures of a run folder, in print order."""
    work = Path(work)
    result = {"route_violations": route_violations(work / "logs" / RESULTS / "5_2_route.json")}
    for corner in CORNERS:
        found = slacks(work / f"timing_{corner}.log")
        result[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.flow_post FLOW_WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except MeasureError as error:
        print(f"flow_post: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found.pop('route_violations')}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
