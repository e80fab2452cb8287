import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "loop_settling")


def response(name):
    with open(os.path.join(CASES, name)) as handle:
        rows = handle.read().split("\n")[1:]
    return [float(row.split(",")[1]) * 1e-12 for row in rows if row]


class SettlingCount(unittest.TestCase):
    # early decays as 20 ps exp(-n/20), last over 1 ps at cycle 60; late as 20 ps exp(-n/25) cos(0.05 n), which
    # dips under 1 ps near cycle 32 and is last over it at cycle 73
    def test_known_count_in_both_orders(self):
        early, late = response("model_early.csv"), response("model_late.csv")
        self.assertEqual(loop.settling_count([early, late], 2e-12, 5, 1e-12), 78)
        self.assertEqual(loop.settling_count([late, early], 2e-12, 5, 1e-12), 78)
        self.assertEqual(loop.settling_count([early], 2e-12, 5, 1e-12), 65)

    def test_limit_scales_the_count(self):
        early = response("model_early.csv")
        self.assertEqual(loop.settling_count([early], 2e-12, 5, 2e-12), 52)
        self.assertEqual(loop.settling_count([early], 2e-12, 5, 0.5e-12), 79)

    def test_settled_sign(self):
        with self.assertRaises(loop.LoopError):
            loop.settling_count([response("model_early.csv")], -2e-12, 5, 1e-12)

    def test_short_response_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.settling_count([response("model_short.csv")], 2e-12, 5, 1e-12)

    def test_garbled_response_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.settling_count([response("model_early.csv"), response("model_garbled.csv")], 2e-12, 5, 1e-12)

    def test_no_response_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.settling_count([], 2e-12, 5, 1e-12)


class SettledMean(unittest.TestCase):
    def test_known_mean(self):
        early = response("model_early.csv")
        self.assertAlmostEqual(loop.settled_mean(early, 5, 0.1e-12) * 1e12, 2.001, delta=1e-3)

    def test_still_moving_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.settled_mean(response("model_early.csv")[:60], 5, 0.1e-12)

    def test_garbled_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.settled_mean(response("model_garbled.csv")[:101], 5, 0.1e-12)
        with self.assertRaises(loop.LoopError):
            loop.settled_mean([2e-12] * 3, 5, 0.1e-12)


class LockErrors(unittest.TestCase):
    def test_worst_of_both_in_both_orders(self):
        early = [9e-12, 3.2e-12, 1e-12, 2e-12, -0.5e-12, 3.0e-12]
        late = [-9e-12, -1e-12, -4.1e-12, -2e-12, 0.5e-12, -3.9e-12]
        each, worst = loop.lock_errors([early, late], 5)
        self.assertEqual(each, [3.2e-12, -4.1e-12])
        self.assertEqual(worst, -4.1e-12)
        each, worst = loop.lock_errors([late, early], 5)
        self.assertEqual(each, [-4.1e-12, 3.2e-12])
        self.assertEqual(worst, -4.1e-12)

    def test_positive_worst_in_both_orders(self):
        early = [0, 4.1e-12, 0, 0, 0]
        late = [0, -3.2e-12, 0, 0, 0]
        self.assertEqual(loop.lock_errors([early, late], 5)[1], 4.1e-12)
        self.assertEqual(loop.lock_errors([late, early], 5)[1], 4.1e-12)

    def test_short_run_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.lock_errors([[1e-12] * 5, [1e-12] * 4], 5)


if __name__ == "__main__":
    unittest.main()
