"""Known answers and refused inputs for meas/readout.py and meas/stimulus.py."""

import unittest

from meas import readout, stimulus
from meas.wave import MeasureError

VDD = 1.2


def ramp_table(span_ns=40, **signals):
    """A table on a 10 ps grid over 0..span_ns; each signal is a function of time in ns."""
    times = [k * 10e-12 for k in range(int(span_ns * 100) + 1)]
    table = {"time": times}
    for name, shape in signals.items():
        table[name] = [shape(t * 1e9) for t in times]
    return table


def step(at_ns, rise=True, width=0.1):
    """A 0 -> VDD (or VDD -> 0) linear edge centred at at_ns."""
    def shape(t):
        share = min(1.0, max(0.0, (t - at_ns + width / 2) / width))
        return VDD * (share if rise else 1 - share)
    return shape


def word_outputs(word, settle_ns, previous):
    """DOUT bits that go from the previous word's levels to word's at settle_ns (bit b settles b*10 ps later)."""
    outputs = {}
    for bit in range(16):
        new, old = word >> bit & 1, previous >> bit & 1
        if new == old:
            outputs[f"v(dout{bit})"] = (lambda level: lambda t: level * VDD)(new)
        else:
            outputs[f"v(dout{bit})"] = step(settle_ns + bit * 0.01, rise=bool(new))
    return outputs


READ = {"cycle": 1, "edge_ns": 10.0, "end_ns": 30.0, "row": 3, "word": 0x5555}


class ScoreReads(unittest.TestCase):
    def test_all_right(self):
        table = ramp_table(**word_outputs(0x5555, 12.0, 0xAAAA))
        self.assertEqual(readout.score_reads(table, [READ], VDD), (16, []))

    def test_inverted_word_scores_zero(self):
        # DOUT = not Q (DR-3) must fail every bit, not pass
        table = ramp_table(**word_outputs(0xAAAA, 12.0, 0x5555))
        ok, misses = readout.score_reads(table, [READ], VDD)
        self.assertEqual(ok, 0)
        self.assertEqual(len(misses), 16)

    def test_mid_level_is_a_miss(self):
        outputs = word_outputs(0x5555, 12.0, 0xAAAA)
        outputs["v(dout0)"] = lambda t: 0.5 * VDD
        ok, misses = readout.score_reads(ramp_table(**outputs), [READ], VDD)
        self.assertEqual((ok, misses[0][1]), (15, 0))

    def test_missing_output_fails(self):
        outputs = word_outputs(0x5555, 12.0, 0xAAAA)
        del outputs["v(dout7)"]
        with self.assertRaises(MeasureError):
            readout.score_reads(ramp_table(**outputs), [READ], VDD)

    def test_no_reads_fails(self):
        with self.assertRaises(MeasureError):
            readout.score_reads(ramp_table(), [], VDD)


class AccessTime(unittest.TestCase):
    def test_known_access(self):
        # clock rises at 10 ns; bits settle from 12.5 ns, the last (bit 15) at 12.65 ns
        table = ramp_table(**{"v(clk)": step(10.0)}, **word_outputs(0x5555, 12.5, 0xAAAA))
        access, moved = readout.access_time(table, READ, VDD)
        self.assertAlmostEqual(access, 2.65, places=2)
        self.assertEqual(moved, 16)

    def test_pulse_to_zero_counts_last_crossing(self):
        # a bit reading 1 that pulses to 0 and comes back at 13 ns: its last rise counts
        outputs = word_outputs(0x5555, 12.0, 0xAAAA)
        outputs["v(dout0)"] = lambda t: VDD * (0 if 11.0 < t < 13.0 else 1)
        table = ramp_table(**{"v(clk)": step(10.0)}, **outputs)
        access, _ = readout.access_time(table, READ, VDD)
        self.assertAlmostEqual(access, 3.0, places=1)

    def test_wrong_final_value_fails(self):
        table = ramp_table(**{"v(clk)": step(10.0)}, **word_outputs(0xAAAA, 12.0, 0x5555))
        with self.assertRaises(MeasureError):
            readout.access_time(table, READ, VDD)

    def test_missing_clock_edge_fails(self):
        table = ramp_table(**{"v(clk)": lambda t: 0.0}, **word_outputs(0x5555, 12.0, 0xAAAA))
        with self.assertRaises(MeasureError):
            readout.access_time(table, READ, VDD)


