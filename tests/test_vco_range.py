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


class Levels(unittest.TestCase):
    def test_mean_over_whole_cycles(self):
        time, value = tank(6.4e9, 4e-9)
        level = [0.47 + 0.2 * v for v in value]
        table = {"time": time, "tank": value, "tank_level": level, "vvar": [0.86 - 0.3 * v for v in value],
                 "bank": [0.55 + 0.1 * v for v in value]}
        found = vco_range.running_levels(table, (1e-9, 3.9e-9))
        self.assertAlmostEqual(found["tank"], 0.47, delta=2e-4)
        self.assertAlmostEqual(found["vvar"], 0.86, delta=2e-4)
        self.assertAlmostEqual(found["bank"], 0.55, delta=2e-4)

    def test_ramp_mean_is_its_middle(self):
        time = [index * 1e-12 for index in range(2001)]
        ramp = [0.4 + 50e6 * t for t in time]
        self.assertAlmostEqual(vco_range.cycle_mean(time, ramp, [0.5e-9, 1.5e-9]), 0.4 + 50e6 * 1e-9, delta=1e-9)

    def test_no_cycle_fails(self):
        time, value = tank(6.4e9, 4e-9, amplitude=0.01)
        table = {"time": time, "tank": value, "tank_level": value, "vvar": value, "bank": value}
        with self.assertRaises(vco_range.RangeError):
            vco_range.running_levels(table, (1e-9, 3.9e-9))


class Start(unittest.TestCase):
    def test_bank_nodes_follow_the_band(self):
        text = vco_range.start_conditions(5, {"tank": 0.47, "vvar": 0.85, "bank": 0.56}, 1.2)
        for core in "iq":
            for winding in "dg":
                for bit, level in ((0, 0.0), (1, 0.56), (2, 0.0), (3, 0.56)):
                    for node in ("na", "nb"):
                        self.assertIn(f"v(xqvco.xcore_{core}.xb{winding}{bit}.{node})={level:.4f}", text)

    def test_tank_and_varactor_levels(self):
        text = vco_range.start_conditions(0, {"tank": 0.47, "vvar": 0.85, "bank": 0.56}, 1.2)
        self.assertIn(f"v(i_p)={0.47 + vco_range.TANK_KICK:.4f} v(i_n)={0.47 - vco_range.TANK_KICK:.4f}", text)
        self.assertIn("v(xqvco.ct)=0.4700", text)
        self.assertIn("v(xqvco.xcore_i.vp)=0.8500", text)
        self.assertNotIn("v(i_p)=0.4700", text)

    def test_deck_counts_at_fifty_steps_a_cycle(self):
        setup = {"header": "header.spice", "netlist": "cells.spice", "extra": "", "vdd": 1.2}
        text = vco_range.point_deck(setup, 3, 0.85, {"tank": 0.47, "vvar": 0.85, "bank": 0.56}, 8e-9)
        self.assertIn(".options method=trap", text)
        self.assertIn("tran 3.1250e-12 8.000000e-09 0.000000e+00 3.1250e-12", text)
        self.assertIn("vcontrol cpout 0 0.85000", text)

    def test_point_out_of_range_fails(self):
        setup = {"vdd": 1.2}
        levels = {"tank": 0.47, "vvar": 0.85, "bank": 0.56}
        for band, vtune in [(16, 0.5), (-1, 0.5), (3, 1.5), (3, -0.1)]:
            with self.assertRaises(vco_range.RangeError):
                vco_range.measure_frequency(setup, band, vtune, levels)
            with self.assertRaises(vco_range.RangeError):
                vco_range.measure_levels(setup, band, vtune)
        with self.assertRaises(vco_range.RangeError):
            vco_range.measure_levels(setup, 15, 0.5)


if __name__ == "__main__":
    unittest.main()
