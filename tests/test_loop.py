import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402


def table(step, centre):
    """Band frequencies falling by step per code, with centre at band 0."""
    return {band: centre * (1 - step * band) for band in range(16)}


class BandSearch(unittest.TestCase):
    def check(self, frequencies):
        band, counts = loop.band_search(lambda code: frequencies[code])
        best = min(range(16), key=lambda code: abs(frequencies[code] - loop.F_TARGET))
        self.assertEqual(band, best)
        self.assertLessEqual(len(counts), 6)

    def test_targets_across_bands(self):
        for offset in range(-40, 41):
            centre = loop.F_TARGET * (1 + 0.011 * 7.5) * (1 + offset * 0.0025)
            self.check(table(0.011, centre))

    def test_edges_clamp(self):
        band, _ = loop.band_search(lambda code: 7e9 - code * 1e6)
        self.assertEqual(band, 15)
        band, _ = loop.band_search(lambda code: 5e9 - code * 1e6)
        self.assertEqual(band, 0)


class LockPoint(unittest.TestCase):
    def test_linear_curve(self):
        points = [(0.37, 6.34e9), (0.57, 6.40e9), (0.77, 6.46e9)]
        vtune, gain = loop.lock_point(points)
        self.assertAlmostEqual(vtune, 0.57, places=4)
        self.assertAlmostEqual(gain, 300e6, delta=1e3)

    def test_curved_and_unordered(self):
        curve = lambda v: 6.2e9 + 500e6 * v - 200e6 * v * v
        points = [(0.77, curve(0.77)), (0.37, curve(0.37)), (0.57, curve(0.57))]
        vtune, gain = loop.lock_point(points)
        self.assertAlmostEqual(curve(vtune), loop.F_TARGET, delta=1e3)
        self.assertAlmostEqual(gain, 500e6 - 400e6 * vtune, delta=1e4)

    def test_target_out_of_reach_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.lock_point([(0.37, 6.0e9), (0.57, 6.05e9), (0.77, 6.1e9)])


class Trim(unittest.TestCase):
    def test_nominal_and_scaled(self):
        self.assertEqual(loop.trim_code(loop.KVCO_NOMINAL), 22)
        self.assertEqual(loop.trim_code(2 * loop.KVCO_NOMINAL), 7)
        self.assertEqual(loop.trim_code(10 * loop.KVCO_NOMINAL), 0)
        self.assertEqual(loop.trim_code(0.1 * loop.KVCO_NOMINAL), 31)


if __name__ == "__main__":
    unittest.main()
