import importlib.util
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import tables  # noqa: E402

# tb/run.py shares its module name with model/run.py, so it is loaded under its own
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "tb", "run.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path.insert(0, os.path.join(ROOT, "model"))
import ramp  # noqa: E402
import loop_gain  # noqa: E402


class TrimRule(unittest.TestCase):
    def test_nearest_code(self):
        # 929 / 48 = 19.35 units of 20 uA: 19 units is code 11
        self.assertEqual(bench.nearest_trim(48), 11)
        # 929 / 47 = 19.77: 20 units is code 12
        self.assertEqual(bench.nearest_trim(47), 12)

    def test_ends(self):
        self.assertEqual(bench.nearest_trim(200), 0)
        self.assertEqual(bench.nearest_trim(10), 31)

    def test_pump_current(self):
        self.assertAlmostEqual(bench.icp(0), 160e-6)
        self.assertAlmostEqual(bench.icp(31), 780e-6)
        self.assertAlmostEqual(bench.icp(11), 380e-6)


class TrimLimits(unittest.TestCase):
    """The trim's saturation products in the RTL give a 4 and a 6 MHz loop on the design's filter."""

    @staticmethod
    def parameter(name):
        with open(os.path.join(ROOT, "rtl", "cp_trim.sv")) as handle:
            found = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", handle.read())
        if not found:
            raise ValueError(f"no parameter {name} in cp_trim.sv")
        return int(found.group(1))

    @staticmethod
    def bandwidth_mhz(product):
        # product = (8 + code) x gain counts: 20 uA a unit, 3.125 MHz a count over the 0.44 V forced span
        p = tables.NOMINAL
        kvco = product / 8 * (p["f_ref"] / 64) / (p["vforce_hi"] - p["vforce_lo"])
        f_unity, _ = loop_gain.crossover(8 * 20e-6, kvco, 32, p["r1"], p["c1"], p["c2"], p["r3"], p["c3"], 1 / p["f_ref"])
        return f_unity / 1e6

    def test_known_products(self):
        self.assertAlmostEqual(self.bandwidth_mhz(929), 5.05, delta=0.01)
        self.assertAlmostEqual(self.bandwidth_mhz(2 * 929), 9.6, delta=0.2)

    def test_limits_in_the_rtl(self):
        low, high = self.parameter("ProductLow"), self.parameter("ProductHigh")
        self.assertTrue(4.0 <= self.bandwidth_mhz(low) < 4.01)
        self.assertLess(self.bandwidth_mhz(low - 1), 4.0)
        self.assertTrue(5.99 < self.bandwidth_mhz(high) <= 6.0)
        self.assertGreater(self.bandwidth_mhz(high + 1), 6.0)

    def test_missing_parameter_fails(self):
        with self.assertRaises(ValueError):
            self.parameter("ProductMiddle")


class Recorder:
    def __init__(self):
        self.results = {}

    def check(self, case, passed, detail):
        self.results[case] = passed


def gap_figures(**changes):
    figures = {"ref_gaps": 3, "gaps_locked": 3, "gap_lock_ns": 26, "gap_lock_rises": 0, "register5": 0x8C,
               "cause": 7, "restarts": 0, "cal_fail": 0, "lock_final": 1, "lock_falls": 3}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


class ReferenceChecks(unittest.TestCase):
    def judge(self, **changes):
        recorder = Recorder()
        bench.reference_checks(recorder, "gaps", gap_figures(**changes), 3, 3)
        return recorder.results

    def test_passes(self):
        self.assertEqual(self.judge(), {"gaps gaps": True, "gaps restart": True})

    def test_lock_kept_in_a_gap_fails(self):
        self.assertFalse(self.judge(gap_lock_ns=bench.GAP_LOCK_NS + 1)["gaps gaps"])
        self.assertTrue(self.judge(gap_lock_ns=bench.GAP_LOCK_NS)["gaps gaps"])
        self.assertFalse(self.judge(gap_lock_rises=1)["gaps gaps"])
        self.assertFalse(self.judge(ref_gaps=2)["gaps gaps"])

    def test_counted_or_unflagged_restart_fails(self):
        self.assertFalse(self.judge(restarts=1)["gaps restart"])
        self.assertFalse(self.judge(cause=5)["gaps restart"])
        self.assertFalse(self.judge(register5=0x0C)["gaps restart"])
        self.assertFalse(self.judge(cal_fail=1)["gaps restart"])

    def test_missing_figures_fail(self):
        for name in ("ref_gaps", "gaps_locked", "gap_lock_ns", "gap_lock_rises"):
            self.assertFalse(self.judge(**{name: None})["gaps gaps"], name)
        self.assertFalse(self.judge(register5=None)["gaps restart"])


