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


def wave(*toggles, width=0.1):
    """Low at first, then a 100 ps edge at each toggle time (ns): up, down, up ..."""
    def shape(t):
        volts = 0.0
        for index, at in enumerate(toggles):
            share = min(1.0, max(0.0, (t - at + width / 2) / width))
            volts += share if index % 2 == 0 else -share
        return VDD * volts
    return shape


def level(volts):
    return lambda t: volts


def column_table(code=3, q_rise=0.40, q_fall=0.35, rwl15=70.35, lbln=70.78, dout=71.30, span=100.0,
                 pre=70.28, lat=70.17, **override):
    """A model_column run: reads at 10 (row 14, 0), 30 (row 15, 1, latch opened at 36.17),
    50 (row 14, latch at 56.17) and 70 ns (row 15, latch open from the edge)."""
    signals = {
        "v(rwl14)": wave(10.35, 20.40, 50.35, 60.40),
        "v(rwl15)": wave(30.35, 40.40, rwl15),
        "v(pre_n)": wave(10.28, 21.0, 30.28, 41.0, 50.28, 61.0, pre),
        "v(lat_en)": wave(10.17, 20.6, 36.17, 40.6, 56.17, 60.6, lat),
        "v(ken_n1)": level(0.0 if code >= 1 else VDD),
        "v(ken_n2)": level(0.0 if code >= 2 else VDD),
        "v(ken_n3)": level(0.0 if code >= 3 else VDD),
        "v(lbln_l)": wave(30.78, 41.5, lbln),
        "v(xcol.xgo_gbln)": wave(30.90, 41.3, lbln + 0.12),
        "v(dout)": wave(36.17 + q_rise, 56.17 + q_fall, dout),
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

    def test_failed_run_lines(self):
        for line in ("Simulation interrupted due to error!", "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
                     "Error: unknown subckt: x1", "run simulation(s) aborted", "fatal error"):
            self.assertTrue(model_bench.RUN_FAILED.search(f"ok\n{line}\n"), line)
        stop = "1 : condition met: stop  when time > 3.28e-07\ndoAnalyses: pause requested\nrun simulation interrupted\n"
        self.assertIsNone(model_bench.RUN_FAILED.search(stop + "simulation interrupted\nNo. of Data Rows : 2355\n"))

    def test_missing_include_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.expand(".include $ROOT/none.spice\n", Path(tempfile.mkdtemp()))

    def test_column_nets_take_extracted_names(self):
        text = ".nodeset v(xcol.xb0.q)={vdd} v(xcol.lbl_u)={vdd} v(xcol.xgo.gbln)=0\nsave v(xcol.xb7.q) v(xm.xdec.rwl_enb)\n"
        self.assertEqual(model_bench.extracted_names(text),
                         ".nodeset v(xcol.xb0_q)={vdd} v(xcol.lbl_u)={vdd} v(xcol.xgo_gbln)=0\n"
                         "save v(xcol.xb7_q) v(xm.xdec.rwl_enb)\n")

    def test_column_naming_is_read_from_the_netlist(self):
        sch = ".subckt column RWL0 VBP VDD VSS\nxb0 WBL WBLB WWL0 RWL0 LBL_U VDD VSS bitcell8t\n.ends column\n"
        ext = "* column, extracted by Magic\n.subckt column RWL0 VBP VDD VSS\nX0 xb0_rn RWL0 lbl_u VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n"
        self.assertFalse(model_bench.column_is_extracted(sch))
        self.assertTrue(model_bench.column_is_extracted(ext))
        folder = Path(tempfile.mkdtemp())
        (folder / "col.spice").write_text(ext)
        (folder / "top.spice").write_text(".include col.spice\n")
        self.assertTrue(model_bench.column_is_extracted(model_bench.netlist_text(folder / "top.spice")))
        with self.assertRaises(MeasureError):
            model_bench.column_is_extracted(".subckt bitcell8t a\n.ends\n")
        with self.assertRaises(MeasureError):
            model_bench.netlist_text(folder / "none.spice")


class Decoder(unittest.TestCase):
    def test_known_terms(self):
        terms = model_bench.decoder_terms((CASES / "model_decoder_meas.txt").read_text())
        self.assertAlmostEqual(terms["t_ctrl_ns"], 0.321576, places=6)
        self.assertAlmostEqual(terms["t_dec_ns"], 0.195902, places=6)
        self.assertAlmostEqual(terms["t_far_rise_ns"], 0.411372, places=6)
        self.assertAlmostEqual(terms["t_far_fall_ns"], 0.814195, places=6)
        self.assertAlmostEqual(terms["t_lat_ns"], 0.709049, places=6)
        self.assertEqual(len(terms), 5)

    def test_terms_are_the_measures_of_their_times(self):
        # the times in the case (printed to 1 ps): CLK 110.160, RWL_EN at the rows
        # 110.479, EN_FAR 110.890, LAT_EN at the columns 111.599 ns; CLK's fall
        # 120.140, EN_FAR's 120.950 ns
        text = (CASES / "model_decoder_meas.txt").read_text()
        times = {name.strip(): float(value) for name, value in
                 (line.split("=")[:2] for line in text.splitlines() if "=" in line and "at=" not in line)}
        terms = model_bench.decoder_terms(text)
        self.assertAlmostEqual(terms["t_far_rise_ns"], (times["ter_r"] - times["tre_r"]) * 1e9, delta=1.5e-3)
        self.assertAlmostEqual(terms["t_far_fall_ns"], (times["tef_r"] - times["tcf_r"]) * 1e9, delta=1.5e-3)
        self.assertAlmostEqual(terms["t_lat_ns"], (times["tlat_r"] - times["ter_r"]) * 1e9, delta=1.5e-3)
        self.assertAlmostEqual(terms["t_ctrl_ns"] + terms["t_far_rise_ns"] + terms["t_lat_ns"],
                               (times["tlat_r"] - times["tc_r"]) * 1e9, delta=1.5e-3)

    def test_failed_measure_fails_its_term_even_with_a_stale_value(self):
        with self.assertRaisesRegex(MeasureError, "tre_r failed"):
            model_bench.decoder_terms((CASES / "model_decoder_failed.txt").read_text())

    def test_failed_param_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text().replace(
            "m_dec_ns            =  1.95902e-01", "m_dec_ns            =   failed")
        with self.assertRaisesRegex(MeasureError, "m_dec_ns"):
            model_bench.decoder_terms(text)

    def test_missing_or_repeated_measure_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text()
        for name in ("m_far_fall_ns", "m_lat_ns", "tlat_r"):
            with self.subTest(name=name), self.assertRaisesRegex(MeasureError, name):
                model_bench.decoder_terms("\n".join(l for l in text.splitlines() if not l.startswith(name)))
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms(text + "tre_r               =   1.10483e-07\n")
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms("")

    def test_negative_delay_fails(self):
        text = (CASES / "model_decoder_meas.txt").read_text().replace(
            "m_ctrl_ns           =  3.21576e-01", "m_ctrl_ns           = -3.21576e-01")
        with self.assertRaises(MeasureError):
            model_bench.decoder_terms(text)


class Column(unittest.TestCase):
    def test_known_terms(self):
        lbl, out, q_rise, q_fall = model_bench.column_terms(column_table(), VDD, 3)
        self.assertAlmostEqual(lbl, 0.43, delta=1e-3)
        self.assertAlmostEqual(out, 0.52, delta=1e-3)
        self.assertAlmostEqual(q_rise, 0.40, delta=1e-3)
        self.assertAlmostEqual(q_fall, 0.35, delta=1e-3)

    def test_rise_and_fall_are_not_swapped(self):
        _, _, q_rise, q_fall = model_bench.column_terms(column_table(q_rise=0.25, q_fall=0.50), VDD, 3)
        self.assertAlmostEqual(q_rise, 0.25, delta=1e-3)
        self.assertAlmostEqual(q_fall, 0.50, delta=1e-3)

    def test_each_code_is_checked(self):
        lbl, _, _, _ = model_bench.column_terms(column_table(code=1, lbln=70.70), VDD, 1)
        self.assertAlmostEqual(lbl, 0.35, delta=1e-3)
        with self.assertRaisesRegex(MeasureError, "code"):
            model_bench.column_terms(column_table(code=2), VDD, 3)

    def test_falling_lbln_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(**{"v(lbln_l)": wave(30.78, 41.5, 65.0, 70.78)}), VDD, 3)

    def test_dout_that_ends_low_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(**{"v(dout)": wave(36.57, 56.52, 71.30, 80.0)}), VDD, 3)

    def test_dout_that_does_not_fall_in_read_c_fails(self):
        with self.assertRaisesRegex(MeasureError, "fall"):
            model_bench.column_terms(column_table(**{"v(dout)": wave(36.57)}), VDD, 3)

    def test_read_of_the_zero_row_that_moves_fails(self):
        with self.assertRaisesRegex(MeasureError, "row 14"):
            model_bench.column_terms(column_table(**{"v(lbln_l)": wave(11.0, 21.5, 30.78, 41.5, 70.78)}), VDD, 3)

    def test_precharge_still_on_at_the_wordline_fails(self):
        with self.assertRaisesRegex(MeasureError, "PRE_N"):
            model_bench.column_terms(column_table(pre=70.50), VDD, 3)

    def test_latch_opened_before_the_gbl_settled_fails(self):
        # read B: GBLN still rising when LAT_EN opens at 36.17 ns
        with self.assertRaisesRegex(MeasureError, "B: GBLN .* not settled"):
            model_bench.column_terms(column_table(**{"v(xcol.xgo_gbln)": wave(36.15, 41.3, 70.9)}), VDD, 3)
        # read C: GBLN not yet back low (the GBL still discharged)
        with self.assertRaisesRegex(MeasureError, "C: GBLN .* not settled"):
            model_bench.column_terms(column_table(**{"v(xcol.xgo_gbln)": wave(30.90, 56.5, 70.9)}), VDD, 3)

    def test_dout_moving_before_the_latch_opens_fails(self):
        with self.assertRaisesRegex(MeasureError, "before LAT_EN"):
            model_bench.column_terms(column_table(**{"v(dout)": wave(31.0, 31.3, 36.57, 56.52, 71.30)}), VDD, 3)

    def test_latch_not_open_before_lbln_in_read_d_fails(self):
        table = column_table(**{"v(lat_en)": wave(10.17, 20.6, 36.17, 40.6, 56.17, 60.6, 70.9)})
        with self.assertRaises(MeasureError):
            model_bench.column_terms(table, VDD, 3)

    def test_short_run_or_missing_vector_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.column_terms(column_table(span=90.0), VDD, 3)
        for name in ("v(dout)", "v(xcol.xgo_gbln)", "v(lat_en)"):
            table = column_table()
            del table[name]
            with self.subTest(name=name), self.assertRaises(MeasureError):
                model_bench.column_terms(table, VDD, 3)

    def test_worst_in_both_orders(self):
        self.assertEqual(model_bench.worst("t_out", [0.51, 0.53, 0.52, 0.50]), 0.53)
        self.assertEqual(model_bench.worst("t_out", [0.50, 0.52, 0.53, 0.51][::-1]), 0.53)
        self.assertEqual(model_bench.worst("t_q", [0.40, 0.35]), 0.40)
        self.assertEqual(model_bench.worst("t_q", [0.35, 0.40]), 0.40)
        with self.assertRaisesRegex(MeasureError, "t_q"):
            model_bench.worst("t_q", [])