class OutputHold(unittest.TestCase):
    READS = [{"cycle": 0, "edge_ns": 10.0, "end_ns": 30.0, "word": 0},
             {"cycle": 1, "edge_ns": 30.0, "end_ns": 50.0, "word": 0}]

    def table(self, first_ns, second_ns):
        # DOUT3 pulses down after the first edge, DOUT9 rises after the second
        return ramp_table(60, **{"v(clk)": MarchFigures.pulses((10, 20), (30, 40)),
                                 **{f"v(dout{bit})": (lambda level: lambda t: level)(VDD if bit == 3 else 0.0) for bit in range(16)},
                                 "v(dout3)": lambda t: 0.0 if 10 + first_ns < t < 14 else VDD,
                                 "v(dout9)": step(30 + second_ns)})

    def test_least_in_both_orders(self):
        self.assertAlmostEqual(readout.output_hold_ns(self.table(0.7, 1.5), self.READS, VDD), 0.7, delta=0.02)
        self.assertAlmostEqual(readout.output_hold_ns(self.table(1.5, 0.7), self.READS, VDD), 0.7, delta=0.02)

    def test_no_output_moves_fails(self):
        table = self.table(0.7, 1.5)
        table["v(dout3)"] = [VDD] * len(table["time"])
        table["v(dout9)"] = [0.0] * len(table["time"])
        with self.assertRaises(MeasureError):
            readout.output_hold_ns(table, self.READS, VDD)

    def test_missing_output_fails(self):
        table = self.table(0.7, 1.5)
        del table["v(dout9)"]
        with self.assertRaises(MeasureError):
            readout.output_hold_ns(table, self.READS, VDD)


class CodeInForce(unittest.TestCase):
    def test_codes(self):
        for code in range(4):
            levels = [0 if leg < code else VDD for leg in range(3)]
            table = ramp_table(**{f"v(ken_n{leg + 1})": (lambda v: lambda t: v)(levels[leg]) for leg in range(3)})
            self.assertEqual(readout.code_in_force(table, 5.0, VDD), code)

    def test_not_thermometer_fails(self):
        table = ramp_table(**{"v(ken_n1)": lambda t: VDD, "v(ken_n2)": lambda t: 0.0, "v(ken_n3)": lambda t: VDD})
        with self.assertRaises(MeasureError):
            readout.code_in_force(table, 5.0, VDD)

    def test_mid_level_fails(self):
        table = ramp_table(**{"v(ken_n1)": lambda t: 0.6, "v(ken_n2)": lambda t: VDD, "v(ken_n3)": lambda t: VDD})
        with self.assertRaises(MeasureError):
            readout.code_in_force(table, 5.0, VDD)


class Energy(unittest.TestCase):
    def test_known_charge(self):
        # -1 mA for 1 ns inside each 10 ns window: 1 pC at 1.2 V is 1.2 pJ per window
        table = ramp_table(**{"i(vdd)": lambda t: -1e-3 if (t % 10.0) < 1.0 else 0.0})
        energy = readout.charge_energy_pj(table, "i(vdd)", [(0.0, 10.0), (10.0, 20.0), (20.0, 30.0)], VDD)
        self.assertAlmostEqual(energy, 1.2, delta=0.03)

    def test_window_outside_fails(self):
        table = ramp_table(**{"i(vdd)": lambda t: 0.0})
        with self.assertRaises(MeasureError):
            readout.charge_energy_pj(table, "i(vdd)", [(30.0, 50.0)], VDD)

    def test_no_window_fails(self):
        with self.assertRaises(MeasureError):
            readout.charge_energy_pj(ramp_table(**{"i(vdd)": lambda t: 0.0}), "i(vdd)", [], VDD)


