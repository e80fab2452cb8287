import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_gain  # noqa: E402


class Filter(unittest.TestCase):
    def test_low_frequency_is_c_total(self):
        s = 2j * math.pi * 1e3
        z = loop_gain.filter_impedance(s, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12)
        self.assertAlmostEqual(abs(z) * 2 * math.pi * 1e3 * 30.8e-12, 1, places=3)

    def test_mid_band_is_r1(self):
        s = 2j * math.pi * 3e6
        z = loop_gain.filter_impedance(s, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12)
        self.assertAlmostEqual(abs(z) / 8e3, 1, delta=0.1)


class Crossover(unittest.TestCase):
    def test_second_order_known_answer(self):
        # tiny c2 and c3, no lag: unity gain at Icp R1 Kvco / (2 pi N), margin from the zero alone
        f, margin = loop_gain.crossover(1e-3, 320e6, 32, 1e3, 1e-9, 1e-18, 1.0, 1e-18, 0.0)
        self.assertAlmostEqual(f / (1e-3 * 1e3 * 320e6 / (2 * math.pi * 32)), 1, delta=0.02)
        self.assertAlmostEqual(margin, math.degrees(math.atan(2 * math.pi * f * 1e3 * 1e-9)), delta=0.5)

    def test_plan_values_and_resolved_values(self):
        f, margin = loop_gain.crossover(400e-6, 220e6, 32, 12e3, 12e-12, 0.4e-12, 2e3, 1.5e-12, 5e-9)
        self.assertAlmostEqual(f / 1e6, 4.1, delta=0.1)
        self.assertAlmostEqual(margin, 41, delta=1)
        f, margin = loop_gain.crossover(600e-6, 220e6, 32, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12, 5e-9)
        self.assertTrue(4.9 < f / 1e6 < 5.2)
        self.assertGreater(margin, 65)

    def test_lag_sign_lowers_margin(self):
        _, without = loop_gain.crossover(600e-6, 220e6, 32, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12, 0.0)
        _, with_lag = loop_gain.crossover(600e-6, 220e6, 32, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12, 5e-9)
        self.assertAlmostEqual(without - with_lag, 4.6, delta=0.5)


if __name__ == "__main__":
    unittest.main()


class Load(unittest.TestCase):
    def test_no_load_is_unity(self):
        self.assertAlmostEqual(loop_gain.load_ratio(200e6, 0.0, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12), 1.0)

    def test_held_node_leaves_the_r3_c3_pole(self):
        # a large c2 holds the pump node, so only r3 into c3 shapes vtune: 1 + j 0.754 against 1 + j 1.508
        ratio = loop_gain.load_ratio(200e6, 0.6e-12, 8e3, 30e-12, 1e-6, 1e3, 0.6e-12)
        omega = 2 * math.pi * 200e6
        expected = abs(1 + 1j * omega * 1e3 * 0.6e-12) / abs(1 + 1j * omega * 1e3 * 1.2e-12)
        self.assertAlmostEqual(ratio / expected, 1, places=4)
        self.assertLess(ratio, 0.75)
