"""Known answers and refused inputs for meas/model_bench.py.

tests/cases/model_decoder_meas.txt is the measurement section of a decoder run
(ss_hot); model_decoder_failed.txt is the same with tre_r failed, as ngspice
reports it, while m_ctrl_ns still prints a number. The column tables are made
here: straight 100 ps edges at chosen times on a 5 ps grid.
"""

import tempfile
import unittest
from pathlib import Path

from meas import model_bench
from meas.wave import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.08


def edge(at_ns, rise=True, width=0.1):
    def shape(t):
        share = min(1.0, max(0.0, (t - at_ns + width / 2) / width))
        return VDD * (share if rise else 1 - share)
    return shape


def pulse(up_ns, down_ns):
    return lambda t: edge(up_ns)(t) if t < (up_ns + down_ns) / 2 else edge(down_ns, rise=False)(t)


def level(volts):
    return lambda t: volts


def column_table(code=3, rwl15=30.35, lbln=30.78, dout=31.30, pre=30.28, span=60.0, **override):
    """A model_column run: row 14 read 10-20 ns (nothing moves), row 15 read from 30 ns."""
    signals = {
        "v(rwl14)": pulse(10.35, 20.40),
        "v(rwl15)": edge(rwl15),
        "v(pre_n)": lambda t: edge(10.28)(t) if t < 21 else edge(pre)(t) if t > 25 else 0.0,
        "v(lat_en)": lambda t: edge(10.17)(t) if t < 20.6 else edge(30.17)(t) if t > 25 else 0.0,
        "v(ken_n1)": level(0.0 if code >= 1 else VDD),
        "v(ken_n2)": level(0.0 if code >= 2 else VDD),
        "v(ken_n3)": level(0.0 if code >= 3 else VDD),
        "v(lbln_l)": edge(lbln),
        "v(dout)": edge(dout),
    }
    signals.update(override)
    times = [k * 5e-12 for k in range(int(span * 200) + 1)]
    table = {"time": times}
    for name, shape in signals.items():
        table[name] = [shape(t * 1e9) for t in times]
    return table


class Decks(unittest.TestCase):
    HEADER = "* ss_hot\n.lib models mos_ss\n.temp 125\n.param vdd=1.08\n.param band=3\n"

    def test_band_is_set_to_each_code(self):
        text = model_bench.header_with_band(self.HEADER, 0)
        self.assertIn(".param band=0\n", text)
        self.assertNotIn("band=3", text)
        self.assertIn(".param vdd=1.08\n", text)

    def test_header_without_one_band_line_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.header_with_band("* tt\n.param vdd=1.2\n", 1)
        with self.assertRaises(MeasureError):
            model_bench.header_with_band(self.HEADER + ".param band=1\n", 1)

    def test_root_includes_are_inlined_and_root_replaced(self):
        root = Path(tempfile.mkdtemp())
        (root / "sub").mkdir()
        (root / "sub" / "inner.spice").write_text("* inner\n.include $ROOT/sub/leaf.spice\nr1 a b 1k\n")
        (root / "sub" / "leaf.spice").write_text("c1 a 0 1f\n")
        text = model_bench.expand("* deck\n.include $ROOT/sub/inner.spice\n.include /kit/cells.spice\nwrdata $ROOT/x.txt\n", root)
        self.assertEqual(text, f"* deck\n* inner\nc1 a 0 1f\nr1 a b 1k\n.include /kit/cells.spice\nwrdata {root}/x.txt\n")

    def test_one_param_line_is_set(self):
        text = "* deck\n.param tramp=400u vnmax=0.5\n.param ramp_steps=32000\n.tran 10p 1u 0 {tramp/ramp_steps}\n"
        out = model_bench.with_param(text, "ramp_steps", 64000)
        self.assertIn(".param ramp_steps=64000\n", out)
        self.assertIn(".param tramp=400u vnmax=0.5\n", out)
        with self.assertRaises(MeasureError):
            model_bench.with_param(text.replace(".param ramp_steps=32000\n", ""), "ramp_steps", 64000)
        with self.assertRaises(MeasureError):
            model_bench.with_param(text + ".param ramp_steps=1\n", "ramp_steps", 64000)

    def test_missing_include_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.expand(".include $ROOT/none.spice\n", Path(tempfile.mkdtemp()))

    def test_column_nets_take_extracted_names(self):
        text = ".nodeset v(xcol.xb0.q)={vdd} v(xcol.lbl_u)={vdd} v(xcol.xgo.gbln)=0\nsave v(xcol.xb7.q) v(xm.xdec.rwl_enb)\n"
        self.assertEqual(model_bench.extracted_names(text),
                         ".nodeset v(xcol.xb0_q)={vdd} v(xcol.lbl_u)={vdd} v(xcol.xgo_gbln)=0\n"
                         "save v(xcol.xb7_q) v(xm.xdec.rwl_enb)\n")