class Delays(unittest.TestCase):
    def test_least_and_largest_in_both_orders(self):
        # a falls at 5 and 25 ns; b falls 0.3 ns after the first and 0.8 ns after the second
        a = lambda t: VDD * (0 if 5.0 < t % 20 < 15.0 else 1)
        for shifts in ((0.3, 0.8), (0.8, 0.3)):
            b = (lambda s: lambda t: VDD * (0 if (5.0 + (s[0] if t < 20 else s[1])) < t % 20 < 15.0 else 1))(shifts)
            table = ramp_table(a=a, b=b)
            windows = [(1.0, 12.0), (21.0, 32.0)]
            self.assertAlmostEqual(readout.least_delay_ns(table, "a", "fall", "b", "fall", VDD, windows), 0.3, delta=0.015)
            self.assertAlmostEqual(readout.largest_delay_ns(table, "a", "fall", "b", "fall", VDD, windows), 0.8, delta=0.015)

    def test_early_second_edge_is_negative(self):
        a = step(6.0, rise=False)
        b = step(5.5, rise=False)
        table = ramp_table(a=a, b=b)
        self.assertAlmostEqual(readout.least_delay_ns(table, "a", "fall", "b", "fall", VDD, [(1.0, 12.0)]), -0.5, places=2)

    def test_swapped_edge_fails(self):
        table = ramp_table(a=step(6.0, rise=False), b=step(6.5, rise=False))
        with self.assertRaises(MeasureError):
            readout.least_delay_ns(table, "a", "rise", "b", "fall", VDD, [(1.0, 12.0)])