class Model(unittest.TestCase):
    OUTPUT = "model_code = 3\nmodel_word = aaaa\nmodel_t_access_ns = 1.4700\nbenches/model_tb.sv:55: $finish called\n"
    # data 0.325 + 0.196 + 0.4326 + 0.5161 = 1.4697 ns; latch 0.325 + 0.409 + 0.45 + 0.2 = 1.384 ns
    TERMS = {"t_ctrl_ns": 0.325, "t_dec_ns": 0.196, "t_lbl3_ns": 0.4326, "t_out_ns": 0.5161,
             "t_far_rise_ns": 0.409, "t_lat_ns": 0.45, "t_q_ns": 0.2}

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

    def test_equation_known_answers_on_both_branches(self):
        self.assertAlmostEqual(model_bench.equation(self.TERMS, 3), 1.4697, places=6)
        latched = dict(self.TERMS, t_lat_ns=0.9)  # latch 0.325 + 0.409 + 0.9 + 0.2 = 1.834 ns
        self.assertAlmostEqual(model_bench.equation(latched, 3), 1.834, places=6)
        self.assertAlmostEqual(model_bench.equation(dict(latched, t_q_ns=0.4), 3), 2.034, places=6)

    def test_equation_check(self):
        model_bench.check_equation(1.4700, self.TERMS, 3)
        with self.assertRaises(MeasureError):
            model_bench.check_equation(1.4700 - 0.4326, self.TERMS, 3)  # a term left out
        with self.assertRaises(MeasureError):
            model_bench.check_equation(1.4700, dict(self.TERMS, t_lbl3_ns=0.8652), 3)
        with self.assertRaises(MeasureError):  # the latch's branch is the later one
            model_bench.check_equation(1.4700, dict(self.TERMS, t_lat_ns=0.9), 3)
        model_bench.check_equation(1.834, dict(self.TERMS, t_lat_ns=0.9), 3)
        with self.assertRaises(MeasureError):  # the data's branch taken where the latch's is later
            model_bench.check_equation(1.4697, dict(self.TERMS, t_lat_ns=0.9), 3)

    def test_error_pct_known_answer_and_sign(self):
        self.assertAlmostEqual(model_bench.error_pct(1.47, 1.519), 3.2258, places=3)
        self.assertAlmostEqual(model_bench.error_pct(1.568, 1.519), 3.2258, places=3)
        self.assertAlmostEqual(model_bench.error_pct(3.038, 1.519), 100.0, places=6)
        with self.assertRaises(MeasureError):
            model_bench.error_pct(1.47, 0.0)

    def test_plusargs_file(self):
        self.assertEqual(model_bench.plusargs({"t_ctrl_ns": 0.324979, "ugdn3_mv": 151.63}),
                         "+t_ctrl_ns=0.324979\n+ugdn3_mv=151.63\n")


