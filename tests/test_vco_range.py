import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco_range  # noqa: E402


def tank(frequency, stop, steps_per_cycle=50, amplitude=0.8):
    step = 1 / (frequency * steps_per_cycle)
    time = [index * step for index in range(int(stop / step) + 1)]
    return time, [amplitude * math.sin(2 * math.pi * frequency * t + 0.3) for t in time]


class Counting(unittest.TestCase):
    def test_known_frequency(self):
        time, value = tank(6.4e9, 10e-9)
        found = vco_range.count_frequency(time, value, (2e-9, 8e-9))
        self.assertAlmostEqual(found / 6.4e9, 1, delta=2e-4)

    def test_frequency_step_inside_one_window(self):
        low, high = 6.2e9, 6.6e9
        step = 1 / (high * 50)
        time = [index * step for index in range(int(12e-9 / step))]
        phase, value = 0.0, []
        for t in time:
            value.append(math.sin(phase))
            phase += 2 * math.pi * (low if t < 6e-9 else high) * step
        self.assertAlmostEqual(vco_range.count_frequency(time, value, (0.5e-9, 5.5e-9)) / low, 1, delta=5e-4)
        self.assertAlmostEqual(vco_range.count_frequency(time, value, (6.5e-9, 11.5e-9)) / high, 1, delta=5e-4)

    def test_stopped_tank_fails(self):
        time, value = tank(6.4e9, 10e-9, amplitude=0.01)
        with self.assertRaises(vco_range.RangeError):
            vco_range.count_frequency(time, value, (2e-9, 8e-9))

    def test_window_too_short_fails(self):
        time, value = tank(6.4e9, 10e-9)
        with self.assertRaises(vco_range.RangeError):
            vco_range.count_frequency(time, value, (2e-9, 2.5e-9))


class Summary(unittest.TestCase):
    def test_overlap_and_ends_falling_with_band(self):
        table = {0: (6.60e9, 6.75e9), 1: (6.50e9, 6.65e9), 2: (6.45e9, 6.52e9)}
        low, high, overlap = vco_range.summarize(table)
        self.assertEqual((low, high), (6.45e9, 6.75e9))
        self.assertAlmostEqual(overlap, 0.02e9, delta=1)

    def test_overlap_rising_with_band_and_swapped_ends(self):
        table = {3: (6.42e9, 6.30e9), 4: (6.50e9, 6.38e9), 5: (6.60e9, 6.49e9)}
        low, high, overlap = vco_range.summarize(table)
        self.assertEqual((low, high), (6.30e9, 6.60e9))
        self.assertAlmostEqual(overlap, 0.01e9, delta=1)

    def test_gap_is_negative(self):
        table = {0: (6.60e9, 6.70e9), 1: (6.45e9, 6.55e9)}
        self.assertAlmostEqual(vco_range.summarize(table)[2], -0.05e9, delta=1)

    def test_worst_pair_in_either_order(self):
        first = {0: (6.60e9, 6.80e9), 1: (6.50e9, 6.62e9), 2: (6.40e9, 6.58e9)}
        second = {0: (6.60e9, 6.80e9), 1: (6.50e9, 6.70e9), 2: (6.40e9, 6.51e9)}
        self.assertAlmostEqual(vco_range.summarize(first)[2], 0.02e9, delta=1)
        self.assertAlmostEqual(vco_range.summarize(second)[2], 0.01e9, delta=1)

    def test_missing_band_fails(self):
        with self.assertRaises(vco_range.RangeError):
            vco_range.summarize({0: (6.6e9, 6.7e9), 2: (6.4e9, 6.5e9)})
        with self.assertRaises(vco_range.RangeError):
            vco_range.summarize({0: (6.6e9, 6.7e9)})


class Stimulus(unittest.TestCase):
    def test_windows_follow_the_changes(self):
        spans, changes, stop = vco_range.windows(3)
        self.assertEqual(len(changes), 2)
        self.assertAlmostEqual(spans[0][0], vco_range.START)
        for span, change in zip(spans[1:], changes):
            self.assertAlmostEqual(span[0] - change, vco_range.SETTLE)
            self.assertAlmostEqual(span[1] - span[0], vco_range.COUNT)
        self.assertAlmostEqual(stop, spans[-1][1])

    def test_pwl_holds_then_moves(self):
        text = vco_range.pwl([0.35, 0.85], [18e-9])
        numbers = [float(word) for word in text[4:-1].split()]
        self.assertEqual(numbers[:2], [0, 0.35])
        self.assertEqual(numbers[2:4], [18e-9, 0.35])
        self.assertAlmostEqual(numbers[4], 18e-9 + vco_range.EDGE)
        self.assertEqual(numbers[5], 0.85)

    def test_point_out_of_range_fails(self):
        setup = {"vdd": 1.2}
        for point in [(16, 0.5), (-1, 0.5), (3, 1.5)]:
            with self.assertRaises(vco_range.RangeError):
                vco_range.measure_sweep(setup, [point])
        with self.assertRaises(vco_range.RangeError):
            vco_range.measure_sweep(setup, [])


if __name__ == "__main__":
    unittest.main()