class Stimulus(unittest.TestCase):
    def test_checkerboard(self):
        self.assertEqual(stimulus.checkerboard(0), 0xAAAA)
        self.assertEqual(stimulus.checkerboard(1), 0x5555)
        self.assertEqual(stimulus.checkerboard(2), 0xAAAA)

    def test_march_reads_512_bits_with_adjacent_rows_opposite(self):
        _, plan = stimulus.make("march")
        self.assertEqual(len(plan["reads"]) * 16, 512)
        for first, second in zip(plan["reads"], plan["reads"][1:]):
            if second["row"] == first["row"] + 1:
                self.assertEqual(first["word"] ^ second["word"], 0xFFFF)
        self.assertEqual(plan["reads"][16]["word"], plan["reads"][0]["word"] ^ 0xFFFF)

    def test_inputs_change_at_hold_time_after_the_edge(self):
        text, plan = stimulus.make("march")
        line = next(l for l in text.splitlines() if l.startswith("vs_addr0 "))
        times = [float(word[:-1]) for word in line[line.index("(") + 1:-1].split()[0::2]]
        centres = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
        edges = plan["edges_ns"]
        for centre in centres:
            offsets = [centre - edge for edge in edges if edge < centre]
            self.assertAlmostEqual(min(offsets), stimulus.HOLD_NS, places=6)

    def test_access_reads_inverse_first(self):
        _, plan = stimulus.make("access")
        first, second = plan["reads"]
        self.assertEqual(first["word"] ^ second["word"], 0xFFFF)
        self.assertEqual(second["row"], 15)
        self.assertEqual(second["cycle"], first["cycle"] + 1)

    def test_access_benches_write_nothing_and_read_what_is_stored(self):
        for name in ("access", "access_codes", "read_energy_ones"):
            text, plan = stimulus.make(name)
            self.assertNotIn("write", plan["ops"], name)
            for read in plan["reads"]:
                self.assertEqual(plan["stored"][str(read["row"])], read["word"], name)
            state = stimulus.array_state({int(row): word for row, word in plan["stored"].items()})
            self.assertIn(state, text, name)

    def test_measured_read_waits_for_the_agreed_code(self):
        # RST_N rises after edge 1; the 14th rising edge after it is cycle 15
        self.assertEqual(stimulus.after_reset(stimulus.AGREE_EDGES), 15)
        for name, last in (("access", 15), ("read_energy_ones", 16)):
            _, plan = stimulus.make(name)
            self.assertEqual(plan["reads"][-1]["cycle"], last, name)
            self.assertEqual(plan["ops"][:2], ["reset", "reset"])
            self.assertEqual(set(plan["ops"][2:plan["reads"][0]["cycle"]]), {"idle"})
            self.assertEqual(plan["stop_ns"], plan["edges_ns"][-1] + stimulus.PERIOD_NS)

    def test_march_writes_from_release_and_reads_after_agreement(self):
        _, plan = stimulus.make("march")
        first_write = plan["ops"].index("write")
        # the reset synchroniser releases at the second edge after RST_N; the first write is at the third
        self.assertEqual(first_write, stimulus.after_reset(3))
        self.assertGreaterEqual(plan["reads"][0]["cycle"], stimulus.after_reset(stimulus.AGREE_EDGES))
        self.assertEqual(plan["ops"].count("idle"), 3)  # two while the reset releases, one to score the last read
        self.assertEqual(len(plan["ops"]), 69)

    def test_access_codes_changes_band_once(self):
        _, plan = stimulus.make("access_codes")
        self.assertEqual([code for _, code in plan["band_plan"]], [3, 0])
        self.assertEqual(len(plan["reads"]), 4)
        switch = plan["band_plan"][1][0]
        # the pins move a quarter period after the edge of cycle switch - 1, after the hot measured read's edge
        self.assertEqual(plan["reads"][1]["cycle"], switch - 1)
        # the cold measured read comes at the 14th rising edge after the move
        self.assertEqual(plan["reads"][3]["cycle"], switch + stimulus.AGREE_EDGES - 1)

    def test_tolerance_marks(self):
        text, _ = stimulus.make("access")
        self.assertIn(".csparam stim_reads1=2.880000e-07", text)  # 2 ns before the inverse read's edge at 290 ns
        text, _ = stimulus.make("access_codes")
        for line in (".csparam stim_reads1=8.800000e-08", ".csparam stim_rest1=1.280000e-07",
                     ".csparam stim_reads2=3.680000e-07"):
            self.assertIn(line, text)

    def test_stop_time_in_the_stimulus(self):
        text, plan = stimulus.make("access")
        self.assertIn(f".param stim_stop={plan['stop_ns']:.4f}n", text)

    def test_start_state_covers_every_cell_once(self):
        text = stimulus.array_state()
        self.assertEqual(text.count("\n.ic ") + 1, text.count("\n"))
        self.assertNotIn(".nodeset", text)
        for column in (0, 15):
            for row in (0, 15):
                self.assertEqual(text.count(f"v(xm.xc{column}.xb{row}_q)=0 "), 1)
        self.assertEqual(text.count("_q)="), 16 * 16)
        self.assertEqual(text.count(".q)="), 16)

    def test_start_state_stores_the_words(self):
        text = stimulus.array_state({15: 0x8001})
        self.assertIn("v(xm.xc0.xb15_q)={vdd} v(xm.xc0.xb15_qb)=0", text)
        self.assertIn("v(xm.xc15.xb15_q)={vdd} v(xm.xc15.xb15_qb)=0", text)
        self.assertIn("v(xm.xc1.xb15_q)=0 v(xm.xc1.xb15_qb)={vdd}", text)
        self.assertIn("v(xm.xc0.xb14_q)=0 v(xm.xc0.xb14_qb)={vdd}", text)
        self.assertEqual(text.count("_q)={vdd}"), 2)

    def test_bad_stored_word_fails(self):
        with self.assertRaises(stimulus.PlanError):
            stimulus.build("x", stimulus.cycles([]), None, {16: 1})

    def test_operation_in_reset_fails(self):
        with self.assertRaises(stimulus.PlanError):
            stimulus.build("x", stimulus.cycles([("read", 0, 0)], [{"op": "reset"}] * 2), None)

    def test_ones_reads_ones_after_ones(self):
        _, plan = stimulus.make("read_energy_ones")
        first, second = plan["reads"]
        self.assertEqual((first["word"], second["word"]), (0xFFFF, 0xFFFF))
        self.assertNotEqual(first["row"], second["row"])
        self.assertEqual(sorted(int(row) for row in plan["stored"]), sorted([first["row"], second["row"]]))
        self.assertEqual(second["edge_ns"], first["end_ns"])

    def test_unknown_bench_fails(self):
        with self.assertRaises(stimulus.PlanError):
            stimulus.make("nothing")

    def test_bad_row_fails(self):
        with self.assertRaises(stimulus.PlanError):
            stimulus.cycles([("write", 16, 0)])


