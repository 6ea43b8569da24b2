"""Known answers and refused inputs for the closing-order figures of meas/march_post.py."""

import contextlib
import io
import json
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from meas import march_post
from meas.wave import MeasureError

VDD = 1.2
CASES = Path(__file__).parent / "cases"
# Writes to rows 3 and 4 at the edges of 10 and 30 ns, reads of rows 3 and 4 at 50 and 70 ns:
# closing windows 19.5-29.5, 39.5-49.5, 59.5-69.5 and 79.5-89.5 ns.
PLAN = {"period_ns": 20.0, "edges_ns": [10.0, 30.0, 50.0, 70.0],
        "ops": ["write", "write", "read", "read"], "rows": [3, 4, 3, 4]}


def pwl(*points):
    """A piecewise-linear waveform through (ns, V) points, flat beyond its ends."""
    def shape(t):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t <= t1:
                return v1 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return shape


def table_of(**signals):
    """A table on a 10 ps grid over 0..100 ns; names with a double underscore stand for '.'."""
    times = [k * 10e-12 for k in range(10001)]
    table = {"time": times}
    for name, shape in signals.items():
        table[f"v({name.replace('__', '.')})"] = [shape(t * 1e9) for t in times]
    return table


def wordlines(prefix):
    """The accessed rows' lines: open 0.5 ns after each edge, closing from CLK's fall
    (20, 40, 60, 80 ns) over 0.5 ns, so 10 % of VDD is passed 0.45 ns after the fall."""
    if prefix == "wwl":
        opens = {3: 10.5, 4: 30.5}
    else:
        opens = {3: 50.5, 4: 70.5}
    return {f"xm__{prefix}{row}": pwl((0, 0), (t, 0), (t + 0.1, VDD), (t + 9.5, VDD), (t + 10.0, 0))
            for row, t in opens.items()}


def write_table(wbl_fall, dl_rise, **changes):
    """WBL15 falls over 0.4 ns from wbl_fall in the first write's close (it passes 90 % of VDD
    0.04 ns later); D_L15 rises over 0.1 ns from dl_rise in the second's (10 % 0.01 ns later);
    WBLB15 moves late in the second (40.8 ns)."""
    signals = wordlines("wwl")
    signals["xm__wbl15"] = pwl((0, VDD), (wbl_fall, VDD), (wbl_fall + 0.4, 0))
    signals["xm__wblb15"] = pwl((0, 0), (30.6, 0), (30.7, VDD), (40.8, VDD), (41.2, 0))
    signals["xm__d_l15"] = pwl((0, VDD), (25.0, VDD), (25.1, 0), (dl_rise, 0), (dl_rise + 0.1, VDD))
    signals.update(changes)
    return table_of(**signals)


def read_table_of(pre_fall0, pre_fall1, **changes):
    """PRE_N high from 50.5 and 70.5 ns, falling over 0.2 ns from pre_fall0 and pre_fall1
    (through 90 % of VDD 0.02 ns later)."""
    signals = wordlines("rwl")
    signals["xm__pre_n"] = pwl((0, 0), (50.4, 0), (50.5, VDD), (pre_fall0, VDD), (pre_fall0 + 0.2, 0),
                               (70.4, 0), (70.5, VDD), (pre_fall1, VDD), (pre_fall1 + 0.2, 0))
    signals.update(changes)
    return table_of(**signals)


class WordlineToWriteMove(unittest.TestCase):
    def test_known_delay(self):
        # first write: WWL3 at 10 % at 20.45 ns, WBL15 moves at 20.54 ns: 0.09 ns;
        # second: WWL4 at 40.45 ns, D_L15 moves at 40.61 ns, before WBLB15: 0.16 ns
        self.assertAlmostEqual(march_post.wwl_to_write_move_ns(write_table(20.5, 40.6), PLAN, VDD), 0.09, places=3)

    def test_least_in_either_order(self):
        # 0.29 ns then 0.06 ns: the second write's is the least
        self.assertAlmostEqual(march_post.wwl_to_write_move_ns(write_table(20.7, 40.5), PLAN, VDD), 0.06, places=3)

    def test_move_before_close_is_negative(self):
        # WBL15 moves at 20.24 ns, 0.21 ns before WWL3 is closed
        self.assertAlmostEqual(march_post.wwl_to_write_move_ns(write_table(20.2, 40.6), PLAN, VDD), -0.21, places=3)

    def test_bitline_low_moving_up_counts(self):
        # WBLB15 rising inside the first write's close (20.6 ns, 10 % at 20.61 ns) comes before WBL15 (20.94)
        table = write_table(20.9, 40.7, xm__wblb15=pwl((0, 0), (20.6, 0), (20.7, VDD)))
        self.assertAlmostEqual(march_post.wwl_to_write_move_ns(table, PLAN, VDD), 0.16, places=3)

    def test_rows_come_from_the_plan(self):
        # with the rows swapped, row 4's WWL does not close in the first write's window
        plan = dict(PLAN, rows=[4, 3, 3, 4])
        with self.assertRaises(MeasureError):
            march_post.wwl_to_write_move_ns(write_table(20.5, 40.6), plan, VDD)

    def test_missing_vector_fails(self):
        table = write_table(20.5, 40.6)
        del table["v(xm.d_l15)"]
        with self.assertRaises(MeasureError):
            march_post.wwl_to_write_move_ns(table, PLAN, VDD)

    def test_nothing_moves_fails(self):
        still = pwl((0, VDD))
        table = write_table(20.5, 40.6, xm__wbl15=still, xm__wblb15=still, xm__d_l15=still)
        with self.assertRaises(MeasureError):
            march_post.wwl_to_write_move_ns(table, PLAN, VDD)

    def test_no_write_fails(self):
        with self.assertRaises(MeasureError):
            march_post.wwl_to_write_move_ns(write_table(20.5, 40.6), dict(PLAN, ops=["read"] * 4), VDD)


