"""Known answers and refused inputs for meas/rules.py, on small layouts drawn here.

Needs klayout.db, which $PYTHON_EXE has and plain python3 has not: `make test`
runs this file under $PYTHON_EXE through `make rules-test`, which sets
RULES_TEST_NEEDS_KLAYOUT=1 so that a missing module fails there. Under plain
python3's discover the module is skipped, with the reason printed.

Every layout holds the LU.b fixture: a 1 x 1 um substrate tie at the origin and
an N+ area whose nearest edge is 2 um from the tie and whose far corner lies
dx, dy from the tie's corner (3-4-5 triangles: 19.9 or 20.1 um), with decoys
that must not count near that corner (P+ without a contact, P+ with a contact
inside an NWell) and an N+ tap in an NWell 60 um away. Metal tests draw at
x >= 100 um.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    if os.environ.get("RULES_TEST_NEEDS_KLAYOUT"):
        raise
    raise unittest.SkipTest("klayout.db is not in this python; `make rules-test` runs these tests under $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
NAMES = ("lu_tie_distance_um", "wide_space_margin_um")
CAP = 1.0


def tie(x1, y1, x2, y2):
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)), (CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))]


def lu_fixture(dx, dy):
    """Tie at (0,0)-(1,1); N+ from (3,1) to its far corner (1+dx, 1+dy)."""
    cx, cy = 1 + dx, 1 + dy
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (3, 1, cx, cy)), (M1, (0.4, 0.4, 0.6, 0.6))]
    shapes += [(ACTIV, (cx - 2, cy + 1, cx - 1, cy + 2)), (PSD, (cx - 2, cy + 1, cx - 1, cy + 2))]
    shapes += [(NWELL, (cx + 1, cy - 2, cx + 6, cy + 3))] + tie(cx + 2, cy - 1, cx + 3, cy)
    shapes += [(NWELL, (-70, 0, -60, 10)), (ACTIV, (-68, 2, -62, 8))]
    return shapes


BASE = lu_fixture(11.94, 15.92)


def write_gds(path, shapes, tops=("column",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def line_pair(layer, x, width, length, space, other_width):
    """A line of width x length at x, and a neighbour of other_width at space to its right."""
    right = x + width + space
    return [(layer, (x, 0, x + width, length)), (layer, (right, 0, right + other_width, length))]


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="rules_test_")
        self.addCleanup(self.folder.cleanup)

    def run_rules(self, path, *extra):
        return subprocess.run([sys.executable, "-m", "meas.rules", str(path), *extra], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)

    def figures(self, shapes, *extra):
        result = self.run_rules(write_gds(Path(self.folder.name) / "t.gds", shapes), *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([FIGURE.match(line).group(1) if FIGURE.match(line) else line for line in lines], list(NAMES))
        self.stderr = result.stderr
        return {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in lines}

    def margin(self, shapes):
        return self.figures(BASE + shapes)["wide_space_margin_um"]

    def refused(self, path, *extra):
        result = self.run_rules(path, *extra)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("rules: error:", result.stderr)
        return result.stderr


class Latchup(Runs):
    def test_farthest_corner_inside(self):
        # nearest edge 2 um, far corner 19.9 um; the decoys would bring it to about 1 um
        distance = self.figures(BASE)["lu_tie_distance_um"]
        self.assertAlmostEqual(distance, 19.9, delta=0.005)
        self.assertLess(distance, 20)

    def test_farthest_corner_outside(self):
        distance = self.figures(lu_fixture(12.06, 16.08))["lu_tie_distance_um"]
        self.assertAlmostEqual(distance, 20.1, delta=0.005)
        self.assertGreater(distance, 20)

    def test_farthest_point_inside_an_area(self):
        # N+ strip between ties 42 um apart: its farthest point is mid-strip, 21 um from each
        shapes = tie(0, 0, 1, 1) + tie(43, 0, 44, 1) + [(ACTIV, (2, 0.25, 42, 0.75)), (NWELL, (-20, 0, -10, 10)),
                                                      (M1, (0.4, 0.4, 0.6, 0.6))]
        self.assertAlmostEqual(self.figures(shapes)["lu_tie_distance_um"], 21.0, delta=0.005)

    def test_worst_area_in_both_orders(self):
        far = [(ACTIV, (3, 1, 12.94, 16.92))]
        near = [(ACTIV, (-12.94, 1, -3, 10))]
        common = tie(0, 0, 1, 1) + [(NWELL, (-70, 0, -60, 10)), (M1, (0.4, 0.4, 0.6, 0.6))]
        mirrored = [(layer, (-x2 + 1, y1, -x1 + 1, y2)) for layer, (x1, y1, x2, y2) in far + near]
        for shapes in (common + far + near, common + mirrored):
            self.assertAlmostEqual(self.figures(shapes)["lu_tie_distance_um"], 19.9, delta=0.005)

    def test_blocked_areas_do_not_count(self):
        # N+ 60 um away under nSD.block and under PWell.block: neither is an N+ area in a p-well;
        # without the PWell.block, the far corner (2, 62) is 61.01 um from the tie corner (1, 1)
        blocked = [(ACTIV, (60, 0, 62, 2)), ((7, 21), (59.9, -0.1, 62.1, 2.1)),
                   (ACTIV, (0, 60, 2, 62)), ((46, 21), (-0.1, 59.9, 2.1, 62.1))]
        self.assertAlmostEqual(self.figures(BASE + blocked)["lu_tie_distance_um"], 19.9, delta=0.005)
        self.assertAlmostEqual(self.figures(BASE + blocked[:2] + blocked[2:3])["lu_tie_distance_um"],
                               math.hypot(1, 61), delta=0.01)

    def test_no_nplus_fails(self):
        shapes = BASE[:3] + BASE[4:]  # the N+ area dropped; the N+ tap in its NWell stays
        self.assertIn("no N+ area outside NWell", self.refused(write_gds(Path(self.folder.name) / "t.gds", shapes)))

    def test_no_tie_fails(self):
        # the contact of the tie at the origin dropped; the one in the NWell decoy stays
        shapes = BASE[:2] + BASE[3:]
        self.assertIn("no substrate tie", self.refused(write_gds(Path(self.folder.name) / "t.gds", shapes)))


class WideSpace(Runs):
    def test_metal1(self):
        self.assertAlmostEqual(self.margin(line_pair(M1, 100, 0.4, 2, 0.23, 0.2)), 0.01, delta=0.0015)
        self.assertAlmostEqual(self.margin(line_pair(M1, 100, 0.4, 2, 0.21, 0.2)), -0.01, delta=0.0015)

    def test_metal2(self):
        self.assertAlmostEqual(self.margin(line_pair(M2, 100, 0.4, 2, 0.25, 0.2)), 0.01, delta=0.0015)
        self.assertAlmostEqual(self.margin(line_pair(M2, 100, 0.4, 2, 0.23, 0.2)), -0.01, delta=0.0015)

    def test_metal3_over_ten(self):
        self.assertAlmostEqual(self.margin(line_pair(M3, 100, 10.5, 12, 0.61, 0.3)), 0.01, delta=0.0015)
        self.assertAlmostEqual(self.margin(line_pair(M3, 100, 10.5, 12, 0.59, 0.3)), -0.01, delta=0.0015)
        # 9.9 um wide: only M3.e's 0.24 um applies
        self.assertAlmostEqual(self.margin(line_pair(M3, 100, 9.9, 12, 0.59, 0.3)), 0.35, delta=0.0015)

    def test_topmetal2(self):
        self.assertAlmostEqual(self.margin(line_pair(TM2, 100, 6, 55, 5.1, 2)), 0.1, delta=0.0015)
        self.assertAlmostEqual(self.margin(line_pair(TM2, 100, 6, 55, 4.9, 2)), -0.1, delta=0.0015)

    def test_narrow_and_short_do_not_count(self):
        narrow = line_pair(M1, 100, 0.3, 5, 0.19, 0.3) + line_pair(M2, 110, 0.39, 5, 0.22, 0.39)
        short = [(M1, (120, 0, 120.4, 2)), (M1, (120.6, 0, 120.8, 0.9))]
        self.assertAlmostEqual(self.margin(narrow + short), CAP, delta=0.0015)
        self.assertIn("no wide line", self.stderr)
        counted = line_pair(M1, 130, 0.4, 2, 0.5, 0.2)
        self.assertAlmostEqual(self.margin(narrow + short + counted), 0.28, delta=0.0015)

    def test_no_wide_line_prints_the_cap(self):
        self.assertAlmostEqual(self.margin([]), CAP, delta=0.0015)
        self.assertIn("no wide line on any layer", self.stderr)

    def test_worst_of_two_lines_in_both_orders(self):
        first = line_pair(M1, 100, 0.4, 2, 0.23, 0.2)
        second = line_pair(M1, 100, 0.4, 2, 0.27, 0.2)
        moved = lambda shapes, dx: [(layer, (x1 + dx, y1, x2 + dx, y2)) for layer, (x1, y1, x2, y2) in shapes]
        self.assertAlmostEqual(self.margin(first + moved(second, 10)), 0.01, delta=0.0015)
        self.assertAlmostEqual(self.margin(second + moved(first, 10)), 0.01, delta=0.0015)

    def test_worst_side_of_one_line_in_both_orders(self):
        left = [(M1, (99.57, 0, 99.77, 2)), (M1, (100, 0, 100.4, 2)), (M1, (100.67, 0, 100.87, 2))]
        right = [(M1, (99.53, 0, 99.73, 2)), (M1, (100, 0, 100.4, 2)), (M1, (100.63, 0, 100.83, 2))]
        self.assertAlmostEqual(self.margin(left), 0.01, delta=0.0015)
        self.assertAlmostEqual(self.margin(right), 0.01, delta=0.0015)

    def test_worst_layer_in_both_orders(self):
        m1 = lambda space: line_pair(M1, 100, 0.4, 2, space, 0.2)
        m2 = lambda space: line_pair(M2, 110, 0.4, 2, space, 0.2)
        self.assertAlmostEqual(self.margin(m1(0.27) + m2(0.26)), 0.02, delta=0.0015)
        self.assertAlmostEqual(self.margin(m1(0.24) + m2(0.29)), 0.02, delta=0.0015)

    def test_notch_of_own_polygon_counts(self):
        # 2 um square, an arm 0.2 um above it joined at the right: a 0.2 um notch over 2 um
        notch = [(M1, (100, 0, 102, 2)), (M1, (102, 0, 102.2, 2.4)), (M1, (100, 2.2, 102.2, 2.4))]
        self.assertAlmostEqual(self.margin(notch), -0.02, delta=0.0015)


class Refused(Runs):
    def test_missing_gds(self):
        self.assertIn("no such file", self.refused(Path(self.folder.name) / "absent.gds"))

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_text("this is not a GDSII stream\n")
        self.assertIn("not a GDSII stream", self.refused(path))

    def test_truncated_gds(self):
        whole = write_gds(Path(self.folder.name) / "whole.gds", BASE).read_bytes()
        path = Path(self.folder.name) / "cut.gds"
        path.write_bytes(whole[:len(whole) // 2])
        self.refused(path)

    def test_missing_top_cell(self):
        self.assertIn("no cell nokit_top", self.refused(write_gds(Path(self.folder.name) / "t.gds", BASE), "nokit_top"))

    def test_named_top_cell(self):
        self.assertAlmostEqual(self.figures(BASE, "column")["lu_tie_distance_um"], 19.9, delta=0.005)

    def test_two_top_cells_unnamed(self):
        self.assertIn("2 top cells", self.refused(write_gds(Path(self.folder.name) / "t.gds", BASE, ("a", "b"))))

    def test_missing_required_layers(self):
        for layer, name in ((ACTIV, "Activ"), (NWELL, "NWell"), (M1, "Metal1"), (PSD, "pSD")):
            shapes = [(other, box) for other, box in BASE if other != layer]
            self.assertIn(f"no {name} shapes", self.refused(write_gds(Path(self.folder.name) / "t.gds", shapes)))


if __name__ == "__main__":
    unittest.main()
