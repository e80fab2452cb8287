import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sampled(function, stop, step):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [function(t) for t in time]


class Edges(unittest.TestCase):
    def test_sine_edges_and_period(self):
        period, delay = 5e-9, 0.7e-9
        time, value = sampled(lambda t: 0.6 + 0.6 * math.sin(2 * math.pi * (t - delay) / period), 40e-9, 10e-12)
        edges = waves.rising_edges(time, value, 0.6, 0.1)
        self.assertAlmostEqual(edges[0], delay, delta=1e-12)
        self.assertAlmostEqual(waves.mean_period(edges), period, delta=1e-12)
        self.assertEqual(len(edges), 8)

    def test_rising_not_falling(self):
        period = 1e-9
        square = lambda t: 1.2 if (t % period) < 0.3 * period else 0.0
        time, value = sampled(square, 5e-9, 1e-12)
        rising = waves.rising_edges(time, value, 0.6)
        falling = waves.falling_edges(time, value, 0.6)
        self.assertAlmostEqual(rising[0], 1e-9, delta=2e-12)
        self.assertAlmostEqual(falling[0], 0.3e-9, delta=2e-12)

    def test_hysteresis_gives_one_edge(self):
        time = [0, 1, 2, 3, 4, 5]
        value = [0.0, 0.65, 0.58, 0.62, 1.2, 1.2]
        self.assertEqual(len(waves.rising_edges(time, value, 0.6, 0.1)), 1)
        self.assertEqual(len(waves.rising_edges(time, value, 0.6, 0.0)), 2)


class Offsets(unittest.TestCase):
    def test_sign_late_and_early(self):
        reference = [5e-9, 10e-9, 15e-9]
        self.assertAlmostEqual(waves.offsets(reference, [t + 20e-12 for t in reference])[1], 20e-12)
        self.assertAlmostEqual(waves.offsets(reference, [t - 30e-12 for t in reference])[2], -30e-12)

    def test_worst_both_orders(self):
        self.assertEqual(waves.worst([3, -5, 4]), -5)
        self.assertEqual(waves.worst([4, 3, -5]), -5)
        self.assertEqual(waves.worst([-2, 6, 1]), 6)
        self.assertEqual(waves.worst([6, -2, 1]), 6)

    def test_empty_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.offsets([], [1.0])
        with self.assertRaises(waves.WaveError):
            waves.worst([])
        with self.assertRaises(waves.WaveError):
            waves.mean_period([1.0])


class Counts(unittest.TestCase):
    def test_tank_cycles_per_feedback_period(self):
        tank = [(index + 0.5) / 6.4e9 for index in range(200)]
        feedback = [index * 32 / 6.4e9 for index in range(6)]
        self.assertEqual(waves.counts_between(feedback, tank), [32] * 5)

    def test_slip_shows_in_its_own_period(self):
        tank = [(index + 0.5) / 6.4e9 for index in range(200)]
        feedback = [0.0, 32 / 6.4e9, 65 / 6.4e9, 97 / 6.4e9]
        self.assertEqual(waves.counts_between(feedback, tank), [32, 33, 32])

    def test_short_or_unordered_marks_fail(self):
        for marks in ([1.0], [], [2.0, 1.0]):
            with self.assertRaises(waves.WaveError):
                waves.counts_between(marks, [0.5, 1.5])


class Average(unittest.TestCase):
    def test_ramp_mean(self):
        time = [0.0, 0.1, 0.5, 1.0, 2.0]
        value = [0.0, 0.1, 0.5, 1.0, 2.0]
        self.assertAlmostEqual(waves.average(time, value, 0.25, 1.75), 1.0)

    def test_window_outside_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


class Tables(unittest.TestCase):
    def test_reads_wrdata(self):
        table = waves.read_table(os.path.join(CASES, "wrdata_two.txt"), ["ref", "fb"])
        self.assertEqual(table["time"][1], 1e-12)
        self.assertEqual(table["fb"][2], 0.3)

    def test_missing_file_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.read_table(os.path.join(CASES, "no_such_file.txt"), ["ref"])

    def test_garbled_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.read_table(os.path.join(CASES, "wrdata_garbled.txt"), ["ref", "fb"])

    def test_short_row_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.read_table(os.path.join(CASES, "wrdata_short_row.txt"), ["ref", "fb"])


if __name__ == "__main__":
    unittest.main()