class ReadWordlineToPrecharge(unittest.TestCase):
    def test_known_delay(self):
        # RWL3 at 10 % at 60.45 ns, PRE_N through 90 % at 60.62 ns: 0.17 ns; the second read 0.37 ns
        self.assertAlmostEqual(march_post.rwl_to_pren_ns(read_table_of(60.6, 80.8), PLAN, VDD), 0.17, places=3)

    def test_least_in_either_order(self):
        self.assertAlmostEqual(march_post.rwl_to_pren_ns(read_table_of(60.8, 80.5), PLAN, VDD), 0.07, places=3)

    def test_precharge_before_close_is_negative(self):
        self.assertAlmostEqual(march_post.rwl_to_pren_ns(read_table_of(60.1, 80.8), PLAN, VDD), -0.33, places=3)

    def test_precharge_already_low_fails(self):
        table = read_table_of(60.6, 80.8, xm__pre_n=pwl((0, 0)))
        with self.assertRaises(MeasureError):
            march_post.rwl_to_pren_ns(table, PLAN, VDD)

    def test_missing_vector_fails(self):
        table = read_table_of(60.6, 80.8)
        del table["v(xm.rwl4)"]
        with self.assertRaises(MeasureError):
            march_post.rwl_to_pren_ns(table, PLAN, VDD)


class OrderFigures(unittest.TestCase):
    def test_both_rows(self):
        table = write_table(20.5, 40.6)
        table.update(read_table_of(60.6, 80.8))
        found = march_post.order_figures(table, PLAN, VDD)
        self.assertAlmostEqual(found["m_wwl_wbl_ns"], 0.09, places=3)
        self.assertAlmostEqual(found["m_rwl_pren_ns"], 0.17, places=3)


def vbp_table(*kicks, **changes):
    """The plan's four cycles (writes of rows 3, 4, reads of rows 3, 4): PRE_N high from 0.5 ns
    after each edge to CLK's fall, the accessed row's line as in wordlines(), and VBP at
    0.6 V with a kick (start_ns, mV) of 1 ns each; the kick decays over 1 ns."""
    signals = wordlines("wwl")
    signals.update(wordlines("rwl"))
    points = [(0, 0)]
    for edge in PLAN["edges_ns"]:
        points += [(edge + 0.4, 0), (edge + 0.5, VDD), (edge + 10.0, VDD), (edge + 10.2, 0)]
    signals["xm__pre_n"] = pwl(*points)
    shape = [(0, 0.6)]
    for start, mv in kicks:
        shape += [(start, 0.6), (start + 0.1, 0.6 + mv * 1e-3), (start + 1.0, 0.6 + mv * 1e-3), (start + 2.0, 0.6)]
    signals["xm__vbp"] = pwl(*shape)
    signals.update(changes)
    return table_of(**signals)


class BiasLineMove(unittest.TestCase):
    def test_known_step(self):
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((15.0, 3.0)), PLAN, VDD), 3.0, places=6)

    def test_fall_counts_as_its_size(self):
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((55.0, -2.5)), PLAN, VDD), 2.5, places=6)

    def test_kick_in_the_last_phase(self):
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((75.0, 4.0)), PLAN, VDD), 4.0, places=6)

    def test_largest_in_either_order(self):
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((15.0, 2.0), (55.0, 4.0)), PLAN, VDD), 4.0, places=6)
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((15.0, 4.0), (55.0, 2.0)), PLAN, VDD), 4.0, places=6)

    def test_move_outside_the_phases_does_not_count(self):
        # at 25 ns PRE_N is low (precharge); only the 1 mV kick in a read counts
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table((25.0, 6.0), (57.0, 1.0)), PLAN, VDD), 1.0, places=6)

    def test_reference_is_the_value_before_the_phase(self):
        # VBP sits 2 mV high from 5 ns (before the first phase) and stays: no move inside any phase
        shifted = pwl((0, 0.6), (5.0, 0.6), (5.1, 0.602))
        self.assertAlmostEqual(march_post.vbp_move_mv(vbp_table(xm__vbp=shifted), PLAN, VDD), 0.0, places=6)

    def test_missing_vbp_fails(self):
        table = vbp_table((15.0, 3.0))
        del table["v(xm.vbp)"]
        with self.assertRaises(MeasureError):
            march_post.vbp_move_mv(table, PLAN, VDD)

    def test_cycle_without_a_phase_fails(self):
        with self.assertRaises(MeasureError):
            march_post.vbp_move_mv(vbp_table((15.0, 3.0), xm__rwl4=pwl((0, 0))), PLAN, VDD)


class Main(unittest.TestCase):
    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as root:
            (Path(root) / "build/stim").mkdir(parents=True)
            (Path(root) / "build/stim/march_plan.json").write_text(json.dumps(PLAN))
            shutil.copy(CASES / "march_garbled.txt", Path(root) / "march.txt")
            errors = io.StringIO()
            here = os.getcwd()
            try:
                os.chdir(root)
                with mock.patch.dict(os.environ, {"SIGNOFF_DIR": root, "SIGNOFF_VDD": "1.2", "SIGNOFF_BAND": "1"}):
                    with contextlib.redirect_stderr(errors):
                        code = march_post.main(["march_post"])
            finally:
                os.chdir(here)
        self.assertEqual(code, 1)
        self.assertIn("not a number", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