class ModelRun(unittest.TestCase):
    """The model itself in Icarus (benches/model_tb.sv), with known terms."""
    ROOT = Path(__file__).resolve().parent.parent
    # latch 0.325 + 0.409 + 0.7 + 0.45 = 1.884 ns; data 0.325 + 0.196 + 0.433 + 0.516 = 1.470 ns
    TERMS = {"t_ctrl_ns": 0.325, "t_dec_ns": 0.196, "t_far_rise_ns": 0.409, "t_far_fall_ns": 0.85,
             "t_lat_ns": 0.7, "t_out_ns": 0.516, "t_q_ns": 0.45,
             "t_lbl0_ns": 0.42, "ugdn0_mv": 205.0, "t_lbl1_ns": 0.424, "ugdn1_mv": 234.0,
             "t_lbl2_ns": 0.428, "ugdn2_mv": 252.0, "t_lbl3_ns": 0.433, "ugdn3_mv": 298.0}

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.vvp = model_bench.compile_model(cls.folder, cls.ROOT)

    def run_model(self, terms, band=3, extra="", refused=False):
        access = model_bench.run_model(self.folder, self.vvp, model_bench.plusargs(terms) + extra, band, refused)
        log = (self.folder / f"model_c{band}.log").read_text()
        first = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("model_t_first_ns")]
        self.assertEqual(len(first), 1)
        return access, first[0]

    def test_latch_later_dout_holds_until_then(self):
        access, first = self.run_model(self.TERMS)
        self.assertAlmostEqual(access, 1.884, delta=0.002)
        self.assertAlmostEqual(float(first), 1.884, delta=0.002)  # no X at t_ctrl
        model_bench.check_equation(access, self.TERMS, 3)

    def test_data_later_x_from_the_latch_to_the_data(self):
        terms = dict(self.TERMS, t_lbl3_ns=1.433)  # data 2.470 ns
        access, first = self.run_model(terms)
        self.assertAlmostEqual(access, 2.470, delta=0.002)
        self.assertAlmostEqual(float(first), 1.884, delta=0.002)
        model_bench.check_equation(access, terms, 3)

    def test_each_latch_term_counts(self):
        for name, more in (("t_far_rise_ns", 0.3), ("t_lat_ns", 0.2), ("t_q_ns", 0.1), ("t_ctrl_ns", 0.05)):
            with self.subTest(name=name):
                access, _ = self.run_model(dict(self.TERMS, **{name: self.TERMS[name] + more}))
                self.assertAlmostEqual(access, 1.884 + more, delta=0.002)

    def test_refused_reads(self):
        self.assertIsNone(self.run_model(dict(self.TERMS, ugdn3_mv=100.0), refused=True)[0])
        terms = {k: v for k, v in self.TERMS.items() if not k.endswith("1_ns") and not k.endswith("1_mv")}
        self.assertIsNone(self.run_model(terms, band=1, extra="+no_code1\n", refused=True)[0])
        with self.assertRaises(MeasureError):
            self.run_model(dict(self.TERMS, ugdn3_mv=100.0))

    def test_missing_term_fails(self):
        for name in ("t_lat_ns", "t_q_ns"):
            terms = {k: v for k, v in self.TERMS.items() if k != name}
            with self.subTest(name=name), self.assertRaises(MeasureError):
                self.run_model(terms)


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