class Decoder(unittest.TestCase):
    def test_known_terms(self):
        terms = model_bench.decoder_terms((CASES / "model_decoder_meas.txt").read_text())
        self.assertAlmostEqual(terms["t_ctrl_ns"], 0.324979, places=6)
        self.assertAlmostEqual(terms["t_dec_ns"], 0.196051, places=6)
        self.assertAlmostEqual(terms["t_far_rise_ns"], 0.573236, places=6)
        self.assertAlmostEqual(terms["t_far_fall_ns"], 0.683369, places=6)

    def test_failed_measure_fails_its_term_even_with_a_stale_value(self):
        with self.assertRaisesRegex(MeasureError, "tre_r failed"):
            model_bench.decoder_terms((CASES / "model_decoder_failed.txt").read_text())

    def test_failed_param_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text().replace(
            "m_dec_ns            =  1.96051e-01", "m_dec_ns            =   failed")
        with self.assertRaisesRegex(MeasureError, "m_dec_ns"):
            model_bench.decoder_terms(text)

    def test_missing_or_repeated_measure_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text()
        with self.assertRaisesRegex(MeasureError, "m_far_fall_ns"):
            model_bench.decoder_terms("\n".join(l for l in text.splitlines() if not l.startswith("m_far_fall_ns")))
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms(text + "tre_r               =   1.10483e-07\n")
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms("")

    def test_negative_delay_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text().replace(
            "m_ctrl_ns           =  3.24979e-01", "m_ctrl_ns           = -3.24979e-01")
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms(text)


class Column(unittest.TestCase):
    def test_known_terms(self):
        lbl, out = model_bench.column_terms(column_table(), VDD, 3)
        self.assertAlmostEqual(lbl, 0.43, delta=1e-3)
        self.assertAlmostEqual(out, 0.52, delta=1e-3)

    def test_each_code_is_checked(self):
        lbl, _ = model_bench.column_terms(column_table(code=1, lbln=30.70), VDD, 1)
        self.assertAlmostEqual(lbl, 0.35, delta=1e-3)
        with self.assertRaisesRegex(MeasureError, "code"):
            model_bench.column_terms(column_table(code=2), VDD, 3)

    def test_falling_lbln_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(**{"v(lbln_l)": edge(30.78, rise=False)}), VDD, 3)

    def test_dout_that_ends_low_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(**{"v(dout)": pulse(31.30, 40.0)}), VDD, 3)

    def test_read_of_the_zero_row_that_moves_fails(self):
        with self.assertRaisesRegex(MeasureError, "row 14"):
            model_bench.column_terms(column_table(**{"v(lbln_l)": pulse(11.0, 21.5)}), VDD, 3)

    def test_precharge_still_on_at_the_wordline_fails(self):
        with self.assertRaisesRegex(MeasureError, "PRE_N"):
            model_bench.column_terms(column_table(pre=30.50), VDD, 3)

    def test_short_run_or_missing_vector_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(span=45.0), VDD, 3)
        table = column_table()
        del table["v(dout)"]
        with self.assertRaises(MeasureError):
            model_bench.column_terms(table, VDD, 3)

    def test_worst_out_in_both_orders(self):
        self.assertEqual(model_bench.worst_out([0.51, 0.53, 0.52, 0.50]), 0.53)
        self.assertEqual(model_bench.worst_out([0.50, 0.52, 0.53, 0.51][::-1]), 0.53)
        with self.assertRaises(MeasureError):
            model_bench.worst_out([])


