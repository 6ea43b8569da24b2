"""Post script of the ugdn bench: UGDN of LBL_U from ugdn.txt in $SIGNOFF_DIR.

Prints ugdn_mv (the rising crossing of V(LBLN_U) through Vn), ugdn_lbl_mv
(V(LBL_U) there) and ugdn_code (the keeper code in force there, from the
KEN_N pins). Before it prints, it checks that the run is the intended case at
the crossing: the selected cell (row 0) holds 0 and rows 1-7 hold 1 (the
writes worked), PRE_N and RWL0 are high, the seven noisy RWLs carry the same
Vn, and the KEN_N pins form a thermometer code equal to the corner's band.
Any failure exits non-zero with its reason.
"""

import os
import sys
from pathlib import Path

from meas.ugdn import ugdn
from meas.wave import MeasureError, read_table, vector

# rwl1 and rwl7 are driven from one noise node through separate buffers; they
# must agree far below the 1 mV to which UGDN is quoted.
NOISE_SPREAD_V = 0.5e-3


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"${name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"${name} = {text!r} is not a number") from None


def at(table, name, index, share):
    values = vector(table, name)
    return values[index] + share * (values[index + 1] - values[index])


# Vector names of the ugdn bench (the column): the noise on two of the seven
# RWLs, LBLN and LBL of the upper local bitline, the eight cells' Q (by their
# extracted names; a schematic run writes xb0.q for xb0_q), the pins that must
# be high at the crossing and the three leg enables.
COLUMN_NAMES = {
    "vn": "v(rwl1)",
    "vn_other": "v(rwl7)",
    "lbln": "v(lbln_u)",
    "lbl": "v(xcol.lbl_u)",
    "q": [f"v(xcol.xb{row}_q)" for row in range(8)],
    "high": ["v(pre_n)", "v(rwl0)"],
    "ken": ["v(ken_n1)", "v(ken_n2)", "v(ken_n3)"],
}


def cell_q(table, name):
    """A cell's Q as extracted (xb0_q), or as the schematic names it (xb0.q)."""
    schematic = name.replace("_q)", ".q)")
    return schematic if name.lower() not in table and schematic.lower() in table else name


def measure(path, vdd, band=None, names=COLUMN_NAMES):
    """Return (ugdn_mv, lbl_mv, code) of one UGDN run's table, with its checks."""
    table = read_table(path)
    vn = vector(table, names["vn"])
    lbln = vector(table, names["lbln"])
    lbl = vector(table, names["lbl"])
    crossing, index, lbl_v = ugdn(vn, lbln, vdd, lbl=lbl)
    span = vn[index + 1] - vn[index]
    share = (crossing - vn[index]) / span if span else 0.0
    other = at(table, names["vn_other"], index, share)
    if abs(other - crossing) > NOISE_SPREAD_V:
        raise MeasureError(f"{names['vn_other']} ({other * 1e3:.3f} mV) and {names['vn']} "
                           f"({crossing * 1e3:.3f} mV) differ at the crossing")
    selected, *others = [cell_q(table, name) for name in names["q"]]
    if at(table, selected, index, share) > 0.1 * vdd:
        raise MeasureError("the selected cell (row 0) does not hold 0 at the crossing: its write failed")
    for row, name in enumerate(others, start=1):
        if at(table, name, index, share) < 0.9 * vdd:
            raise MeasureError(f"row {row} does not hold 1 at the crossing: its write failed")
    for pin in names["high"]:
        if at(table, pin, index, share) < 0.9 * vdd:
            raise MeasureError(f"{pin} is not high at the crossing")
    low = [at(table, pin, index, share) < vdd / 2 for pin in names["ken"]]
    code = sum(low)
    if low != [leg <= code for leg in (1, 2, 3)]:
        raise MeasureError(f"KEN_N1..3 low = {low} is not a thermometer code")
    if band is not None and code != round(band):
        raise MeasureError(f"the keeper code in force is {code}, the corner's band is {band:g}")
    return crossing * 1e3, lbl_v * 1e3, code


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("$SIGNOFF_DIR is not set")
        vdd = environment_number("SIGNOFF_VDD")
        band = environment_number("SIGNOFF_BAND") if "SIGNOFF_BAND" in os.environ else None
        ugdn_mv, lbl_mv, code = measure(Path(folder) / "ugdn.txt", vdd, band)
    except MeasureError as error:
        print(f"ugdn_post: {error}", file=sys.stderr)
        return 1
    print(f"ugdn_mv = {ugdn_mv:.2f}")
    print(f"ugdn_lbl_mv = {lbl_mv:.1f}")
    print(f"ugdn_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