if __name__ == "__main__":
    unittest.main()


class MarchFigures(unittest.TestCase):
    """meas/march_post.figures on a made-up write and read whose every delay is known."""

    PLAN = {"period_ns": 20.0, "edges_ns": [10.0, 30.0, 50.0], "ops": ["write", "read", "idle"], "rows": [0, 1, 0],
            "reads": [{"cycle": 1, "edge_ns": 30.0, "end_ns": 50.0, "row": 1, "word": 0x8001}]}

    @staticmethod
    def pulses(*spans):
        """High between each (rise, fall) pair, 0.1 ns edges."""
        return lambda t: VDD * max(min(1.0, max(0.0, (t - a + 0.05) / 0.1)) * min(1.0, max(0.0, (b - t + 0.05) / 0.1)) for a, b in spans)

    def table(self, band=1, data_gate_fall=10.2):
        word = 0x8001
        signals = {
            "v(clk)": self.pulses((10, 20), (30, 40), (50, 60)),
            "v(a0)": self.pulses((10.5, 30.5)),
            "v(xm.en_far)": self.pulses((10.3, 20.4), (30.3, 40.4)),
            "v(xm.pre_n)": lambda t: VDD if (10 < t < 20.7 or 30 < t < 40.7 or t > 50) else 0.0,
            "v(xm.xctrl.latch_g)": self.pulses((0, 10.1), (20.6, 30.1), (40.6, 50.1)),
            "v(xm.xctrl.latch_gd)": self.pulses((0, data_gate_fall)),
            "v(xm.lat_en)": self.pulses((30.1, 40.1)),
            "v(xm.xc0.gbl)": lambda t: 0.0 if 31 < t < 40.9 else VDD,
            "v(xm.xc15.gbl)": lambda t: 0.0 if 31 < t < 40.9 else VDD,
            "v(xm.ken_n1)": lambda t: 0.0 if band >= 1 else VDD,
            "v(xm.ken_n2)": lambda t: 0.0 if band >= 2 else VDD,
            "v(xm.ken_n3)": lambda t: 0.0 if band >= 3 else VDD,
            "i(vddm)": lambda t: -1e-3 if 30 < t < 31 else 0.0,
        }
        signals |= {f"v(dout{bit})": (lambda high: lambda t: VDD if high and t > 32 else 0.0)(word >> bit & 1) for bit in range(16)}
        return ramp_table(70, **signals)

    def setUp(self):
        from meas import march_post
        self.figures = march_post.figures

    def test_known_figures(self):
        found = self.figures(self.table(), self.PLAN, VDD, 1)
        self.assertEqual(found["bits_ok"], 16)
        self.assertAlmostEqual(found["e_read_pj"], 1.2, delta=0.03)
        self.assertAlmostEqual(found["m_enfar_pren_ns"], 0.3, delta=0.02)
        self.assertAlmostEqual(found["m_enfar_latch_ns"], 0.2, delta=0.02)
        self.assertAlmostEqual(found["m_laten_gbl_ns"], 0.8, delta=0.02)
        self.assertAlmostEqual(found["t_latch_close_ns"], 0.2, delta=0.02)  # the data latches' gate, the later
        self.assertAlmostEqual(found["t_in_early_ns"], 0.5, delta=0.02)
        self.assertEqual(found["code_start"], 1)
        self.assertAlmostEqual(found["t_dout_hold_ns"], 2.0, delta=0.02)

    def test_latch_close_takes_the_later_gate_in_both_orders(self):
        self.assertAlmostEqual(self.figures(self.table(data_gate_fall=10.4), self.PLAN, VDD, 1)["t_latch_close_ns"], 0.4, delta=0.02)
        self.assertAlmostEqual(self.figures(self.table(data_gate_fall=10.05), self.PLAN, VDD, 1)["t_latch_close_ns"], 0.1, delta=0.02)

    def test_wrong_keeper_code_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(self.table(band=1), self.PLAN, VDD, 2)

    def test_missing_data_latch_gate_fails(self):
        table = self.table()
        del table["v(xm.xctrl.latch_gd)"]
        with self.assertRaises(MeasureError):
            self.figures(table, self.PLAN, VDD, 1)


