import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget  # noqa: E402
import loop_gain  # noqa: E402

FILTER = {"r1": 8e3, "c1": 30e-12, "c2": 0.2e-12, "r3": 1e3, "c3": 0.6e-12}
CASES = os.path.join(os.path.dirname(__file__), "cases")


class Integration(unittest.TestCase):
    def test_flat_and_power_law_spectra(self):
        f = budget.offsets(1e4, 1e8, 50)
        self.assertAlmostEqual(budget.integrate(f, [2e-15] * len(f)) / (2e-15 * (1e8 - 1e4)), 1, places=9)
        self.assertAlmostEqual(budget.integrate(f, 1e-3 / f ** 2) / (1e-3 * (1 / 1e4 - 1 / 1e8)), 1, places=9)
        self.assertAlmostEqual(budget.integrate(f, 1e-3 / f) / (1e-3 * math.log(1e4)), 1, places=9)

    def test_jitter_of_a_flat_spectrum(self):
        # 1e-14 rad^2/Hz over 100 MHz is 1e-3 rad, 24.87 fs at 6.4 GHz
        f = budget.offsets(10e3, 100e6, 20)
        self.assertAlmostEqual(budget.jitter(f, [1e-14] * 20, 6.4e9) * 1e15, 1e-3 * math.sqrt(1 - 1e-4) / (2 * math.pi * 6.4e9) * 1e15, places=6)

    def test_bad_input_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.integrate([1e6, 1e5], [1, 1])
        with self.assertRaises(budget.BudgetError):
            budget.integrate([1e5, 1e6], [1, float("nan")])
        with self.assertRaises(budget.BudgetError):
            budget.integrate([1e5, 1e6], [1])
        with self.assertRaises(budget.BudgetError):
            budget.jitter([1e5, 1e6], [1, 1], 0)


class TransferFunctions(unittest.TestCase):
    def test_first_order_loop_filters_vco_noise(self):
        # G = fc / (j f) and S = b / f^2 give b / (f^2 + fc^2), whose integral over all f is b pi / (2 fc)
        fc, b = 1e6, 1e2
        gain = lambda f: fc / (1j * f)
        f = budget.offsets(1e1, 1e12, 4000)
        spectrum = [b / x ** 2 * abs(budget.high_pass(gain, x)) ** 2 for x in f]
        self.assertAlmostEqual(budget.integrate(f, spectrum) / (b * math.pi / (2 * fc)), 1, places=3)

    def test_low_and_high_pass_ends(self):
        gain = lambda f: loop_gain.open_loop(f, 385e-6, 343e6, 32, *FILTER.values(), 5e-9)
        self.assertAlmostEqual(abs(budget.low_pass(gain, 1e4)), 1, places=3)
        self.assertLess(abs(budget.high_pass(gain, 1e4)), 1e-3)
        self.assertLess(abs(budget.low_pass(gain, 1e9)), 1e-3)
        self.assertAlmostEqual(abs(budget.high_pass(gain, 1e9)), 1, places=3)
        total = budget.low_pass(gain, 3e6) + budget.high_pass(gain, 3e6)
        self.assertAlmostEqual(abs(total - 1), 0, places=12)

    def test_filter_network_matches_the_loop_model(self):
        s = 2j * math.pi * 2e6
        pump = budget.filter_transimpedance(s, *FILTER.values(), "pump")
        self.assertAlmostEqual(abs(pump / loop_gain.filter_impedance(s, *FILTER.values()) - 1), 0, places=9)

    def test_resistor_noise_paths(self):
        # far below the zero a noise current across a resistor drops i R there, shared by the capacitors on either side
        s = 2j * math.pi * 1e3
        r1_share = 8e3 * 30 / 30.8
        r3_share = 1e3 * 30.2 / 30.8
        self.assertAlmostEqual(abs(budget.filter_transimpedance(s, *FILTER.values(), "r1")) / r1_share, 1, places=3)
        self.assertAlmostEqual(abs(budget.filter_transimpedance(s, *FILTER.values(), "r3")) / r3_share, 1, places=3)
        with self.assertRaises(budget.BudgetError):
            budget.filter_transimpedance(s, *FILTER.values(), "r2")