class Model(unittest.TestCase):
    OUTPUT = "model_code = 3\nmodel_word = aaaa\nmodel_t_access_ns = 1.4700\nbenches/model_tb.sv:55: $finish called\n"
    TERMS = {"t_ctrl_ns": 0.325, "t_dec_ns": 0.196, "t_lbl3_ns": 0.4326, "t_out_ns": 0.5161}

    def test_known_result(self):
        self.assertAlmostEqual(model_bench.model_result(self.OUTPUT, 3), 1.47, places=6)

    def test_wrong_code_word_or_missing_time_fails(self):
        with self.assertRaisesRegex(MeasureError, "band"):
            model_bench.model_result(self.OUTPUT, 1)
        with self.assertRaisesRegex(MeasureError, "xxxx"):
            model_bench.model_result(self.OUTPUT.replace("aaaa", "xxxx"), 3)
        with self.assertRaisesRegex(MeasureError, "not a number"):
            model_bench.model_result(self.OUTPUT.replace("1.4700", "none"), 3)
        with self.assertRaises(MeasureError):
            model_bench.model_result(self.OUTPUT.replace("model_t_access_ns", "t_access"), 3)
        with self.assertRaises(MeasureError):
            model_bench.model_result(self.OUTPUT + "model_word = aaaa\n", 3)

    def test_refused_read_only_where_allowed(self):
        refused = self.OUTPUT.replace("aaaa", "xxxx").replace("1.4700", "none")
        self.assertIsNone(model_bench.model_result(refused, 3, refused=True))
        with self.assertRaisesRegex(MeasureError, "xxxx"):
            model_bench.model_result(refused, 3)
        with self.assertRaisesRegex(MeasureError, "axxa"):
            model_bench.model_result(refused.replace("xxxx", "axxa"), 3, refused=True)
        self.assertAlmostEqual(model_bench.model_result(self.OUTPUT, 3, refused=True), 1.47, places=6)

    def test_equation_check(self):
        model_bench.check_equation(1.4700, self.TERMS, 3)
        with self.assertRaises(MeasureError):
            model_bench.check_equation(1.4700 - 0.4326, self.TERMS, 3)  # a term left out
        with self.assertRaises(MeasureError):
            model_bench.check_equation(1.4700, dict(self.TERMS, t_lbl3_ns=0.8652), 3)

    def test_error_pct_known_answer_and_sign(self):
        self.assertAlmostEqual(model_bench.error_pct(1.47, 1.519), 3.2258, places=3)
        self.assertAlmostEqual(model_bench.error_pct(1.568, 1.519), 3.2258, places=3)
        self.assertAlmostEqual(model_bench.error_pct(3.038, 1.519), 100.0, places=6)
        with self.assertRaises(MeasureError):
            model_bench.error_pct(1.47, 0.0)

    def test_plusargs_file(self):
        self.assertEqual(model_bench.plusargs({"t_ctrl_ns": 0.324979, "ugdn3_mv": 151.63}),
                         "+t_ctrl_ns=0.324979\n+ugdn3_mv=151.63\n")


class Runs(unittest.TestCase):
    def test_log_with_an_error_fails_and_a_clean_one_passes(self):
        folder = Path(tempfile.mkdtemp())
        log = model_bench.ngspice(folder / "ok", "* ok\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 2n\n.meas tran vmax max v(a)\n.end\n")
        self.assertIn("No. of Data Rows", log)
        with self.assertRaises(MeasureError):
            model_bench.ngspice(folder / "bad", "* bad\nv1 a 0 1\nx1 a 0 nosuchcell\n.tran 1n 2n\n.meas tran vmax max v(a)\n.end\n")

    def test_optional_run_fails_alone_and_a_required_one_fails_the_bench(self):
        folder = Path(tempfile.mkdtemp())
        good = "* ok\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 2n\n.meas tran vmax max v(a)\n.end\n"
        bad = "* bad\nv1 a 0 1\nx1 a 0 nosuchcell\n.tran 1n 2n\n.end\n"
        logs = model_bench.run_all([("a", folder / "a", good, True), ("b", folder / "b", bad, False)])
        self.assertIn("No. of Data Rows", logs["a"])
        self.assertIsInstance(logs["b"], MeasureError)
        with self.assertRaisesRegex(MeasureError, "ugdn_c2"):
            model_bench.code_terms(2, {"column_c2": "", "ugdn_c2": MeasureError("ugdn_c2: stopped")}, folder, 1.2)
        with self.assertRaises(MeasureError):
            model_bench.run_all([("a", folder / "c", good, False), ("b", folder / "d", bad, True)])


if __name__ == "__main__":
    unittest.main()
