"""Bench command of the rules bench: two of the kit's layout rules measured on a GDS.

    $PYTHON_EXE -m meas.rules GDS [TOP]

Reads GDS (a GDSII stream), flattens TOP (default: the file's only top cell)
and prints, as name = number (the bench is "rules", so the rows' figures are
rules.lu_tie_distance_um and rules.wide_space_margin_um):

  lu_tie_distance_um    largest distance from any point of an N+ area outside a
                        well to the nearest substrate tie (LU.b: at most 20 um)
  wide_space_margin_um  least, over every wide line, of its space to a shape of
                        the same layer over a parallel run, less the space that
                        the rule requires (M1.e/f, M2-M5 .e/f, TM2.bR); 0 or more
                        meets the rules

Derivations follow the IHP SG13G2 KLayout DRC deck (common derivations;
section 7.2 Latch-up; 5.16 Metal1; 5.17 Metaln; 5.25 TopMetal2):
  N+ area        Activ not (pSD or nSD.block), not NWell, not PWell.block
  substrate tie  Activ and pSD, not NWell, not PWell.block, holding a Cont
  wide line      the layer opened by half the width (sized in, then out), so
                 only parts wider than the width stay
  run            projection of one edge onto the facing one, above the limit

The distance is the farthest point's, not the nearest edge's: the ties are
grown by a disc (a 256-gon inscribed in the circle) until they cover every N+
area, by bisection to one database unit. The inscribed disc can only make the
figure larger, by at most 0.008 % of it plus a database unit.

Spaces are looked for up to each rule's space plus SEARCH_UM, so the margin
printed is at most SEARCH_UM: that value means no wide line has a neighbour
closer than its space plus SEARCH_UM, which includes a layout with no wide line
at all (stderr then says "no wide line"). The neighbour may be part of the
wide line's own polygon (a notch); the kit's deck, being shielded, misses those.
TopMetal2 under the inductor marker is not left out, as the deck does; the
column has no inductor.

Activ, pSD, Cont, NWell and Metal1 must hold shapes, and there must be an N+
area outside a well and a substrate tie; Metal2 to Metal5 and TopMetal2 may
be empty (stderr lists each layer's shapes and wide lines). Any missing or
unreadable input, or a missing layer, exits non-zero with the reason.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer/datatype of each layer: the kit's KLayout layer properties (IHP
# SG13G2 layer table), entries NAME.drawing / NAME.block; the DRC deck's
# layer definitions read the same numbers.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, "NWell": NWELL, "Metal1": METAL1}

# LU.b, the DRC deck's default rule table.
LU_B_UM = 20.0

# (rule, width above, run above, space), um: the DRC deck's default rule table
# (M1_e, M1_f, Mn_e, Mn_f, TM2_bR).
M1_RULES = [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]
MN_RULES = [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60)]
WIDE_RULES = [("Metal1", METAL1, M1_RULES)] + [
    (f"Metal{n}", layer, [(f"M{n}.{suffix}", w, run, space) for suffix, w, run, space in MN_RULES])
    for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
] + [("TopMetal2", TOPMETAL2, [("TM2.bR", 5.0, 50.0, 5.0)])]

SEARCH_UM = 1.0
DISC_SIDES = 256
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def read_top(path, top_name=None):
    """Return (layout, top cell) of a GDSII file; RuleError on anything amiss."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_HEADER:
        raise RuleError(f"{path}: not a GDSII stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from None
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def flat(layout, top, layer):
    """Merged, flat region of (layer, datatype) under top; empty if the file lacks it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    value = um / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise RuleError(f"{um} um is not a whole number of database units ({layout.dbu} um)")
    return int(round(value))


def disc(radius):
    step = 2 * math.pi / DISC_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_SIDES)])


def latchup(layout, top, log):
    """Largest distance (um) from a point of an N+ area outside a well to the nearest tie."""
    layers = {name: flat(layout, top, layer) for name, layer in REQUIRED.items()}
    for name, region in layers.items():
        if region.is_empty():
            raise RuleError(f"no {name} shapes ({REQUIRED[name][0]}/{REQUIRED[name][1]}) in {top.name}")
    activ, psd, cont, nwell = layers["Activ"], layers["pSD"], layers["Cont"], layers["NWell"]
    outside = nwell + flat(layout, top, PWELL_BLOCK)
    nplus = (activ - (psd + flat(layout, top, NSD_BLOCK))) - outside
    ties = ((activ & psd) - outside).overlapping(cont)
    if nplus.is_empty():
        raise RuleError(f"no N+ area outside NWell in {top.name}: nothing for LU.b to measure")
    if ties.is_empty():
        raise RuleError(f"no substrate tie (P+ Activ outside NWell with a Cont) in {top.name}: "
                        f"LU.b fails, the distance is unbounded")
    log(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")

    def uncovered(radius):
        grown = ties if radius == 0 else ties.minkowski_sum(disc(radius))
        return nplus - grown

    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    if not uncovered(high).is_empty():
        raise RuleError("LU.b: the grown ties do not cover the N+ areas at the layout's diagonal")
    if uncovered(0).is_empty():
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    far = uncovered(low).bbox().center()
    log(f"LU.b: farthest N+ point near ({far.x * layout.dbu:.3f}, {far.y * layout.dbu:.3f}) um")
    return high * layout.dbu


def wide_space(layout, top, log):
    """Least (space beside a wide line less its rule's space), um, capped at SEARCH_UM."""
    least = SEARCH_UM
    lines = 0
    for name, layer, rules in WIDE_RULES:
        metal = flat(layout, top, layer)
        if metal.is_empty():
            log(f"{name} ({layer[0]}/{layer[1]}): no shapes, no wide line")
            continue
        for rule, width, run, space in rules:
            half = to_dbu(layout, width / 2)
            wide = metal.sized(-half).sized(half)
            found = wide.count()
            lines += found
            if found == 0:
                log(f"{rule}: {metal.count()} shapes, no wide line")
                continue
            space_dbu = to_dbu(layout, space)
            # Unshielded, so that a notch of the wide line's own polygon counts; a pair
            # seen through a nearer shape is farther than that shape's own pair.
            pairs = metal.separation_check(wide, space_dbu + to_dbu(layout, SEARCH_UM), False,
                                           db.Region.Projection, None, to_dbu(layout, run) + 1, None, False)
            worst = None
            for pair in pairs.each():
                margin = (pair.distance() - space_dbu) * layout.dbu
                if worst is None or margin < worst[0]:
                    worst = (margin, pair)
            if worst is None:
                log(f"{rule}: {found} wide lines, no neighbour within {space + SEARCH_UM:g} um over a run above {run:g} um")
                continue
            box = worst[1].bbox()
            log(f"{rule}: {found} wide lines, least margin {worst[0]:.4f} um at "
                f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; "
                f"{box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")
            least = min(least, worst[0])
    if lines == 0:
        log(f"no wide line on any layer: the margin printed is the search cap, {SEARCH_UM:g} um")
    return least


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python -m meas.rules GDS [TOP]", file=sys.stderr)
        return 2

    def log(text):
        print(f"rules: {text}", file=sys.stderr, flush=True)

    try:
        layout, top = read_top(argv[0], argv[1] if len(argv) == 2 else None)
        distance = latchup(layout, top, log)
        margin = wide_space(layout, top, log)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    print(f"lu_tie_distance_um = {distance:.4f}")
    print(f"wide_space_margin_um = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
