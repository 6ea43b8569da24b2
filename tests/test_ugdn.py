"""Known answers and refused inputs for meas/ugdn.py and meas/ugdn_post.py.

The synthetic LBLN(Vn) curve used here is 0 below Vn = 0.1 V and
60 (Vn - 0.1)^2 above it: it meets Vn, rising, at exactly Vn = 0.15 V (the
other root of 60 (v - 0.1)^2 = v, 0.0667 V, lies where the curve is 0) and
passes VDD/2 = 0.66 V at Vn = 0.205 V. tests/cases/ugdn_known.txt is that curve
in 10 mV steps as the ugdn bench's table (row 0 holds 0, rows 1-7 hold 1,
PRE_N and RWL0 high, KEN_N1..3 low: code 3, LBL = 1.32 V - Vn), so its UGDN is
150 mV and LBL there 1170 mV.
"""

import json
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from meas import ugdn_post
from meas.ugdn import ugdn
from meas.wave import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.32


def known_table_text():
    """The generator of tests/cases/ugdn_known.txt: the curve of this module's docstring."""
    lines = ["time v(rwl1) v(rwl7) v(lbln_u) v(xcol.lbl_u) v(ken_n1) v(ken_n2) v(ken_n3) v(pre_n) v(rwl0) "
             "v(xcol.xb0.q) v(xcol.xb1.q) v(xcol.xb2.q) v(xcol.xb3.q) v(xcol.xb4.q) v(xcol.xb5.q) v(xcol.xb6.q) v(xcol.xb7.q)"]
    for step in range(27):
        vn = round(step * 0.01, 10)
        lbln = 60 * (vn - 0.1) ** 2 if vn > 0.1 + 1e-12 else 2e-6
        row = [step * 1e-6, vn, vn, lbln, VDD - vn, 0, 0, 0, VDD, VDD, 0] + [VDD] * 7
        lines.append(" ".join(f"{value:.6e}" for value in row))
    return "\n".join(lines) + "\n"


def ramp(step=1e-4, top=0.3):
    return [index * step for index in range(int(round(top / step)) + 1)]


def curve(vn):
    return [60 * (v - 0.1) ** 2 if v > 0.1 else 2e-6 for v in vn]


class Crossing(unittest.TestCase):
    def test_known_rising_crossing(self):
        vn = ramp()
        value, _, lbl = ugdn(vn, curve(vn), VDD, lbl=[VDD - v for v in vn])
        # 150 mV to 0.05 mV: a factor of 2 (75 or 300 mV) or the trivial
        # meeting near 0 would be far outside
        self.assertAlmostEqual(value, 0.150, delta=5e-5)
        self.assertAlmostEqual(lbl, VDD - 0.150, delta=5e-5)

    def test_trivial_meeting_near_zero_is_not_taken(self):
        vn = ramp()
        lbln = curve(vn)
        # LBLN starts below Vn, passes it at 0.5 mV (a trivial rising meeting)
        # and falls back below it at 1 mV, before the real crossing at 150 mV
        lbln[0] = -1e-4
        for index in range(1, 10):
            lbln[index] = 1.5e-3
        value, _, _ = ugdn(vn, lbln, VDD)
        self.assertAlmostEqual(value, 0.150, delta=5e-5)

    def test_only_the_trivial_meeting_fails(self):
        vn = ramp()
        # LBLN above Vn from 0.5 mV on, flipping at 0.2 V: no margin crossing
        lbln = [-1e-4] + [v + 2e-3 + (5 * (v - 0.15) if v > 0.15 else 0) for v in vn[1:]]
        with self.assertRaises(MeasureError):
            ugdn(vn, lbln, VDD)

    def test_curve_that_never_crosses_fails(self):
        vn = ramp()
        with self.assertRaises(MeasureError):
            ugdn(vn, [2e-6] * len(vn), VDD)

    def test_falling_only_crossing_does_not_count(self):
        vn = ramp()
        # LBLN falls from 0.5 V to 0 while Vn rises: it crosses Vn falling only
        lbln = [0.5 * (1 - v / 0.3) for v in vn]
        with self.assertRaises(MeasureError):
            ugdn(vn, lbln, VDD)

    def test_falling_crossing_before_the_real_one_is_skipped(self):
        vn = ramp()
        lbln = curve(vn)
        for index, v in enumerate(vn):
            if v < 0.05:
                lbln[index] = 0.05 - v  # above Vn, falling through it at 25 mV
        value, _, _ = ugdn(vn, lbln, VDD)
        self.assertAlmostEqual(value, 0.150, delta=5e-5)

    def test_microvolt_dip_of_vn_at_the_flip_is_a_ramp(self):
        vn = ramp()
        lbln = curve(vn)
        flip = next(i for i, v in enumerate(lbln) if v >= VDD / 2)
        dipped = list(vn)
        dipped[flip - 1] -= 2e-6  # LBL coupling onto the RWLs as it falls
        value, _, _ = ugdn(dipped, lbln, VDD)
        self.assertAlmostEqual(value, 0.150, delta=5e-5)
        # a steep flip one sample after the crossing, Vn there 4 uV below the crossing's
        after = next(i for i, v in enumerate(lbln) if vn[i] > 0.1 and v >= vn[i])
        steep, sunk = list(lbln), list(vn)
        steep[after + 1] = VDD
        sunk[after] = sunk[after - 1] + 2e-6
        sunk[after + 1] = sunk[after - 1] - 2e-6
        value, _, _ = ugdn(sunk, steep, VDD)
        self.assertAlmostEqual(value, 0.150, delta=5e-5)
        # the dip begins before the crossing: Vn there 3 uV under Vn where LBLN was Vn/3
        steep, sunk = list(lbln), list(vn)
        steep[after - 2] = 0.3 * vn[after - 2]
        steep[after - 1] = 0.6 * vn[after - 1]
        steep[after] = vn[after] + 0.01
        steep[after + 1] = VDD
        sunk[after - 1] = sunk[after - 2] - 3e-6
        sunk[after] = sunk[after - 1] + 1e-6
        value, _, _ = ugdn(sunk, steep, VDD)
        self.assertAlmostEqual(value, 0.1499, delta=2e-4)
        dipped[flip - 1] -= 5e-3  # a 5 mV fall is no ramp
        with self.assertRaises(MeasureError):
            ugdn(dipped, lbln, VDD)

    def test_vn_that_does_not_rise_fails(self):
        vn = ramp()
        lbln = curve(vn)
        flat = [min(v, 0.12) for v in vn]  # Vn stops at 120 mV; LBLN still flips
        with self.assertRaises(MeasureError):
            ugdn(flat, lbln, VDD)

    def test_bad_inputs_fail(self):
        vn = ramp()
        with self.assertRaises(MeasureError):
            ugdn(vn, curve(vn)[:-1], VDD)
        with self.assertRaises(MeasureError):
            ugdn(vn[:2], curve(vn)[:2], VDD)
        with self.assertRaises(MeasureError):
            ugdn(vn, curve(vn), 0.0)
        with self.assertRaises(MeasureError):
            ugdn(vn, curve(vn), VDD, lbl=[1.0])


