"""UGDN, the unity-gain DC noise margin of a dynamic local bitline.

Definition (Meterelliyoz et al., ISLPED 2008, Section 4.2; Alvandpour et al.,
JSSC 37(5), 2002): a DC noise Vn on the inputs of the dynamic gate (the seven
unselected read wordlines) is ramped slowly from 0; UGDN is the Vn at which the
output of the static inverter after the gate, V(LBLN), rising, crosses Vn.

Near Vn = 0 the two curves meet trivially (LBLN sits at its low level, a few
microvolts, and Vn passes it). That meeting is not UGDN (DR-11). The crossing
that counts is the one that the keeper loses: after it LBLN keeps rising and
flips past VDD/2. So the measurement finds the flip first and takes the last
rising crossing of LBLN through Vn before it. It fails, never returning a
made-up value, when LBLN never flips (the curve never crosses), when LBLN is
never below Vn before the flip, when the only crossing is the trivial meeting,
or when Vn does not rise through the crossing (no ramp).
"""

from meas.wave import MeasureError

# A rising crossing at a Vn below this is the trivial meeting near Vn = 0: the
# precharged LBLN low level is microvolts, so 10 mV is far above it and far
# below any margin worth measuring (the limit is 120 mV).
TRIVIAL_FLOOR_V = 0.010

# While LBL falls fast at the flip it couples onto the noisy read wordlines
# through the read stacks' gate-drain capacitance and moves the measured Vn by
# microvolts, from a few samples before the crossing on. A dip of Vn up to this
# much a step still counts as a rising ramp; a ramp is one on which Vn has
# climbed by more than this while LBLN rose from a tenth of Vn to Vn (1.0 mV
# in the steepest flip met, code 3 at sf_cold; design notes, S5) and climbs
# by more than this again after the flip.
RAMP_SLACK_V = 1e-4


def ugdn(vn, lbln, vdd, lbl=None, floor=TRIVIAL_FLOOR_V):
    """Return (ugdn_v, index, lbl_v) from samples of Vn and V(LBLN) in time order.

    index is the sample just before the crossing; lbl_v is V(LBL) interpolated
    at the crossing (None when lbl is not given).
    """
    count = len(vn)
    if count < 3 or len(lbln) != count or (lbl is not None and len(lbl) != count):
        raise MeasureError("UGDN needs Vn, LBLN (and LBL) of one equal length, at least three samples")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not a positive voltage")
    half = vdd / 2
    flip = None
    for index in range(1, count):
        if lbln[index - 1] < half <= lbln[index]:
            flip = index
            break
    if flip is None:
        raise MeasureError("LBLN never rises through VDD/2: the keeper held over the whole ramp, no UGDN crossing")
    below = None
    for index in range(flip - 1, -1, -1):
        if lbln[index] < vn[index]:
            below = index
            break
    if below is None:
        raise MeasureError("LBLN is never below Vn before it flips: only the trivial meeting, no UGDN crossing")
    after = below + 1
    d0 = lbln[below] - vn[below]
    d1 = lbln[after] - vn[after]
    if not d0 < 0 <= d1:
        raise MeasureError("internal: the crossing is not bracketed")
    share = -d0 / (d1 - d0)
    crossing = vn[below] + share * (vn[after] - vn[below])
    start = next((index for index in range(below, -1, -1) if lbln[index] <= vn[below] / 10), None)
    if start is None or not vn[below] - vn[start] > RAMP_SLACK_V \
            or not max(vn[flip:]) - vn[after] > RAMP_SLACK_V \
            or any(vn[index] < vn[index - 1] - RAMP_SLACK_V for index in range(after, flip + 1)):
        raise MeasureError("Vn does not rise through the crossing: not a ramp")
    if crossing < floor:
        raise MeasureError(f"the only rising crossing is at Vn = {crossing * 1e3:.3f} mV, the trivial meeting near 0")
    lbl_v = None if lbl is None else lbl[below] + share * (lbl[after] - lbl[below])
    return crossing, below, lbl_v