class Sources(unittest.TestCase):
    def test_pump_noise_referred_to_output(self):
        gain = lambda f: 1e12
        spectrum = budget.pump_noise([1e5], lambda f: 1e-22, 400e-6, 32, gain)
        self.assertAlmostEqual(spectrum[0] / (1e-22 * (2 * math.pi * 32 / 400e-6) ** 2), 1, places=6)

    def test_isf_and_vco_spectrum(self):
        values, rms = budget.impulse_sensitivity([1e-3, -1e-3, 1e-3, -1e-3], 1e-15, 0.5e-12)
        self.assertAlmostEqual(rms, 0.5)
        self.assertEqual(list(values), [0.5, -0.5, 0.5, -0.5])
        spectrum = budget.vco_noise([1e6], 0.5, 1e-22, 0.5e-12, lambda f: 0.0)
        self.assertAlmostEqual(spectrum[0] / (0.25 * 1e-22 / (0.25e-24 * (2 * math.pi * 1e6) ** 2)), 1, places=9)
        with self.assertRaises(budget.BudgetError):
            budget.impulse_sensitivity([1e-3], 1e-15, 0.5e-12)

    def test_shares_and_rss(self):
        f = budget.offsets(10e3, 100e6, 20)
        each, total = budget.shares({"a": [4e-14] * 20, "b": [9e-14] * 20}, 6.4e9, f)
        self.assertGreater(each["b"], each["a"])
        self.assertAlmostEqual(total, math.hypot(each["a"], each["b"]))
        self.assertAlmostEqual(each["b"] / each["a"], 1.5)


class Cyclostationary(unittest.TestCase):
    def test_noise_where_gamma_is(self):
        # noise only where Gamma is 1 counts fully, noise only where it is 0 not at all
        self.assertEqual(budget.cyclostationary([1, 0, -1, 0], [2, 0, 2, 0]), (1.0, 1.0))
        gamma, density = budget.cyclostationary([0, 1, 0, -1], [2, 0, 2, 0])
        self.assertEqual((gamma, density), (0.0, 1.0))

    def test_stationary_noise_gives_gamma_rms(self):
        phases = numpy.linspace(0, 2 * math.pi, 64, endpoint=False)
        gamma, density = budget.cyclostationary(0.6 * numpy.sin(phases), [3e-22] * 64)
        self.assertAlmostEqual(gamma, 0.6 / math.sqrt(2))
        self.assertAlmostEqual(density / 3e-22, 1)

    def test_bad_cycle_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.cyclostationary([1, 0, 1], [1, 1, 1])
        with self.assertRaises(budget.BudgetError):
            budget.cyclostationary([1, 0, 1, 0], [1, -1, 1, 1])
        with self.assertRaises(budget.BudgetError):
            budget.cyclostationary([1, 0, 1, 0], [0, 0, 0, 0])


class Spectra(unittest.TestCase):
    def test_dbc(self):
        self.assertAlmostEqual(float(budget.dbc([2e-11])[0]), -110)
        with self.assertRaises(budget.BudgetError):
            budget.dbc([1e-12, 0])

    def write(self, folder, name, scale):
        f = budget.offsets(1e4, 1e8, 30)
        path = os.path.join(folder, name)
        budget.write_spectra(path, f, {"vco": [scale * 1e-15] * 30, "pump": [scale * 3e-15] * 30}, {"vco_free": [1e-12] * 30})
        return path

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            f, spectra = budget.read_spectra(self.write(folder, "a.csv", 1))
        self.assertEqual(list(spectra), ["vco", "pump", "total", "vco_free"])
        self.assertAlmostEqual(spectra["total"][5] / 4e-15, 1, places=3)
        self.assertAlmostEqual(f[-1], 1e8, places=0)

    def test_worst_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            low, high = self.write(folder, "low.csv", 1), self.write(folder, "high.csv", 4)
            self.assertEqual(budget.worst([low, high], 6.4e9)[0], high)
            path, value = budget.worst([high, low], 6.4e9)
        self.assertEqual(path, high)
        f = budget.offsets(1e4, 1e8, 30)
        self.assertAlmostEqual(value / budget.jitter(f, [16e-15] * 30, 6.4e9), 1, places=3)

    def test_garbled_or_missing_table_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_spectra(os.path.join(CASES, "phase_noise_garbled.csv"))
        with self.assertRaises(budget.BudgetError):
            budget.read_spectra(os.path.join(CASES, "no_such_table.csv"))
        with self.assertRaises(budget.BudgetError):
            budget.worst([], 6.4e9)


if __name__ == "__main__":
    unittest.main()
