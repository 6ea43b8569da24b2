"""Known answers and refused runs for meas/crossings.py, on made-up run folders."""

import tempfile
import unittest
from pathlib import Path

from meas import crossings
from meas.crossings import CrossingError

CONFIG = """include = "limits.toml"
name = "made-up-crossings"
[[corner]]
name = "X1"
process = "ss"
vdd = 1.08
temp = -40
params = {band = 0}
[[corner]]
name = "X5"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {band = 3}
"""
LIMITS = """[[spec]]
name = "hold_snm"
figure = "hold_snm.snm_mv"
min = 120
unit = "mV"
corners = ["tt"]
samples = 50
statistic = "3sigma"
[[spec]]
name = "read_access_hot"
figure = "access.t_access_ns"
max = 4.0
unit = "ns"
"""


def hold_run(folder, crossing, samples, status=0):
    """A hold_snm run at one crossing: signoff's log and one folder a sample with its post.log."""
    (folder / f"hold_snm_{crossing}.log").write_text(
        f"hold_snm {crossing} temp=-40.0 vdd=1.08 mismatch: snm_mv=1..2(sigma 1), snm_q0_mv=1..2(sigma 1), snm_q1_mv=1..2(sigma 1)\n"
        f"Not a sign-off. Schematic of sg13g2_buf_1; runs in x\nsignoff sim exit status {status}\n")
    for number, (snm, q0, q1) in enumerate(samples, 1):
        run = folder / f"hold_snm_{crossing}" / "spec" / "hold_snm" / f"{crossing}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
        (run / "post.log").write_text(f"snm_mv = {snm}\nsnm_q0_mv = {q0}\nsnm_q1_mv = {q1}\n")


def access_run(folder, crossing, access):
    (folder / f"access_{crossing}.log").write_text(
        f"access {crossing} band=0.0: t_access_ns={access}, code_at_read=0\nsignoff sim exit status 0\n")
    run = folder / f"access_{crossing}" / "spec" / "access" / f"{crossing}_band_0.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vddm#branch  -8.9e-05\n")
    (run / "post.log").write_text(f"t_access_ns = {access}\ncode_at_read = 0\n")


class Crossings(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.root = Path(self.temp.name)
        self.folder = self.root / "build" / "crossings"
        self.folder.mkdir(parents=True)
        # an include is read from the project's root, as signoff reads it
        (self.root / "limits.toml").write_text(LIMITS)
        (self.folder / "crossings.toml").write_text(CONFIG)
        self.out = self.root / "crossings.md"

    def tearDown(self):
        self.temp.cleanup()

    def write(self, benches=("hold_snm", "access")):
        return crossings.write_table(self.out, self.folder, list(benches), ["X1", "X5"], root=self.root,
                                     state=("abc1234", ["cells/lbl_periph.sch"]))

    def table_row(self, figure):
        return next(line for line in self.out.read_text().splitlines() if line.startswith(f"| {figure} |"))

    def test_known_figures(self):
        hold_run(self.folder, "X1", [(488.76, 492.64, 488.76), (489.03, 489.03, 493.65)])
        hold_run(self.folder, "X5", [(301.5, 301.5, 320.0), (310.0, 315.0, 310.0)])
        access_run(self.folder, "X1", 1.25)
        access_run(self.folder, "X5", 1.5)
        self.assertEqual(self.write(), [])
        self.assertIn("| 488.8 / 489 | 301.5 / 310 |", self.table_row("hold_snm.snm_mv"))
        self.assertIn("| 1.25 | 1.5 |", self.table_row("access.t_access_ns"))
        self.assertNotIn("MISS", self.out.read_text().split("| Figure |")[1])
        text = self.out.read_text()
        self.assertIn("X5: ss devices, res bcs, cap bcs, hbt bcs, 1.08 V, 125 C, band code 3", text)
        self.assertIn(">= 120 mV: hold_snm", self.table_row("hold_snm.snm_mv"))
        self.assertIn("- hold_snm: 2 runs with mismatch a crossing", text)
        self.assertIn("- access: 1 run without mismatch a crossing", text)
        self.assertIn("on commit abc1234, with these tracked files changed from it: cells/lbl_periph.sch.", text)

    def test_miss_is_the_worst_sample_in_both_orders(self):
        for order in ((130.0, 110.0), (110.0, 130.0)):
            with self.subTest(order=order):
                self.tearDown()
                self.setUp()
                hold_run(self.folder, "X1", [(order[0], 200, 200), (order[1], 200, 200)])
                hold_run(self.folder, "X5", [(125.0, 200, 200), (121.0, 200, 200)])
                self.write(["hold_snm"])
                row = self.table_row("hold_snm.snm_mv")
                cells = row.split(" | ")
                self.assertIn("**MISS** (hold_snm)", cells[2])
                self.assertNotIn("MISS", cells[3])

    def test_max_limit_miss(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [(200, 200, 200)] * 2)
        access_run(self.folder, "X1", 3.9)
        access_run(self.folder, "X5", 4.1)
        self.write()
        cells = self.table_row("access.t_access_ns").split(" | ")
        self.assertNotIn("MISS", cells[2])
        self.assertIn("4.1 **MISS** (read_access_hot)", cells[3])

    def test_failed_run_is_shown_and_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [(200, 200, 200)] * 2)
        access_run(self.folder, "X1", 1.2)
        (self.folder / "access_X5.log").write_text(
            "access X5 band=3.0: ngspice: timestep too small; see build/crossings/access_X5/run.log\n"
            "signoff sim exit status 1\n")
        failures = self.write()
        self.assertEqual([(bench, crossing) for bench, crossing, _ in failures], [("access", "X5")])
        self.assertIn("timestep too small", failures[0][2])
        self.assertIn("FAILED [1]", self.table_row("access.t_access_ns"))
        self.assertIn("1. access at X5: ngspice: timestep too small", self.out.read_text())

    def test_missing_run_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        failures = self.write(["hold_snm"])
        self.assertEqual([(bench, crossing) for bench, crossing, _ in failures], [("hold_snm", "X5")])
        self.assertIn("missing", failures[0][2])

    def test_garbled_figure_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [("2O0", 200, 200), (200, 200, 200)])
        failures = self.write(["hold_snm"])
        self.assertEqual(len(failures), 1)
        self.assertIn("not a number", failures[0][2])

    def test_missing_figure_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [(200, 200, 200)] * 2)
        post = next((self.folder / "hold_snm_X5").rglob("post.log"))
        post.write_text("snm_mv = 200\nsnm_q0_mv = 200\n")
        failures = self.write(["hold_snm"])
        self.assertIn("printed no snm_q1_mv", failures[0][2])

    def test_run_cut_short_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [(200, 200, 200)] * 2)
        log = self.folder / "hold_snm_X5.log"
        log.write_text(log.read_text().replace("signoff sim exit status 0\n", ""))
        failures = self.write(["hold_snm"])
        self.assertIn("no exit status", failures[0][2])

    def test_unknown_crossing_fails(self):
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        with self.assertRaises(CrossingError):
            crossings.write_table(self.out, self.folder, ["hold_snm"], ["X1", "X9"], root=self.root, state=("abc1234", []))

    def test_no_commit_fails(self):
        # the made-up root is no git checkout, so the table cannot name its commit
        hold_run(self.folder, "X1", [(200, 200, 200)] * 2)
        hold_run(self.folder, "X5", [(200, 200, 200)] * 2)
        with self.assertRaises(CrossingError):
            crossings.write_table(self.out, self.folder, ["hold_snm"], ["X1", "X5"], root=self.root)


if __name__ == "__main__":
    unittest.main()
