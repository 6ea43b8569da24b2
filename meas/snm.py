"""Hold static noise margin from a bitcell's butterfly curves.

The SNM is the side of the largest square that fits inside a lobe of the
butterfly, the smaller of the two lobes (E. Seevinck, F. J. List and
J. Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC
SC-22(5), 1987). The curves come from one DC sweep of the open-loop cell, whose
two core inverters have their inputs on one swept voltage v:

  inverter 2 (input Q, output QB):  curve A = points (x, y) = (v, qb(v))
  inverter 1 (input QB, output Q):  curve B = points (x, y) = (q(v), v)

in the plane x = V(Q), y = V(QB). Both curves fall, so a line x - y = u meets
each of them once; a square with its lower-left corner on B and its upper-left
to lower-right diagonal on that line has its upper-right corner on A, and its
side is f(u) = x_A(u) - x_B(u). The lobe that holds a stored 0 (Q low, QB high)
is where f > 0 (u below the metastable point); the lobe that holds a stored 1
is where f < 0. Each lobe's SNM is the largest |f| over it. Both curves are
taken as straight between their samples, so f is straight between the union
of their breakpoints and its extremes lie on those breakpoints: the answer is
exact for piecewise-linear curves.

Every function raises MeasureError on an input that cannot give the figure:
too few points, a curve that does not fall along the diagonal, or a cell that
is not bistable (no lobe on one side).
"""

import math

from meas.wave import MeasureError

# A lobe narrower than this (V) is not a lobe: the cell is not bistable.
LEAST_LOBE_V = 1e-3


def _interp(us, xs, u):
    """Linear interpolation of x at u on strictly increasing us (u inside their span)."""
    lo, hi = 0, len(us) - 1
    if u < us[lo] or u > us[hi]:
        raise MeasureError(f"u = {u:g} lies outside the curve's span")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if us[mid] <= u:
            lo = mid
        else:
            hi = mid
    u0, u1 = us[lo], us[hi]
    return xs[lo] + (xs[hi] - xs[lo]) * (u - u0) / (u1 - u0)


def _check(name, values, count):
    if len(values) != count:
        raise MeasureError(f"{name} has {len(values)} points where the sweep has {count}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} has a value that is not finite")


def lobes(v, q, qb):
    """(lobe_q0, lobe_q1) in volts: the largest square in the stored-0 and the stored-1 lobe.

    v is the swept input of both inverters (rising), q the output of the inverter
    whose input is QB, qb the output of the inverter whose input is Q."""
    count = len(v)
    if count < 3:
        raise MeasureError(f"a butterfly needs at least three sweep points, not {count}")
    _check("v", v, count)
    _check("q", q, count)
    _check("qb", qb, count)
    if any(later <= earlier for earlier, later in zip(v, v[1:])):
        raise MeasureError("the swept voltage does not rise strictly")
    # curve A: (v, qb(v)), u = v - qb(v), rising with v
    ua = [vi - yi for vi, yi in zip(v, qb)]
    xa = list(v)
    # curve B: (q(v), v), u = q(v) - v, falling with v: reverse it to rise
    ub = [xi - vi for xi, vi in zip(q, v)][::-1]
    xb = list(q)[::-1]
    for name, us in (("the Q-to-QB curve", ua), ("the QB-to-Q curve", ub)):
        if any(later <= earlier for earlier, later in zip(us, us[1:])):
            raise MeasureError(f"{name} does not fall along the 45-degree diagonal (an output rises)")
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not lo < hi:
        raise MeasureError("the two curves share no diagonal span")
    points = sorted({lo, hi, *(u for u in ua + ub if lo < u < hi)})
    side = [_interp(ua, xa, u) - _interp(ub, xb, u) for u in points]
    top = max(range(len(points)), key=lambda k: side[k])
    bottom = min(range(len(points)), key=lambda k: side[k])
    lobe_q0, lobe_q1 = side[top], -side[bottom]
    if lobe_q0 < LEAST_LOBE_V or lobe_q1 < LEAST_LOBE_V or not points[top] < points[bottom]:
        raise MeasureError(
            f"the cell is not bistable: stored-0 lobe {lobe_q0 * 1e3:.2f} mV at u = {points[top]:.4f} V, "
            f"stored-1 lobe {lobe_q1 * 1e3:.2f} mV at u = {points[bottom]:.4f} V")
    return lobe_q0, lobe_q1


def hold_snm(v, q, qb):
    """(snm, lobe_q0, lobe_q1) in volts; snm is the smaller lobe."""
    lobe_q0, lobe_q1 = lobes(v, q, qb)
    return min(lobe_q0, lobe_q1), lobe_q0, lobe_q1
