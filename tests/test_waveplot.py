"""meas/waveplot.py: one lane a vector, scaled into its lane; bad input fails."""

import unittest

from meas.waveplot import LANE, TOP, mvg
from meas.wave import MeasureError

TABLE = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(a)": [0.0, 1.2, 1.2, 0.0], "v(b)": [1.2, 1.2, 0.0, 0.0]}


class Plot(unittest.TestCase):
    def test_one_polyline_a_lane_in_its_lane(self):
        text = mvg(TABLE, 0, 3, [("A", "v(a)"), ("B", "v(b)")])
        polylines = [line for line in text.splitlines() if "polyline" in line]
        self.assertEqual(len(polylines), 2)
        # lane B's points lie below lane A's foot (screen y grows downwards)
        foot_a = TOP + LANE - 8
        ys = [float(point.split(",")[1]) for point in polylines[1].split("polyline ")[1].split()]
        self.assertTrue(all(y > foot_a for y in ys))
        # v(a) is 0 at the window's ends: its first and last points sit on its foot
        first = polylines[0].split("polyline ")[1].split()
        self.assertAlmostEqual(float(first[0].split(",")[1]), foot_a)

    def test_missing_vector_fails(self):
        with self.assertRaises(MeasureError):
            mvg(TABLE, 0, 3, [("C", "v(c)")])

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            mvg(TABLE, 1, 5, [("A", "v(a)")])

    def test_no_lane_fails(self):
        with self.assertRaises(MeasureError):
            mvg(TABLE, 0, 3, [])


if __name__ == "__main__":
    unittest.main()