def dcc_figures(**changes):
    figures = {"lock_time_us": 8.839, "dcc_locked_on": 1, "dcc_locked_ready": 1, "dcc_hold_on_high": 0,
               "dcc_hold_ready_high": 0, "dcc_release_on_cycles": 0, "dcc_release_on_drops": 0,
               "dcc_release_ready_cycles": 16, "dcc_release_ready_drops": 0, "dcc_off_en_cycles": 1,
               "dcc_off_on_high": 0, "dcc_off_ready_high": 0, "dcc_on_without_en": 0, "dcc_done": 1}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


class DccChecks(unittest.TestCase):
    def judge(self, **changes):
        recorder = Recorder()
        bench.dcc_checks(recorder, dcc_figures(**changes))
        return recorder.results

    def test_passes(self):
        self.assertEqual(self.judge(), {"dcc_locked": True, "dcc_hold": True, "dcc_release": True, "dcc_off": True})

    def test_ready_exactly_sixteen_cycles(self):
        self.assertFalse(self.judge(dcc_release_ready_cycles=15)["dcc_release"])
        self.assertFalse(self.judge(dcc_release_ready_cycles=17)["dcc_release"])
        self.assertFalse(self.judge(dcc_release_ready_cycles=8)["dcc_release"])
        self.assertFalse(self.judge(dcc_release_ready_cycles=-1)["dcc_release"])
        self.assertFalse(self.judge(dcc_release_on_cycles=1)["dcc_release"])
        self.assertFalse(self.judge(dcc_release_ready_drops=1)["dcc_release"])

    def test_low_before_or_late_drop_fails(self):
        results = self.judge(dcc_locked_ready=0)
        self.assertFalse(results["dcc_locked"])
        self.assertFalse(results["dcc_hold"])
        self.assertFalse(self.judge(dcc_locked_on=-1)["dcc_locked"])
        self.assertFalse(self.judge(dcc_hold_on_high=1)["dcc_hold"])
        self.assertFalse(self.judge(dcc_hold_ready_high=1)["dcc_hold"])

    def test_on_without_oscillator_fails(self):
        self.assertFalse(self.judge(dcc_off_on_high=1)["dcc_off"])
        self.assertFalse(self.judge(dcc_off_ready_high=1)["dcc_off"])
        self.assertFalse(self.judge(dcc_on_without_en=1)["dcc_off"])
        self.assertFalse(self.judge(dcc_off_en_cycles=-1)["dcc_off"])

    def test_missing_figures_fail(self):
        self.assertFalse(self.judge(lock_time_us=float("nan"))["dcc_locked"])
        self.assertFalse(self.judge(dcc_done=None)["dcc_locked"])
        for name, case in (("dcc_locked_on", "dcc_locked"), ("dcc_hold_on_high", "dcc_hold"),
                           ("dcc_release_ready_cycles", "dcc_release"), ("dcc_off_on_high", "dcc_off"),
                           ("dcc_on_without_en", "dcc_off")):
            self.assertFalse(self.judge(**{name: None})[case], name)


class Tables(unittest.TestCase):
    rows = [(3, 0.0, 6.0e9), (3, 1.0, 7.0e9), (3, 0.5, 6.4e9), (4, 0.0, 5.0e9), (4, 1.0, 5.5e9)]

    def test_interpolation(self):
        self.assertAlmostEqual(bench.interpolate(self.rows, 3, 0.25), 6.2e9)
        self.assertAlmostEqual(bench.interpolate(self.rows, 3, 0.75), 6.7e9)
        self.assertAlmostEqual(bench.table_slope(self.rows, 3, 0.75), 1.2e9)
        self.assertAlmostEqual(bench.interpolate(self.rows, 4, 0.5), 5.25e9)

    def test_outside_fails(self):
        with self.assertRaises(ValueError):
            bench.interpolate(self.rows, 3, 1.5)
        with self.assertRaises(ValueError):
            bench.table_slope(self.rows, 5, 0.5)

    def test_generated_table_shape(self):
        rows = tables.tuning_rows()
        centres = [bench.mid_frequency(rows, band) for band in range(16)]
        self.assertTrue(all(a > b for a, b in zip(centres, centres[1:])))
        self.assertAlmostEqual(centres[0], tables.TOP_BAND_HZ)
        # the gain at mid vtune is the nominal gain scaled by the cube of the frequency
        slope = (bench.interpolate(rows, 7, 0.68) - bench.interpolate(rows, 7, 0.46)) / 0.22
        self.assertAlmostEqual(slope / (tables.KVCO_HZ_PER_V * (centres[7] / 6.4e9) ** 3), 1.0, delta=0.01)
        low, high = bench.interpolate(rows, 8, 0.35), bench.interpolate(rows, 8, 0.79)
        self.assertGreater(high, low)


