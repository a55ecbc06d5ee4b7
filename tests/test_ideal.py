# Ideal loop tests
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import ideal  # noqa: E402

FS = 1.024e6
BAND = 4000.0


class KnownAnswer(unittest.TestCase):

    def test_first_decisions_by_hand(self):
        # u = 0.1 V from rest: (x1, x2) after each decision is (0.125, 0.1), (0.05, 0.0625),
        # (-0.025, -0.0125), (0.1, 0.075), (0.025, 0.025), (-0.05, -0.0625), (0.075, 0.0125)
        bits = ideal.ideal_bits(np.full(8, 0.1))
        self.assertEqual(list(bits), [0, 1, 1, 0, 1, 1, 0, 1])

    def test_negative_input_by_hand(self):
        # u = -0.3 V from rest: (x1, x2) after each decision is (0.025, 0.1), (-0.15, 0.0125),
        # (-0.325, -0.1625), (-0.3, -0.225), (-0.275, -0.275), (-0.25, -0.3125)
        bits = ideal.ideal_bits(np.full(7, -0.3))
        self.assertEqual(list(bits), [0, 1, 1, 0, 0, 0, 0])

    def test_dc_mean(self):
        # the mean of v follows a DC input to within a few decisions' worth
        for level in (-0.2, 0.05, 0.3):
            bits = ideal.ideal_bits(np.full(4096, level))
            self.assertAlmostEqual(0.4 * (2 * bits.mean() - 1), level, delta=3 * 0.8 / 4096)

    def test_threshold_and_offset(self):
        # an input offset moves the mean by itself, a comparator threshold does not move it
        bits = ideal.ideal_bits(np.zeros(8192), offset=0.04)
        self.assertAlmostEqual(0.4 * (2 * bits.mean() - 1), 0.04, delta=3 * 0.8 / 8192)
        bits = ideal.ideal_bits(np.full(8192, 0.04), threshold=0.05)
        self.assertAlmostEqual(0.4 * (2 * bits.mean() - 1), 0.04, delta=3 * 0.8 / 8192)

    def test_runs_match_single_loops(self):
        u = 0.28 * np.sin(2 * np.pi * 1000 * np.arange(2048) / FS)
        draw = ideal.draws(runs=5)
        rows = ideal.ideal_bits(u, draw.offset, draw.threshold, draw.x1, draw.x2)
        self.assertEqual(rows.shape, (5, 2048))
        for index in range(5):
            single = ideal.ideal_bits(u, draw.offset[index], draw.threshold[index], draw.x1[index], draw.x2[index])
            self.assertTrue(np.array_equal(rows[index], single))

    def test_draws_fixed(self):
        first, second = ideal.draws(), ideal.draws()
        for a, b in zip(first, second):
            self.assertTrue(np.array_equal(a, b))
        self.assertEqual(first.offset.size, ideal.RUNS)
        self.assertTrue((first.phase >= 0).all() and (first.phase < 2 * np.pi).all())

    def test_ideal_sndr(self):
        # -3 dBFS on 2^16 decisions: the loop's own 81 to 83 dB, far from a halved a1 or a lost tone
        u = ideal.tone(0.4 * 10 ** (-3 / 20), 1000.0, FS, 2 ** 16)
        result = ideal.scatter(u, FS, BAND, 1000.0, "blackman-harris", ideal.draws(runs=3))
        self.assertEqual(result.shape, (3, 2))
        self.assertTrue((result[:, 0] > 79).all() and (result[:, 0] < 86).all(), result[:, 0])
        self.assertTrue((result[:, 1] < -75).all(), result[:, 1])

    def test_spread_in_both_orders(self):
        for values in ([80.0, 82.0, 81.0], [82.0, 81.0, 80.0]):
            spread = ideal.spread(values)
            self.assertEqual(spread["low"], 80.0)
            self.assertEqual(spread["high"], 82.0)
            self.assertAlmostEqual(spread["mean"], 81.0)
            self.assertAlmostEqual(spread["p10"], 80.2)


class BadInput(unittest.TestCase):

    def test_missing_input(self):
        with self.assertRaisesRegex(ValueError, "needs an input"):
            ideal.ideal_bits(None)
        with self.assertRaisesRegex(ValueError, "rows of samples"):
            ideal.ideal_bits([])

    def test_garbled_input(self):
        with self.assertRaisesRegex(ValueError, "must be numbers"):
            ideal.ideal_bits(["0.1", "x"])
        with self.assertRaisesRegex(ValueError, "not finite"):
            ideal.ideal_bits([0.1, np.nan, 0.1])
        with self.assertRaisesRegex(ValueError, "rows of samples"):
            ideal.ideal_bits(np.zeros((2, 2, 2)))

    def test_runs_disagree(self):
        with self.assertRaisesRegex(ValueError, "3 rows for 4 runs"):
            ideal.ideal_bits(np.zeros((3, 16)), offset=np.zeros(4))
        with self.assertRaisesRegex(ValueError, "one value a run"):
            ideal.ideal_bits(np.zeros((3, 16)), offset=np.zeros(2))

    def test_empty_spread(self):
        with self.assertRaisesRegex(ValueError, "one or more"):
            ideal.spread([])
        with self.assertRaisesRegex(ValueError, "not finite"):
            ideal.spread([80.0, np.nan])


if __name__ == "__main__":
    unittest.main(verbosity=2)
