"""Post script of the access and access_codes benches.

access (python3 -m meas.access_post): reads $SIGNOFF_DIR/access.txt and
build/stim/access_plan.json. The plan's last read is the measured one: the
slow word (row 15), right after a read of its inverse (worst previous data),
both stored from t = 0, at the 14th rising edge after RST_N rises.
Prints t_access_ns (CLK pin's 50 % rise to the last DOUT bit's 50 % crossing)
and code_at_read, the keeper code in force at the measured edge (DR-7); the run
fails unless that code is the corner's {band}.

access_codes (--codes): reads access_codes.txt and its plan, whose reads are
[inverse, slow] with code 3 and then [inverse, slow] with code 0, all at the
row's temperature. Prints t_hot_ns, t_cold_ns, code_hot, code_cold and
speedup_pct = 100 * (t_hot - t_cold) / t_hot; the run fails unless the codes
in force are 3 and 0.
"""

import json
import os
import sys
from pathlib import Path

from meas import readout
from meas.wave import MeasureError, read_table

KEN = ("v(xm.ken_n1)", "v(xm.ken_n2)", "v(xm.ken_n3)")


def measured(table, read, vdd, wanted):
    """Access time of one read and the code in force at its edge, which must be the wanted code."""
    access, moved = readout.access_time(table, read, vdd)
    code = readout.code_in_force(table, read["edge_ns"], vdd, KEN)
    if code != wanted:
        raise MeasureError(f"keeper code {code} is in force at the read of cycle {read['cycle']}, not {wanted}")
    if moved != readout.WORD_BITS:
        raise MeasureError(f"only {moved} of 16 DOUT bits moved in the measured read: not worst previous data")
    return access, code


def access_figures(table, plan, vdd, band):
    access, code = measured(table, plan["reads"][-1], vdd, band)
    return {"t_access_ns": access, "code_at_read": code}


def codes_figures(table, plan, vdd):
    reads = plan["reads"]
    if len(reads) != 4:
        raise MeasureError(f"access_codes needs four reads, the plan has {len(reads)}")
    hot, code_hot = measured(table, reads[1], vdd, 3)
    cold, code_cold = measured(table, reads[3], vdd, 0)
    return {"t_hot_ns": hot, "t_cold_ns": cold, "code_hot": code_hot, "code_cold": code_cold,
            "speedup_pct": 100.0 * (hot - cold) / hot}


def main(argv):
    codes = "--codes" in argv[1:]
    name = "access_codes" if codes else "access"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        plan = json.loads(Path(f"build/stim/{name}_plan.json").read_text())
        table = read_table(folder / f"{name}.txt")
        found = codes_figures(table, plan, vdd) if codes else access_figures(table, plan, vdd, int(float(os.environ["SIGNOFF_BAND"])))
        for key, value in found.items():
            print(f"{key} = {value:.6g}")
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"access_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