class PhaseWindow(unittest.TestCase):
    def test_edges_of_the_two_states(self):
        # bits 300 ps after the clock and 20 ps apart: 1111 ends 565 ps after fb, 0111 starts 645 ps before it
        self.assertTrue(bench.beside_fb_edge(0))
        self.assertTrue(bench.beside_fb_edge(-560))
        self.assertFalse(bench.beside_fb_edge(-570))
        self.assertTrue(bench.beside_fb_edge(640))
        self.assertFalse(bench.beside_fb_edge(650))

    def test_skew_moves_the_edges(self):
        # fb is the last bit, so a larger skew brings the end of 1111 closer to it
        self.assertTrue(bench.beside_fb_edge(-590, skew_ps=10))
        self.assertFalse(bench.beside_fb_edge(-590, skew_ps=20))


class CappedTables(unittest.TestCase):
    def test_held_above_the_ceiling(self):
        rows = tables.capped_rows(tables.tuning_rows(), 13.5e6)
        mid = bench.mid_frequency(rows, 8)
        self.assertAlmostEqual(max(f for b, _, f in rows if b == 8), mid + 13.5e6)
        self.assertAlmostEqual(bench.interpolate(rows, 8, 1.0), mid + 13.5e6)
        # below the ceiling the table is untouched
        self.assertAlmostEqual(bench.interpolate(rows, 8, 0.35), bench.interpolate(tables.tuning_rows(), 8, 0.35))

    def test_missing_mid_point_fails(self):
        with self.assertRaises(ValueError):
            tables.capped_rows([(0, 0.15, 6.0e9), (0, 1.0, 6.5e9)], 10e6)



def range_output(swap_band=None, drop=None):
    """The range bench's lines with its mid point: band b from 7.0 - 0.07 b GHz at 0.35 V, 50 and 100 MHz up at 0.6 and 0.85 V."""
    lines = ["vtune_low_v = 0.3500", "vtune_mid_v = 0.6000", "vtune_high_v = 0.8500"]
    for band in range(16):
        low, mid, high = (7.0 - 0.07 * band + step for step in (0.0, 0.05, 0.1))
        if band == swap_band:
            low, high = high, low
        lines += [f"f_band{band}_low_ghz = {low:.5f}", f"f_band{band}_mid_ghz = {mid:.5f}", f"f_band{band}_high_ghz = {high:.5f}"]
    return "\n".join(line for line in lines if line.split(" =")[0] != drop) + "\nf_low_ghz = 5.95\n"


class MeasuredTables(unittest.TestCase):
    def test_rows(self):
        rows = tables.measured_rows(range_output())
        self.assertEqual(len(rows), 48)
        self.assertEqual(rows[0][:2], (0, 0.35))
        self.assertAlmostEqual(rows[0][2], 7.0e9)
        self.assertAlmostEqual(rows[3 * 5 + 2][2], 6.75e9)
        self.assertAlmostEqual(tables.frequency_at(rows, 5, 0.475), 6.675e9)

    def test_missing_or_garbled_output_fails(self):
        for text in (range_output(drop="f_band9_mid_ghz"), range_output(drop="vtune_mid_v"), range_output(swap_band=4),
                     range_output().replace("f_band3_low_ghz = 6.79000", "f_band3_low_ghz = nan?"), ""):
            with self.assertRaises(ValueError):
                tables.measured_rows(text)

    def test_outside_the_points_fails(self):
        with self.assertRaises(ValueError):
            tables.frequency_at(tables.measured_rows(range_output()), 5, 0.9)

    def test_read_tuning(self):
        rows = tables.read_tuning(os.path.join(ROOT, "tests", "cases", "model_tuning_tt.txt"))
        self.assertEqual({band for band, _, _ in rows}, set(range(16)))
        with self.assertRaises(ValueError):
            tables.read_tuning(os.path.join(ROOT, "tests", "cases", "wrdata_short_row.txt"))


class RampTargets(unittest.TestCase):
    def test_half_step_above_the_band_below_nominal(self):
        # centres at 0.57 V are 7.044 - 0.07 b GHz, so band 10 (6.344 GHz) is the nearest below 6.4 GHz
        found = ramp.targets(tables.measured_rows(range_output()))
        self.assertAlmostEqual(found["nominal"], 6.4e9)
        self.assertAlmostEqual(found["half_step"] / (6.344e9 + 0.45 * 0.07e9), 1, places=6)

    def test_no_band_below_nominal_fails(self):
        high = [(band, vtune, frequency + 2e9) for band, vtune, frequency in tables.measured_rows(range_output())]
        with self.assertRaises(ValueError):
            ramp.targets(high)


if __name__ == "__main__":
    unittest.main()