class PostScript(unittest.TestCase):
    def test_case_file_is_its_generators_output(self):
        self.assertEqual((CASES / "ugdn_known.txt").read_text(), known_table_text())

    def table(self, edit=None):
        lines = (CASES / "ugdn_known.txt").read_text().splitlines()
        if edit:
            lines = edit(lines)
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("\n".join(lines) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_known_case(self):
        value, lbl, code = ugdn_post.measure(CASES / "ugdn_known.txt", VDD, 3)
        self.assertAlmostEqual(value, 150.0, delta=0.01)
        self.assertAlmostEqual(lbl, 1170.0, delta=0.01)
        self.assertEqual(code, 3)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            ugdn_post.measure(CASES / "ugdn_absent.txt", VDD, 3)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            ugdn_post.measure(CASES / "ugdn_garbled.txt", VDD, 3)

    def test_missing_vector_fails(self):
        def drop_lbln(lines):
            return [" ".join(w for i, w in enumerate(line.split()) if i != 3) for line in lines]
        with self.assertRaises(MeasureError):
            ugdn_post.measure(self.table(drop_lbln), VDD, 3)

    @staticmethod
    def row3_low(lines, name="v(xcol.xb3.q)"):
        column = lines[0].split().index(name)
        out = [lines[0]]
        for line in lines[1:]:
            words = line.split()
            words[column] = "0.0"
            out.append(" ".join(words))
        return out

    def test_failed_write_fails(self):
        with self.assertRaises(MeasureError):
            ugdn_post.measure(self.table(self.row3_low), VDD, 3)

    def test_extracted_names_read_alike(self):
        def extracted(lines):
            return [lines[0].replace(".q)", "_q)")] + lines[1:]
        self.assertEqual(ugdn_post.measure(self.table(extracted), VDD, 3),
                         ugdn_post.measure(CASES / "ugdn_known.txt", VDD, 3))

    def test_failed_write_fails_on_extracted_names(self):
        def extracted_row3_low(lines):
            lines = [lines[0].replace(".q)", "_q)")] + lines[1:]
            return self.row3_low(lines, "v(xcol.xb3_q)")
        with self.assertRaises(MeasureError):
            ugdn_post.measure(self.table(extracted_row3_low), VDD, 3)

    def test_code_unlike_band_fails(self):
        with self.assertRaises(MeasureError):
            ugdn_post.measure(CASES / "ugdn_known.txt", VDD, 2)

    def test_main_prints_and_fails(self):
        folder = tempfile.mkdtemp()
        env = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.32", "SIGNOFF_BAND": "3"}
        with mock.patch.dict(os.environ, env):
            self.assertEqual(ugdn_post.main(), 1)  # no ugdn.txt there
            Path(folder, "ugdn.txt").write_text((CASES / "ugdn_known.txt").read_text())
            with mock.patch("builtins.print") as printed:
                self.assertEqual(ugdn_post.main(), 0)
            lines = [call.args[0] for call in printed.call_args_list]
            self.assertIn("ugdn_mv = 150.00", lines)
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}, clear=True):
            self.assertEqual(ugdn_post.main(), 1)  # no $SIGNOFF_VDD


if __name__ == "__main__":
    unittest.main()
