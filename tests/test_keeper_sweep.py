"""Known answers and refused inputs for meas/keeper_sweep.py.

A sweep table here is the curve of tests/test_ugdn.py (LBLN = 60 (Vn - 0.1)^2
above Vn = 0.1 V: UGDN 150 mV) with the keeper bench's names, written into a
temporary run folder, and the meter's current i(vlm) falling from 300 nA at
7 ns to 200 nA at 14 ns (the ramp's start) and held there.
"""

import io
import json
import os
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

from meas import keeper_sweep
from meas.wave import MeasureError

VDD = 1.32
NAMES = ("time i(vlm) v(vbp) v(rwl1) v(rwl7) v(lbln) v(lbl) v(pre_n) v(rwl0) v(ken_n1) v(ken_n2) v(ken_n3) "
         + " ".join(f"v(xb{row}.q)" for row in range(8)))


def sweep_text(keep_at_start=200e-9, code=3):
    ken = [0 if leg <= code else VDD for leg in (1, 2, 3)]
    rows = [(0.0, 0.0, 0.0), (7e-9, 300e-9, 0.0), (14e-9, keep_at_start, 0.0)]
    rows += [(14e-9 + step * 1e-6, keep_at_start, round(step * 0.01, 10)) for step in range(1, 27)]
    lines = [NAMES]
    for time, keep, vn in rows:
        lbln = 60 * (vn - 0.1) ** 2 if vn > 0.1 + 1e-12 else 2e-6
        values = [time, keep, 0.95, vn, vn, lbln, VDD - vn, VDD, VDD] + ken + [0] + [VDD] * 7
        lines.append(" ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def run_folder(text):
    folder = Path(tempfile.mkdtemp())
    (folder / "sweep.txt").write_text(text)
    return folder


def environment(folder, **more):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "125",
           "SIGNOFF_BAND": "3", "SIGNOFF_KREF": "0.8", "SIGNOFF_CORNER": "ff_hot"}
    env.update(more)
    return {key: value for key, value in env.items() if value is not None}


def post_in(folder, **more):
    out = io.StringIO()
    with mock.patch.dict(os.environ, environment(folder, **more), clear=True), redirect_stdout(out):
        code = keeper_sweep.main(["post"])
    return code, out.getvalue()


class WeakestCurrent(unittest.TestCase):
    def test_known_answer_in_both_orders(self):
        points = [(50.0, 120.0), (100.0, 140.0), (200.0, 160.0), (400.0, 185.0)]
        # 150 mV lies halfway from 140 to 160: the geometric mean of 100 and 200 nA
        for order in (points, list(reversed(points))):
            self.assertAlmostEqual(keeper_sweep.weakest_current(order, 150.0), 141.421, places=3)
        self.assertAlmostEqual(keeper_sweep.weakest_current(points, 130.0), 70.711, places=3)

    def test_outside_the_sweep_fails(self):
        for points in ([(100.0, 140.0), (200.0, 145.0)], [(100.0, 160.0), (200.0, 170.0)],
                       [(100.0, 140.0), (100.0, 160.0)], [(100.0, 160.0)]):
            with self.assertRaises(MeasureError):
                keeper_sweep.weakest_current(points, 150.0)


class KeeperCurrent(unittest.TestCase):
    def test_value_at_a_time_between_samples(self):
        folder = run_folder(sweep_text())
        self.assertAlmostEqual(keeper_sweep.keeper_current_na(folder / "sweep.txt", 10.5e-9), 250.0, places=6)
        self.assertAlmostEqual(keeper_sweep.keeper_current_na(folder / "sweep.txt", 14e-9), 200.0, places=6)

    def test_a_current_out_of_lbl_fails(self):
        folder = run_folder(sweep_text(keep_at_start=-200e-9))
        with self.assertRaises(MeasureError):
            keeper_sweep.keeper_current_na(folder / "sweep.txt", 14e-9)

    def test_missing_vector_and_file_fail(self):
        folder = run_folder(sweep_text().replace("i(vlm)", "i(vxx)", 1))
        with self.assertRaises(MeasureError):
            keeper_sweep.keeper_current_na(folder / "sweep.txt", 14e-9)
        with self.assertRaises(MeasureError):
            keeper_sweep.keeper_current_na(folder / "none.txt", 14e-9)


