"""Known answers and refused inputs for meas/capture.py."""

import unittest

from meas.capture import CASES, search, verdict
from meas.wave import MeasureError

VDD = 1.2
# time points in s: the inputs at 11 ns, the edge at 14 ns, the fall at 24 ns
TIMES_NS = [0, 11, 11.5, 13, 14, 14.3, 14.6, 20, 24, 24.4, 24.8, 26, 28]


def pulse(rise_ns, fall_ns, top=VDD):
    """A wave at 0 that ramps to top over the 0.3 ns after rise_ns and back after fall_ns."""
    def level(when):
        if when <= rise_ns or when >= fall_ns + 0.3:
            return 0.0
        if when < rise_ns + 0.3:
            return top * (when - rise_ns) / 0.3
        if when > fall_ns:
            return top * (fall_ns + 0.3 - when) / 0.3
        return top
    return [level(when) for when in TIMES_NS]


def table(wanted="wwl15", top=VDD, glitches=None, d_l=None):
    data = {"time": [when * 1e-9 for when in TIMES_NS], "v(d_l0)": d_l or [0.0] * len(TIMES_NS)}
    for word in ("rwl", "wwl"):
        for row in range(16):
            data[f"v({word}{row})"] = [0.0] * len(TIMES_NS)
    data[f"v({wanted})"] = pulse(14.0, 24.0, top)
    for name, height in (glitches or {}).items():
        data[f"v({name})"] = pulse(14.3, 14.3, height)
    return data


class Verdict(unittest.TestCase):
    def test_clean_write_passes(self):
        self.assertEqual(verdict(table(), "addr_hold", VDD), (True, "captured"))

    def test_runt_wordline_fails(self):
        passed, reason = verdict(table(top=0.6), "addr_hold", VDD)
        self.assertFalse(passed)
        self.assertIn("wwl15", reason)

    def test_other_row_opening_fails(self):
        passed, reason = verdict(table(glitches={"wwl0": 0.2}), "addr_setup", VDD)
        self.assertFalse(passed)
        self.assertIn("wwl0", reason)

    def test_glitch_under_the_closed_level_passes(self):
        self.assertTrue(verdict(table(glitches={"rwl3": 0.1}), "addr_setup", VDD)[0])

    def test_the_higher_of_two_openings_is_named_in_both_orders(self):
        for first, second in ((0.3, 0.5), (0.5, 0.3)):
            passed, reason = verdict(table(glitches={"rwl0": first, "wwl12": second}), "addr_setup", VDD)
            self.assertFalse(passed)
            higher = "rwl0" if first > second else "wwl12"
            self.assertIn(f"the highest, {higher}", reason)

    def test_write_where_a_read_is_intended_fails(self):
        passed, reason = verdict(table(wanted="wwl15"), "we_hold_read", VDD)
        self.assertFalse(passed)
        self.assertIn("rwl15", reason)

    def test_data_in_before_the_wordline_opens(self):
        early = pulse(13.0, 26.0)
        late = pulse(14.3, 26.0)
        self.assertTrue(verdict(table(d_l=early), "din_setup", VDD)[0])
        passed, reason = verdict(table(d_l=late), "din_setup", VDD)
        self.assertFalse(passed)
        self.assertIn("after WWL15 opens", reason)

    def test_data_held_until_the_wordline_has_closed(self):
        held = pulse(11.0, 24.8)
        dropped = pulse(11.0, 14.3)
        self.assertTrue(verdict(table(d_l=held), "din_hold", VDD)[0])
        passed, reason = verdict(table(d_l=dropped), "din_hold", VDD)
        self.assertFalse(passed)
        self.assertIn("before WWL15 has closed", reason)

    def test_missing_line_fails(self):
        data = table()
        del data["v(rwl7)"]
        with self.assertRaises(MeasureError):
            verdict(data, "addr_hold", VDD)

    def test_data_that_never_arrives_fails(self):
        with self.assertRaises(MeasureError):
            verdict(table(d_l=[0.0] * len(TIMES_NS)), "din_setup", VDD)

    def test_every_case_has_a_kind_and_an_operation(self):
        for number, kind, operation in CASES.values():
            self.assertIn(kind, ("setup", "hold"))
            self.assertIn(operation, ("write", "read"))


class Search(unittest.TestCase):
    def probe_from(self, threshold):
        seen = []

        def probe(t_ns):
            seen.append(t_ns)
            return t_ns >= threshold
        return probe, seen

    def test_finds_the_threshold_to_the_resolution(self):
        probe, seen = self.probe_from(0.137)
        least = search(probe, -0.2, 0.6, 0.02)
        self.assertGreaterEqual(least, 0.137)
        self.assertLess(least - 0.137, 0.02)
        self.assertNotIn(0.6, seen)
        self.assertNotIn(-0.2, seen)

    def test_stated_end_that_fails_is_refused(self):
        probe, _ = self.probe_from(0.7)
        with self.assertRaises(MeasureError):
            search(probe, -0.2, 0.6, 0.02)

    def test_low_end_that_passes_is_refused(self):
        probe, _ = self.probe_from(-0.5)
        with self.assertRaises(MeasureError):
            search(probe, -0.2, 0.6, 0.02)

    def test_threshold_near_the_low_end_probes_it(self):
        probe, seen = self.probe_from(-0.19)
        least = search(probe, -0.2, 0.6, 0.02)
        self.assertIn(-0.2, seen)
        self.assertLess(least + 0.19, 0.02)


if __name__ == "__main__":
    unittest.main()
