"""Known answers and refused inputs for meas/power_up.py."""

import contextlib
import io
import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from meas import power_up
from meas.wave import MeasureError

VDD = 1.2
CASES = Path(__file__).parent / "cases"
T90 = 1.0e-6  # the ramp below passes 90 % of VDD here
TAU = 100e-9


def ramp(t):
    """VDD from 0 at 0.1 us to VDD at 1.1 us."""
    return VDD * min(max((t - 0.1e-6) / 1.0e-6, 0.0), 1.0)


def exponential(final, tau=TAU, start=T90, overshoot=0.0):
    """0 before start; after it final * (1 - exp(-t'/tau)), or with overshoot > 0,
    final * (1 + overshoot * exp(-t'/tau)) (approached from above)."""
    def shape(t):
        if t < start:
            return 0.0
        decay = math.exp(-(t - start) / tau)
        return final * (1 + overshoot * decay) if overshoot else final * (1 - decay)
    return shape


def table_of(supply=ramp, a=exponential(180e-9), d=exponential(1.3e-6)):
    """A table on a 1 ns grid over 0..5 us."""
    times = [k * 1e-9 for k in range(5001)]
    return {"time": times, "v(vddi)": [supply(t) for t in times],
            "i(vla)": [a(t) for t in times], "i(vld)": [d(t) for t in times]}


class Settle(unittest.TestCase):
    def test_known_exponential(self):
        # |1 - final| within 5 % after tau ln 20 = 299.57 ns
        found = power_up.figures(table_of(), VDD)
        self.assertAlmostEqual(found["t_settle_a_ns"], 1e9 * TAU * math.log(20), delta=0.5)
        self.assertAlmostEqual(found["i_final_a_na"], 180.0, delta=0.01)
        self.assertAlmostEqual(found["i_final_d_na"], 1300.0, delta=0.1)

    def test_approach_from_above(self):
        # 0.5 exp(-t'/tau) = 0.05 after tau ln 10 = 230.26 ns
        found = power_up.figures(table_of(a=exponential(180e-9, overshoot=0.5)), VDD)
        self.assertAlmostEqual(found["t_settle_a_ns"], 1e9 * TAU * math.log(10), delta=0.5)

    def test_later_leg_in_either_order(self):
        slow, fast = exponential(180e-9, tau=2 * TAU), exponential(1.3e-6)
        for a, d in ((slow, fast), (fast, slow)):
            found = power_up.figures(table_of(a=a, d=d), VDD)
            self.assertAlmostEqual(found["t_bias_settle_ns"], 2e9 * TAU * math.log(20), delta=1.0)

    def test_settling_is_counted_from_vdd_at_90_percent(self):
        later = exponential(180e-9, start=T90 + 500e-9)
        found = power_up.figures(table_of(a=later), VDD)
        self.assertAlmostEqual(found["t_settle_a_ns"], 500 + 1e9 * TAU * math.log(20), delta=0.5)

    def test_falling_supply_fails(self):
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(supply=lambda t: VDD - ramp(t)), VDD)

    def test_supply_that_never_reaches_90_percent_fails(self):
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(supply=lambda t: 0.85 * ramp(t)), VDD)

    def test_current_that_never_settles_fails(self):
        growing = lambda t: 0.0 if t < T90 else 180e-9 * (t - T90) / 1e-6
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(a=growing), VDD)
        ringing = lambda t: 0.0 if t < T90 else 180e-9 * (1 + 0.2 * math.sin(2 * math.pi * (t - T90) / 200e-9))
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(d=ringing), VDD)

    def test_current_that_does_not_move_fails(self):
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(a=lambda t: 180e-9), VDD)

    def test_zero_current_fails(self):
        with self.assertRaises(MeasureError):
            power_up.figures(table_of(d=lambda t: 0.0), VDD)

    def test_missing_vector_fails(self):
        table = table_of()
        del table["i(vld)"]
        with self.assertRaises(MeasureError):
            power_up.figures(table, VDD)


class Main(unittest.TestCase):
    def run_main(self, case):
        with tempfile.TemporaryDirectory() as root:
            if case:
                shutil.copy(CASES / case, Path(root) / "power_up.txt")
            errors = io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": root, "SIGNOFF_VDD": "1.2"}):
                with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                    code = power_up.main()
        return code, errors.getvalue()

    def test_garbled_file_fails(self):
        code, errors = self.run_main("power_up_garbled.txt")
        self.assertEqual(code, 1)
        self.assertIn("not a number", errors)

    def test_missing_file_fails(self):
        code, errors = self.run_main(None)
        self.assertEqual(code, 1)
        self.assertIn("no such waveform file", errors)


if __name__ == "__main__":
    unittest.main()