class Post(unittest.TestCase):
    def test_known_run(self):
        folder = run_folder(sweep_text())
        code, out = post_in(folder)
        self.assertEqual(code, 0)
        self.assertIn("sweep_ugdn_mv = 150.00", out)
        self.assertIn("sweep_keep_na = 200.000", out)
        point = json.loads((folder / "point.json").read_text())
        self.assertEqual((point["code"], point["kref"], point["keep_na"], point["ugdn_mv"]), (3, 0.8, 200.0, 150.0))

    def test_missing_or_bad_factor_fails(self):
        for kref in (None, "0", "-1", "abc"):
            folder = run_folder(sweep_text())
            code, out = post_in(folder, SIGNOFF_KREF=kref)
            self.assertEqual(code, 1, kref)
            self.assertNotIn("sweep_ugdn_mv", out)

    def test_code_unlike_band_fails_and_leaves_its_reason(self):
        folder = run_folder(sweep_text(code=2))
        code, out = post_in(folder)
        self.assertEqual(code, 1)
        point = json.loads((folder / "point.json").read_text())
        self.assertIsNone(point["ugdn_mv"])
        self.assertIn("band", point["failed"])

    def test_garbled_table_fails(self):
        folder = run_folder(sweep_text().replace("1.320000e+00", "x", 1))
        self.assertEqual(post_in(folder)[0], 1)


def point_folders(rows):
    folder = Path(tempfile.mkdtemp())
    for index, row in enumerate(rows):
        run = folder / str(index)
        run.mkdir()
        (run / "run.sp").write_text("* a run\n")
        (run / "point.json").write_text(json.dumps(row))
    return folder


def point(code, temp, kref, keep, ugdn, why=None):
    entry = {"corner": "ff_hot", "vdd": 1.32, "temp": temp, "code": code, "kref": kref,
             "keep_na": keep, "ugdn_mv": ugdn}
    if why:
        entry["failed"] = why
    return entry


class Table(unittest.TestCase):
    def test_gather_refuses_missing_and_garbled_points(self):
        folder = Path(tempfile.mkdtemp())
        with self.assertRaises(MeasureError):
            keeper_sweep.gather([folder])  # no run at all
        (folder / "a").mkdir()
        (folder / "a" / "run.sp").write_text("* a run\n")
        with self.assertRaises(MeasureError):
            keeper_sweep.gather([folder])  # a run without its point
        for text in ("{not json", json.dumps({"temp": 5}), json.dumps([1, 2]),
                     json.dumps(point(3, 125.0, 1, None, 150.0)),  # a UGDN without its current
                     json.dumps(point(3, 125.0, 1, 600.0, None))):  # no UGDN and no reason
            (folder / "a" / "point.json").write_text(text)
            with self.assertRaises(MeasureError):
                keeper_sweep.gather([folder])

    def test_table_gives_each_codes_weakest_and_never_a_failed_point_as_a_number(self):
        rows = [point(3, 125.0, 1, 600.0, 165.0), point(3, 125.0, 0.5, 300.0, 135.0),
                point(2, 90.0, 1, 230.0, 161.0),
                point(1, 50.0, 0.25, None, None, "the only rising crossing is trivial")]
        points = keeper_sweep.gather([point_folders(rows)])
        text = keeper_sweep.table_text(points)
        self.assertIn("| 3 | 125 C | 0.5 | 300.0 | 135.0 |", text)
        self.assertIn("| 1 | 50 C | 0.25 | - | none (see below) |", text)
        self.assertIn("the only rising crossing is trivial", text)
        # 150 mV halfway from 135 to 165 mV: the geometric mean of 300 and 600 nA
        self.assertIn("- code 3 at 125 C: 424.3 nA holds 150 mV; 600.0 nA drawn, UGDN 165.0 mV", text)
        self.assertIn("- code 2 at 90 C: the sweep needs two or more distinct points; 230.0 nA drawn", text)
        self.assertIn("- code 0 at 5 C: the sweep needs two or more distinct points; the drawn code", text)

    def test_plot_data_has_a_block_a_code(self):
        with self.assertRaises(MeasureError):
            keeper_sweep.plot_data([point(1, 50.0, 1, None, None, "no crossing")])
        rows = [point(3, 125.0, 1, 600.0, 165.0), point(0, 5.0, 1, 80.0, 222.0), point(3, 125.0, 0.5, 300.0, 135.0)]
        blocks = keeper_sweep.plot_data(rows).split("\n\n\n")
        self.assertEqual(blocks, ['"code 0, 5 C"\n80 222.00', '"code 3, 125 C"\n300 135.00\n600 165.00\n'])


if __name__ == "__main__":
    unittest.main()
