"""Known answers and refused inputs for meas/snm.py and meas/snm_post.py.

The inverter pairs are piecewise linear: an output of VDD/2 - k (x - t), held
between 0 and VDD, for switching point t and gain k. For a symmetric pair
(t = VDD/2) the largest square in each lobe has the side (VDD/2)(1 - 1/k); for
near-ideal steps (k = 2400) with the QB-to-Q inverter switching at t1 and the
Q-to-QB inverter at t2, the stored-0 lobe is the rectangle [0, t2] x [t1, VDD]
and the stored-1 lobe [t2, VDD] x [0, t1], so their squares are min(t2, VDD - t1)
and min(VDD - t2, t1) (less about VDD/(2k)).
"""

import unittest
from pathlib import Path

from meas.snm import hold_snm, lobes
from meas.snm_post import figures
from meas.wave import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def inverter(t, k):
    return lambda x: min(VDD, max(0.0, VDD / 2 - k * (x - t)))


def butterfly(t1, k1, t2, k2, step_mv=0.5):
    """Sweep v and the two outputs: q = inverter 1 (input QB = v), qb = inverter 2 (input Q = v)."""
    count = int(round(VDD * 1e3 / step_mv))
    v = [i * step_mv * 1e-3 for i in range(count + 1)]
    first, second = inverter(t1, k1), inverter(t2, k2)
    return v, [first(x) for x in v], [second(x) for x in v]


class KnownAnswers(unittest.TestCase):
    def test_symmetric_gain_4(self):
        snm, q0, q1 = hold_snm(*butterfly(0.6, 4, 0.6, 4))
        self.assertAlmostEqual(snm, 0.45, places=6)
        self.assertAlmostEqual(q0, 0.45, places=6)
        self.assertAlmostEqual(q1, 0.45, places=6)

    def test_symmetric_gain_2(self):
        # (VDD/2)(1 - 1/2) = 0.3 V: a factor of 2 off the ideal VDD/2 is told apart
        snm, _, _ = hold_snm(*butterfly(0.6, 2, 0.6, 2))
        self.assertAlmostEqual(snm, 0.3, places=6)

    def test_near_ideal_steps(self):
        snm, _, _ = hold_snm(*butterfly(0.6, 2400, 0.6, 2400))
        self.assertAlmostEqual(snm, 0.6, delta=2e-3)

    def test_stored_one_lobe_smaller(self):
        # t1 = 0.4, t2 = 0.5: stored-0 lobe min(0.5, 0.8) = 0.5, stored-1 lobe min(0.7, 0.4) = 0.4
        snm, q0, q1 = hold_snm(*butterfly(0.4, 2400, 0.5, 2400))
        self.assertAlmostEqual(q0, 0.5, delta=2e-3)
        self.assertAlmostEqual(q1, 0.4, delta=2e-3)
        self.assertAlmostEqual(snm, 0.4, delta=2e-3)

    def test_stored_zero_lobe_smaller(self):
        # t1 = 0.8, t2 = 0.7: stored-0 lobe min(0.7, 0.4) = 0.4, stored-1 lobe min(0.5, 0.8) = 0.5
        snm, q0, q1 = hold_snm(*butterfly(0.8, 2400, 0.7, 2400))
        self.assertAlmostEqual(q0, 0.4, delta=2e-3)
        self.assertAlmostEqual(q1, 0.5, delta=2e-3)
        self.assertAlmostEqual(snm, 0.4, delta=2e-3)

    def test_swapped_outputs_swap_lobes(self):
        # q and qb given the other way round: the other inverter pair, lobes exchanged
        v, q, qb = butterfly(0.4, 2400, 0.5, 2400)
        q0, q1 = lobes(v, qb, q)
        self.assertAlmostEqual(q0, 0.4, delta=2e-3)
        self.assertAlmostEqual(q1, 0.5, delta=2e-3)

    def test_gain_4_against_a_step(self):
        # inverter 1 of gain 4 and inverter 2 a near-ideal step, both switching at VDD/2:
        # the stored-0 square has its right side on the step (x = 0.6), its lower-left
        # corner on the gain-4 curve y = 0.6 + (0.6 - x)/4 and its top at VDD, so
        # 0.6 + s/4 + s = 1.2 and s = 0.48 V; the stored-1 lobe is its mirror image.
        snm, q0, q1 = hold_snm(*butterfly(0.6, 4, 0.6, 2400))
        self.assertAlmostEqual(q0, 0.48, delta=2e-3)
        self.assertAlmostEqual(q1, 0.48, delta=2e-3)
        self.assertAlmostEqual(snm, 0.48, delta=2e-3)


class RefusedInputs(unittest.TestCase):
    def test_low_gain_pair_is_not_bistable(self):
        with self.assertRaises(MeasureError):
            hold_snm(*butterfly(0.6, 0.5, 0.6, 0.5))

    def test_unity_gain_pair_has_no_lobe(self):
        with self.assertRaises(MeasureError):
            hold_snm(*butterfly(0.6, 1.0, 0.6, 1.0))

    def test_rising_output_fails(self):
        v, q, qb = butterfly(0.6, 4, 0.6, 4)
        qb = [1.2 * x for x in v]
        with self.assertRaises(MeasureError):
            hold_snm(v, q, qb)

    def test_short_sweep_fails(self):
        with self.assertRaises(MeasureError):
            hold_snm([0.0, 1.2], [1.2, 0.0], [1.2, 0.0])

    def test_unequal_lengths_fail(self):
        v, q, qb = butterfly(0.6, 4, 0.6, 4)
        with self.assertRaises(MeasureError):
            hold_snm(v, q[:-1], qb)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(CASES / "snm_does_not_exist.txt")

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(CASES / "snm_garbled.txt")

    def test_table_without_qb_fails(self):
        with self.assertRaises(MeasureError):
            figures(CASES / "snm_no_qb.txt")


def gain4_table_text():
    """The generator of tests/cases/snm_gain4.txt: the symmetric gain-4 pair in 5 mV steps, as the deck's table."""
    v, q, qb = butterfly(0.6, 4, 0.6, 4, step_mv=5)
    rows = [" ".join(f"{value:.6e}" for value in (x, x, a, b)) for x, a, b in zip(v, q, qb)]
    return "\n".join(["v-sweep v(vin) v(q) v(qb)", *rows]) + "\n"


class PostFigures(unittest.TestCase):
    def test_case_file_is_its_generators_output(self):
        self.assertEqual((CASES / "snm_gain4.txt").read_text(), gain4_table_text())

    def test_table_gives_millivolts(self):
        # tests/cases/snm_gain4.txt: the symmetric gain-4 pair as a wrdata table, 5 mV steps
        found = figures(CASES / "snm_gain4.txt")
        self.assertAlmostEqual(found["snm_mv"], 450.0, places=3)
        self.assertAlmostEqual(found["snm_q0_mv"], 450.0, places=3)
        self.assertAlmostEqual(found["snm_q1_mv"], 450.0, places=3)


if __name__ == "__main__":
    unittest.main()
