"""Post script of the power_up bench: how long the keepers' current takes to settle after VDD's ramp.

Reads $SIGNOFF_DIR/power_up.txt (the deck's wrdata table: v(vddi), the macro's
VDD behind the supply's impedance, and each periphery's LBL meter current)
and prints, as name = number:

  t_settle_a_ns      code 0 (leg A alone): from VDD's rise through 90 % of
                     SIGNOFF_VDD to the current's last exit from 5 % of its final value
  t_settle_d_ns      the same for code 3 (all four legs)
  t_bias_settle_ns   the later of the two
  i_final_a_na, i_final_d_na   the final currents (the mean over the record's
                     last tenth after VDD's 90 %)

A current must start outside its band (it moves with the ramp) and must have
settled by the end: over the last tenth it may span at most 1 % of its final
value. A current back in its band before VDD reaches 90 % settles in 0 ns.
Exits non-zero when any figure cannot be made.
"""

import os
import sys
from pathlib import Path

from meas.wave import MeasureError, first_crossing, read_table, vector

SUPPLY = "v(vddi)"
LEGS = {"a": "i(vla)", "d": "i(vld)"}
BAND = 0.05  # the settled band, a share of the final value
TAIL = 0.1  # the share of the time after VDD's 90 % that gives the final value
TAIL_SPAN = 0.01  # the most that the tail may span, a share of the final value


def supply_up(times, supply, vdd):
    """The time at which the supply first rises through 90 % of vdd; it must start near 0 and end above 90 %."""
    if supply[0] > 0.1 * vdd:
        raise MeasureError(f"VDD starts at {supply[0]:.3f} V, not near 0: no ramp from 0")
    if supply[-1] < 0.9 * vdd:
        raise MeasureError(f"VDD ends at {supply[-1]:.3f} V, under 90 % of {vdd} V")
    return first_crossing(times, supply, 0.9 * vdd, "rise")


def settle(times, values, start):
    """(seconds from start to the last exit from BAND of the final value, the final value)."""
    end = times[-1]
    if not start < end:
        raise MeasureError("the record ends before VDD reaches 90 %")
    tail_from = end - TAIL * (end - start)
    tail = [v for t, v in zip(times, values) if t >= tail_from]
    if len(tail) < 2:
        raise MeasureError("fewer than two samples in the record's last tenth")
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("the final current is zero")
    if max(tail) - min(tail) > TAIL_SPAN * abs(final):
        raise MeasureError(f"the current spans {max(tail) - min(tail):.3g} over the last tenth, "
                           f"more than {TAIL_SPAN:.0%} of its final {final:.3g}: it has not settled")
    limit = BAND * abs(final)
    outside = [k for k, v in enumerate(values) if abs(v - final) > limit]
    if not outside or outside[0] != 0:
        raise MeasureError("the current starts inside its final band: it does not move with the ramp")
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError("the current is outside its final band at the end")
    # the exit between samples k and k+1, where |v - final| falls to the limit
    d0, d1 = abs(values[k] - final) - limit, abs(values[k + 1] - final) - limit
    exit_time = times[k] + (times[k + 1] - times[k]) * d0 / (d0 - d1)
    return max(0.0, exit_time - start), final


def figures(table, vdd):
    times = table["time"]
    start = supply_up(times, vector(table, SUPPLY), vdd)
    found = {}
    for leg, name in LEGS.items():
        seconds, final = settle(times, vector(table, name), start)
        found[f"t_settle_{leg}_ns"] = seconds * 1e9
        found[f"i_final_{leg}_na"] = final * 1e9
    found["t_bias_settle_ns"] = max(found[f"t_settle_{leg}_ns"] for leg in LEGS)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name, value in figures(read_table(folder / "power_up.txt"), vdd).items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"power_up: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
