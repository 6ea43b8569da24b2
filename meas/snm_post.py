"""Post script of the hold_snm bench: the butterfly's hold SNM.

Reads $SIGNOFF_DIR/butterfly.txt, the deck's wrdata table of the DC sweep of
the open-loop bitcell (vectors v(vin), v(q), v(qb)), and prints, as
name = number:

  snm_mv       hold SNM, the smaller lobe (the row's figure)
  snm_q0_mv    the lobe that holds a stored 0 (Q low, QB high)
  snm_q1_mv    the lobe that holds a stored 1 (Q high, QB low)

Exits non-zero when the table is missing or garbled or the cell is not bistable.
"""

import os
import sys
from pathlib import Path

from meas.snm import hold_snm
from meas.wave import MeasureError, read_table, vector

TABLE = "butterfly.txt"
SWEEP, Q, QB = "v(vin)", "v(q)", "v(qb)"


def figures(path):
    """{name: value in mV} from one butterfly table."""
    table = read_table(path)
    snm, lobe_q0, lobe_q1 = hold_snm(vector(table, SWEEP), vector(table, Q), vector(table, QB))
    return {"snm_mv": snm * 1e3, "snm_q0_mv": lobe_q0 * 1e3, "snm_q1_mv": lobe_q1 * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(Path(folder) / TABLE)
    except MeasureError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