class OnesFigures(unittest.TestCase):
    """meas/march_post.ones_figures on a made-up pair of reads of 16 ones."""

    PLAN = {"period_ns": 20.0, "edges_ns": [10.0, 30.0, 50.0, 70.0],
            "reads": [{"cycle": 1, "edge_ns": 30.0, "end_ns": 50.0, "row": 14, "word": 0xFFFF},
                      {"cycle": 2, "edge_ns": 50.0, "end_ns": 70.0, "row": 15, "word": 0xFFFF}]}

    @staticmethod
    def table(band=1, low_bit=None, supply="i(vddm)"):
        # -1 mA for 1 ns in the first read and -2 mA in the second: 1.2 and 2.4 pJ at 1.2 V;
        # every DOUT pulses low from 31 to 32 ns and from 51 to 52 ns
        signals = {
            supply: lambda t: -1e-3 if 30 < t < 31 else -2e-3 if 50 < t < 51 else 0.0,
            "v(xm.ken_n1)": lambda t: 0.0 if band >= 1 else VDD,
            "v(xm.ken_n2)": lambda t: 0.0 if band >= 2 else VDD,
            "v(xm.ken_n3)": lambda t: 0.0 if band >= 3 else VDD,
        }
        pulsing = lambda t: 0.0 if 31 < t < 32 or 51 < t < 52 else VDD
        signals |= {f"v(dout{bit})": (lambda t: 0.0) if bit == low_bit else pulsing for bit in range(16)}
        return ramp_table(80, **signals)

    def setUp(self):
        from meas import march_post
        self.figures = march_post.ones_figures

    def test_known_figures_take_the_last_read_alone(self):
        found = self.figures(self.table(), self.PLAN, VDD, 1)
        self.assertAlmostEqual(found["e_read_ones_pj"], 2.4, delta=0.05)
        self.assertEqual((found["bits_ok"], found["dout_pulsed"], found["code_at_read"]), (32, 16, 1))

    def test_march_energy_is_the_mean_of_its_reads(self):
        from meas import march_post
        self.assertAlmostEqual(march_post.read_energy_pj(self.table(), self.PLAN["reads"], VDD), 1.8, delta=0.05)

    def test_misread_bit_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(self.table(low_bit=9), self.PLAN, VDD, 1)

    def test_wrong_keeper_code_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(self.table(band=3), self.PLAN, VDD, 1)

    def test_missing_supply_current_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(self.table(supply="i(vddb)"), self.PLAN, VDD, 1)

    def test_checkerboard_plan_fails(self):
        plan = {**self.PLAN, "reads": [{**read, "word": 0x5555} for read in self.PLAN["reads"]]}
        with self.assertRaises(MeasureError):
            self.figures(self.table(), plan, VDD, 1)
