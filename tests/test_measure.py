import math
import os
import sys
import threading
import time
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Figures(unittest.TestCase):
    def test_reads_names_and_values(self):
        found = measure.figures("Doing analysis\nr1_kohm = 7.98329\nc1_pf = 3.0e+01\nnote = text\n")
        self.assertEqual(found, {"r1_kohm": 7.98329, "c1_pf": 30.0})

    def test_filter_needs_every_element(self):
        with self.assertRaises(measure.MeasureError):
            measure.filter_elements({"r1_kohm": 8, "c1_pf": 30, "c2_pf": 0.2, "r3_kohm": 1})
        with self.assertRaises(measure.MeasureError):
            measure.filter_elements({"r1_kohm": 8, "c1_pf": 30, "c2_pf": 0.2, "r3_kohm": 1, "c3_pf": 0})

    def test_filter_units(self):
        elements = measure.filter_elements({"r1_kohm": 8, "c1_pf": 30, "c2_pf": 0.2, "r3_kohm": 1, "c3_pf": 0.6})
        self.assertAlmostEqual(elements["r1"], 8e3)
        self.assertAlmostEqual(elements["c3"], 0.6e-12)

    def test_table_of_wrong_width_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "wrdata_two.txt"), 3)
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), 2)
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "no_such_table.txt"), 1)


class Pump(unittest.TestCase):
    def test_currents_and_worst_mismatch_in_both_orders(self):
        icp0, icp31, mismatch = measure.pump_currents(180e-6, 170e-6, 790e-6, 792e-6)
        self.assertAlmostEqual(icp0, 175e-6)
        self.assertAlmostEqual(icp31, 791e-6)
        self.assertAlmostEqual(mismatch, 10 / 175, places=6)
        _, _, mismatch = measure.pump_currents(170e-6, 180e-6, 792e-6, 790e-6)
        self.assertAlmostEqual(mismatch, -10 / 175, places=6)
        _, _, mismatch = measure.pump_currents(175e-6, 175e-6, 770e-6, 810e-6)
        self.assertAlmostEqual(mismatch, -40 / 790, places=6)

    def test_zero_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.pump_currents(0, 170e-6, 790e-6, 792e-6)

    def test_trim_picks_nearest_gain(self):
        # 20 uA a code over 160 uA: 343 MHz/V wants 385 uA, code 11.25
        self.assertEqual(measure.trim_choice(343e6, 600e-6 * 220e6), 11)
        self.assertEqual(measure.trim_choice(220e6, 600e-6 * 220e6), 22)
        self.assertEqual(measure.trim_choice(2e9, 600e-6 * 220e6), 0)
        self.assertEqual(measure.trim_choice(50e6, 600e-6 * 220e6), 31)
        with self.assertRaises(measure.MeasureError):
            measure.trim_choice(0, 1)

    def test_trim_line_error_in_both_orders(self):
        line = {code: 160e-6 + 20e-6 * code for code in range(32)}
        bumped = dict(line)
        bumped[5] *= 1.03
        bumped[20] *= 0.96
        error, code = measure.trim_line_error(bumped)
        self.assertAlmostEqual(error, -0.04)
        self.assertEqual(code, 20)
        bumped = dict(line)
        bumped[5] *= 0.97
        bumped[20] *= 1.04
        self.assertEqual(measure.trim_line_error(bumped)[1], 20)
        self.assertAlmostEqual(measure.trim_line_error(bumped)[0], 0.04)

    def test_trim_bit_of_a_quarter_width(self):
        # bit 3 at two units in place of eight takes 120 uA off every code that uses it, code 31 among them
        short = {code: 20e-6 * (8 + code - (6 if code & 8 else 0)) for code in range(32)}
        error, code = measure.trim_line_error(short)
        self.assertEqual(code, 8)
        self.assertAlmostEqual(error, 200 / (160 + 500 * 8 / 31) - 1)
        self.assertLess(error, -0.25)

    def test_trim_table_must_be_whole(self):
        line = {code: 160e-6 + 20e-6 * code for code in range(32)}
        with self.assertRaises(measure.MeasureError):
            measure.trim_line_error({code: value for code, value in line.items() if code != 13})
        with self.assertRaises(measure.MeasureError):
            measure.trim_line_error({**line, "7": 1e-6})
        with self.assertRaises(measure.MeasureError):
            measure.trim_line_error({**line, 13: 0.0})
        with self.assertRaises(measure.MeasureError):
            measure.trim_line_error({**line, 13: float("nan")})

    def test_trim_bandwidths_take_the_current_at_the_pick(self):
        line = {code: 160e-6 + 20e-6 * code for code in range(32)}
        short = {code: 20e-6 * (8 + code - (6 if code & 8 else 0)) for code in range(32)}
        product = lambda icp, kvco: icp * kvco
        # 343 MHz/V picks code 11 and 220 MHz/V code 22, which has no bit 3
        for gains in ([343e6, 220e6], [220e6, 343e6]):
            low, high = measure.trim_bandwidths(short, gains, product, 600e-6 * 220e6)
            self.assertEqual(low[1:], (343e6, 11))
            self.assertAlmostEqual(low[0] / (260e-6 * 343e6), 1)
            self.assertEqual(high[1:], (220e6, 22))
            self.assertAlmostEqual(high[0] / (600e-6 * 220e6), 1)
        low, _ = measure.trim_bandwidths(line, [343e6, 220e6], product, 600e-6 * 220e6)
        self.assertAlmostEqual(low[0] / (380e-6 * 343e6), 1)

    def test_trim_bandwidth_of_the_design_filter(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
        import loop_gain
        line = {code: 160e-6 + 20e-6 * code for code in range(32)}
        bandwidth = lambda icp, kvco: loop_gain.crossover(icp, kvco, 32, 8e3, 30e-12, 0.2e-12, 1e3, 0.6e-12, 5e-9)[0]
        low, high = measure.trim_bandwidths(line, [220e6], bandwidth, 600e-6 * 220e6)
        self.assertEqual(low, high)
        self.assertAlmostEqual(low[0] / 1e6, 5.05, delta=0.05)
        self.assertEqual(low[2], 22)

        # the bench takes its low row at the heaviest QVCO load on c3
        loaded = lambda icp, kvco: loop_gain.crossover(icp, kvco, 32, 8e3, 30e-12, 0.2e-12, 1e3, 0.754e-12, 5e-9)[0]
        heavy, _ = measure.trim_bandwidths(line, [220e6], loaded, 600e-6 * 220e6)
        self.assertAlmostEqual(heavy[0] / 1e6, 4.98, delta=0.02)

    def test_trim_bandwidths_need_a_table_and_gains(self):
        line = {code: 160e-6 + 20e-6 * code for code in range(32)}
        product = lambda icp, kvco: icp * kvco
        with self.assertRaises(measure.MeasureError):
            measure.trim_bandwidths({code: value for code, value in line.items() if code != 31}, [300e6], product, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.trim_bandwidths({**line, 11: float("nan")}, [300e6], product, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.trim_bandwidths(line, [], product, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.trim_bandwidths(line, [300e6, float("nan")], product, 1.0)


class Slots(unittest.TestCase):
    def test_urgent_run_takes_the_next_free_slot(self):
        slots = measure.Slots(1)
        order, started = [], threading.Event()

        def hold():
            with slots:
                started.set()
                time.sleep(0.2)

        def take(name):
            with slots:
                order.append(name)

        holder = threading.Thread(target=hold)
        holder.start()
        started.wait()
        waiting = [threading.Thread(target=take, args=("first",)),
                   threading.Thread(target=lambda: slots.ranked(0, lambda: take("urgent"))),
                   threading.Thread(target=take, args=("second",))]
        for thread in waiting:
            thread.start()
            time.sleep(0.03)
        for thread in [holder] + waiting:
            thread.join()
        self.assertEqual(order, ["urgent", "first", "second"])

    def test_never_more_than_its_count(self):
        slots = measure.Slots(2)
        lock, running, most = threading.Lock(), [0], [0]

        def run():
            with slots:
                with lock:
                    running[0] += 1
                    most[0] = max(most[0], running[0])
                time.sleep(0.02)
                with lock:
                    running[0] -= 1

        threads = [threading.Thread(target=run) for _ in range(6)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        self.assertEqual(most[0], 2)


class RunTimes(unittest.TestCase):
    def test_child_cpu_and_output(self):
        busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nprint('done = 1')"
        result = measure.timed("busy", [sys.executable, "-c", busy], os.getcwd())
        self.assertEqual(result.returncode, 0)
        self.assertIn("done = 1", result.stdout)
        cpu, wall = measure.RUN_TIMES["busy"]
        self.assertGreater(cpu, 0.25)
        self.assertLess(cpu, 1.5)
        self.assertGreaterEqual(wall, cpu * 0.5)

    def test_failed_child_keeps_its_status(self):
        result = measure.timed("failing", [sys.executable, "-c", "import sys; sys.stderr.write('bad'); sys.exit(3)"],
                               os.getcwd())
        self.assertEqual(result.returncode, 3)
        self.assertEqual(result.stderr, "bad")


class Waveforms(unittest.TestCase):
    def test_overlap_of_known_pulses(self):
        time = numpy.arange(0, 50e-9, 1e-12)
        phase = numpy.mod(time, 5e-9)
        up = numpy.where(phase < 300e-12, 1.2, 0.0)
        down = numpy.where((phase > 100e-12) & (phase < 400e-12), 1.2, 0.0)
        self.assertAlmostEqual(measure.overlap(time, up, down, 0.6, 10e-9) * 1e12, 200, delta=2)
        self.assertAlmostEqual(measure.overlap(time, down, up, 0.6, 10e-9) * 1e12, 200, delta=2)

    def test_tone_amplitude_on_a_ramp(self):
        time = numpy.linspace(0, 100e-9, 20001)
        value = 0.57 + 1e5 * time + 2e-3 * numpy.sin(2 * math.pi * 200e6 * time + 0.3) + 1e-3 * numpy.sin(2 * math.pi * 400e6 * time)
        self.assertAlmostEqual(measure.tone(time, value, 200e6, 20e-9), 2e-3, delta=2e-5)

    def test_spur_of_known_fm(self):
        # beta = 343e6 * 1e-3 / 200e6, sideband beta / 2
        self.assertAlmostEqual(measure.spur_dbc(343e6, 1e-3), 20 * math.log10(343e3 / 400e6), places=9)
        self.assertAlmostEqual(measure.spur_dbc(343e6, 1e-3), -61.335, delta=0.001)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(343e6, 0)

    def test_settling_of_an_exponential(self):
        time = numpy.linspace(0, 1e-6, 5001)
        value = 0.37 + 0.4 * numpy.exp(-time / 60e-9)
        self.assertAlmostEqual(measure.settling(time, value, 0.37) * 1e9, 60, delta=0.5)
        rising = 0.77 - 0.4 * numpy.exp(-time / 60e-9)
        self.assertAlmostEqual(measure.settling(time, rising, 0.77) * 1e9, 60, delta=0.5)
        with self.assertRaises(measure.MeasureError):
            measure.settling(time, 0.37 + 0.4 * numpy.exp(-time / 5e-6), 0.37)

    def test_frequency_and_delay(self):
        time = numpy.linspace(0, 10e-9, 100001)
        drive = numpy.sin(2 * math.pi * 6.4e9 * time)
        self.assertAlmostEqual(measure.frequency(time, drive, 1e-9) / 6.4e9, 1, places=5)
        late = numpy.sin(2 * math.pi * 6.4e9 * (time - 30e-12))
        self.assertAlmostEqual(measure.edge_delay(time, drive, late, 0.0, 1e-9) * 1e12, 30, delta=0.1)
        with self.assertRaises(measure.MeasureError):
            measure.frequency(time, 0 * drive - 1, 1e-9)

    def test_slope(self):
        self.assertAlmostEqual(measure.slope([1.15, 1.25], [10e-12, 8e-12]), -20e-12)
        with self.assertRaises(measure.MeasureError):
            measure.slope([1.2, 1.2], [1, 2])


class SupplyJitter(unittest.TestCase):
    def test_open_loop_vco_alone(self):
        # no loop: time error amplitude kvdd A / (2 pi fm f0), largest at the lowest fm
        vco, total = measure.supply_jitter(15e6, 0.0, 10e-3, lambda f: 0.0)
        self.assertAlmostEqual(vco, 2 * 15e6 * 10e-3 / (2 * math.pi * 1e6 * 6.4e9), delta=1e-16)
        self.assertAlmostEqual(total, vco)

    def test_buffer_adds_and_sign_matters_through_the_loop(self):
        strong = lambda f: 1e6 / (1j * f) * 100
        vco, total = measure.supply_jitter(15e6, 100e-12, 10e-3, strong)
        self.assertLess(vco, 1e-13)
        self.assertAlmostEqual(total, 2e-12, delta=1e-13)
        # without a loop the vco's error lags the ripple by 90 degrees, so either buffer sign gives the same pp
        _, plus = measure.supply_jitter(15e6, 100e-12, 10e-3, lambda f: 0.0, low=1e6, high=1e6, points=1)
        _, minus = measure.supply_jitter(15e6, -100e-12, 10e-3, lambda f: 0.0, low=1e6, high=1e6, points=1)
        self.assertAlmostEqual(plus, minus)
        vco_only = 15e6 * 10e-3 / (2 * math.pi * 1e6 * 6.4e9)
        self.assertAlmostEqual(plus, 2 * math.hypot(vco_only, 1e-12), delta=1e-16)


class Tuning(unittest.TestCase):
    def test_band_search_finds_nearest(self):
        table = {band: 7.0e9 - band * 75e6 for band in range(16)}
        band, probed = measure.band_search(table.get)
        self.assertEqual(band, 8)
        self.assertIn(8, probed)
        table = {band: 7.0e9 - band * 75e6 - 50e6 for band in range(16)}
        self.assertEqual(measure.band_search(table.get)[0], 7)

    def test_band_search_over_targets_across_every_band(self):
        for offset in range(-40, 41):
            centre = 6.4e9 * (1 + 0.011 * 7.5) * (1 + offset * 0.0025)
            table = {band: centre * (1 - 0.011 * band) for band in range(16)}
            band, probed = measure.band_search(table.get)
            self.assertEqual(band, min(range(16), key=lambda code: abs(table[code] - 6.4e9)))
            self.assertLessEqual(len(probed), 6)

    def test_band_search_in_rounds_picks_as_the_serial_search(self):
        for offset in range(-40, 41, 3):
            centre = 6.4e9 * (1 + 0.011 * 7.5) * (1 + offset * 0.0025)
            table = {band: centre * (1 - 0.011 * band) for band in range(16)}
            serial, _ = measure.band_search(table.get)
            together, probed = measure.band_search(table.get, workers=3)
            self.assertEqual(together, serial)
            self.assertLessEqual(len(probed), 8)
        self.assertEqual(measure.band_search(lambda code: 7e9 - code * 1e6, workers=3)[0], 15)
        self.assertEqual(measure.band_search(lambda code: 5e9 - code * 1e6, workers=3)[0], 0)

    def test_short_runs_that_read_high_pick_as_the_long_runs(self):
        bias = [5e6 + 10e6 * ((band * 7) % 5) / 4 for band in range(16)]
        for offset in range(-40, 41):
            centre = 6.4e9 * (1 + 0.011 * 7.5) * (1 + offset * 0.0025)
            table = {band: centre * (1 - 0.011 * band) for band in range(16)}
            short = {band: table[band] + bias[band] for band in range(16)}
            for workers in (1, 3):
                band, probed = measure.band_search(short.get, workers=workers, final_of=table.get)
                self.assertEqual(band, min(range(16), key=lambda code: abs(table[code] - 6.4e9)))
                self.assertEqual(probed[band], table[band])

    def test_final_runs_only_on_the_last_two(self):
        table = {band: 7.0e9 - band * 75e6 for band in range(16)}
        final = []
        band, probed = measure.band_search(lambda code: table[code] + 20e6, final_of=lambda code: final.append(code) or table[code])
        self.assertEqual(band, 8)
        self.assertEqual(sorted(final), [8, 9])
        self.assertEqual(probed[9], table[9])
        self.assertEqual(probed[7], table[7] + 20e6)

    def test_band_search_in_rounds_passes_a_failed_run_on(self):
        def frequency_of(band):
            if band == 3:
                raise measure.MeasureError("no oscillation")
            return 7e9 - band * 75e6
        with self.assertRaises(measure.MeasureError):
            measure.band_search(frequency_of, target=6.9e9, workers=3)

    def test_run_together_keeps_the_order(self):
        self.assertEqual(measure.run_together([lambda: 3, lambda: 1, lambda: 2], 2), [3, 1, 2])

    def test_band_search_clamps_at_the_edges(self):
        self.assertEqual(measure.band_search(lambda code: 7e9 - code * 1e6)[0], 15)
        self.assertEqual(measure.band_search(lambda code: 5e9 - code * 1e6)[0], 0)

    def test_lock_point_of_a_parabola(self):
        curve = lambda v: 6.2e9 + 400e6 * v - 50e6 * v * v
        points = [(v, curve(v)) for v in (0.37, 0.57, 0.77)]
        vtune, gain = measure.lock_point(points[::-1])
        self.assertAlmostEqual(curve(vtune) / 6.4e9, 1, places=9)
        self.assertAlmostEqual(gain, 400e6 - 100e6 * vtune, delta=1)

    def test_lock_point_out_of_reach_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_point([(0.37, 6.0e9), (0.57, 6.05e9), (0.77, 6.1e9)])
        with self.assertRaises(measure.MeasureError):
            measure.lock_point([(0.37, 6.0e9), (0.37, 6.05e9), (0.77, 6.1e9)])


if __name__ == "__main__":
    unittest.main()


class CompleteTable(unittest.TestCase):
    points = [(0.35, 6.30e9), (0.57, 6.40e9), (0.79, 6.46e9)]

    def test_lock_band_kept_and_others_scaled(self):
        mids = {7: 6.40e9, 3: 6.80e9, 5: 6.60e9, 6: 6.50e9}
        table, estimated = measure.complete_table(mids, 0.57, 7, self.points)
        rows = {(band, v): f for band, v, f in table}
        self.assertEqual(len(table), 48)
        self.assertEqual(rows[7, 0.35], 6.30e9)
        self.assertAlmostEqual(rows[3, 0.57], 6.80e9, delta=1)
        self.assertAlmostEqual(rows[3, 0.79] / rows[3, 0.57], 6.46 / 6.40, places=9)
        self.assertNotIn(3, estimated)

    def test_bands_off_the_path_interpolate_and_extrapolate(self):
        mids = {7: 6.40e9, 3: 6.80e9}
        table, estimated = measure.complete_table(mids, 0.57, 7, self.points)
        rows = {(band, v): f for band, v, f in table}
        self.assertAlmostEqual(rows[5, 0.57], 6.60e9, delta=1)
        self.assertAlmostEqual(rows[9, 0.57], 6.20e9, delta=1)
        self.assertAlmostEqual(rows[0, 0.57], 7.10e9, delta=1)
        self.assertEqual(estimated, [0, 1, 2, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14, 15])

    def test_missing_lock_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.complete_table({3: 6.8e9, 5: 6.6e9}, 0.57, 7, self.points)
        with self.assertRaises(measure.MeasureError):
            measure.complete_table({7: 6.4e9}, 0.57, 7, self.points)


class PumpLine(unittest.TestCase):
    def test_ends_and_middle(self):
        self.assertAlmostEqual(measure.icp_at(180e-6, 800e-6, 0), 180e-6)
        self.assertAlmostEqual(measure.icp_at(180e-6, 800e-6, 31), 800e-6)
        self.assertAlmostEqual(measure.icp_at(180e-6, 800e-6, 11), 400e-6)

    def test_code_outside_fails(self):
        for code in (-1, 32):
            with self.assertRaises(measure.MeasureError):
                measure.icp_at(180e-6, 800e-6, code)


class Correction(unittest.TestCase):
    def test_sign_of_the_correction(self):
        self.assertAlmostEqual(measure.correction([50e-12, 40e-12, 20e-12, -10e-12, 5e-12], 2), 40e-12)
        self.assertAlmostEqual(measure.correction([-50e-12, -30e-12, -20e-12], 1), 30e-12)
        self.assertAlmostEqual(measure.correction([50e-12, 60e-12, 70e-12], 2), -20e-12)

    def test_largest_tail_error_in_either_order(self):
        self.assertAlmostEqual(measure.correction([50e-12, 0.0, 5e-12, -15e-12], 2), 35e-12)
        self.assertAlmostEqual(measure.correction([50e-12, 0.0, -15e-12, 5e-12], 2), 35e-12)

    def test_no_start_ahead_of_the_tail_fails(self):
        for errors, tail in (([50e-12, 1e-12], 2), ([], 1), ([50e-12, 1e-12], 0)):
            with self.assertRaises(measure.MeasureError):
                measure.correction(errors, tail)


class ResponseDifference(unittest.TestCase):
    def test_known_difference_in_either_cycle(self):
        transistor = [50e-12, 30e-12, 10e-12]
        self.assertAlmostEqual(measure.response_difference(transistor, [50e-12, 20e-12, 10e-12]), 0.2)
        self.assertAlmostEqual(measure.response_difference(transistor, [50e-12, 30e-12, 15e-12]), 0.1)
        self.assertAlmostEqual(measure.response_difference([-50e-12, -30e-12], [-50e-12, -40e-12]), 0.2)

    def test_unequal_or_empty_fails(self):
        for transistor, model in (([], []), ([50e-12], [50e-12, 1e-12]), ([0.0, 1e-12], [0.0, 1e-12])):
            with self.assertRaises(measure.MeasureError):
                measure.response_difference(transistor, model)


class StepDifference(unittest.TestCase):
    def test_known_difference_over_the_peak(self):
        transistor = [0.0, -8e-12, -20e-12, -10e-12]
        self.assertAlmostEqual(measure.step_difference(transistor, [0.0, -4e-12, -15e-12, -10e-12]), 0.25)
        self.assertAlmostEqual(measure.step_difference(transistor, [0.0, -8e-12, -20e-12, -20e-12]), 0.5)
        self.assertAlmostEqual(measure.step_difference([0.0, 10e-12], [0.0, -10e-12]), 2.0)

    def test_peak_keeps_sign_and_cycle(self):
        self.assertEqual(measure.peak([1e-12, -5e-12, 4e-12]), (-5e-12, 2))
        self.assertEqual(measure.peak([1e-12, 4e-12, -5e-12]), (-5e-12, 3))
        self.assertEqual(measure.peak([-4e-12, 5e-12]), (5e-12, 2))

    def test_unequal_flat_or_garbled_fails(self):
        for transistor, model in (([], []), ([0.0, 1e-12], [0.0]), ([0.0, 0.0], [0.0, 1e-12]),
                                  ([0.0, 1e-12], [0.0, float("nan")]), ([float("nan"), 1e-12], [0.0, 1e-12])):
            with self.assertRaises(measure.MeasureError):
                measure.step_difference(transistor, model)


class RampCapacitance(unittest.TestCase):
    F0 = 6.4e9
    RATE = 20e-3 / 1e-9
    CORNERS = (3.5e-9, 4.5e-9, 5.5e-9, 6.5e-9)

    def trace(self, capacitance, ripple=4e-3):
        step = 1 / (self.F0 * 200)
        time = numpy.arange(0, 6.7e-9, step)
        slope = numpy.select([(time >= a) & (time < b) for a, b in zip(self.CORNERS, self.CORNERS[1:])],
                             [self.RATE, -self.RATE, self.RATE], 0.0)
        phase = 2 * math.pi * self.F0 * time
        # the varactors' ripple at twice the tank frequency, some fundamental, leakage and a drift
        current = (capacitance * slope + ripple * numpy.sin(2 * phase + 0.7) + 0.1 * ripple * numpy.sin(phase)
                   + 1e-6 + 2e-6 * time / 1e-9)
        edges = measure.crossings(time, numpy.sin(phase), 0.0, 3.5e-9)
        windows = [(a + 0.1e-9, b - 0.1e-9, sign) for a, b, sign in zip(self.CORNERS, self.CORNERS[1:], (1, -1, 1))]
        return time, current, edges, windows

    def test_known_load(self):
        time, current, edges, windows = self.trace(0.5e-12)
        found = measure.ramp_capacitance(time, current, edges, windows, self.RATE)
        self.assertAlmostEqual(found / 0.5e-12, 1, delta=0.02)

    def test_swapped_sign_fails(self):
        time, current, edges, windows = self.trace(0.5e-12)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(time, -current, edges, windows, self.RATE)

    def test_short_or_broken_input_fails(self):
        time, current, edges, windows = self.trace(0.5e-12)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(time, current, edges[:5], windows, self.RATE)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(time, current[:-1], edges, windows, self.RATE)
        current[100] = numpy.nan
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(time, current, edges, windows, self.RATE)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(time, current, edges, windows[:2], self.RATE)


class SignoffSetup(unittest.TestCase):
    ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": os.path.join(CASES, "netlist_cells.spice"),
                   "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.14", "PDK_ROOT": "/kit"}

    def setup_with(self, cell, **changes):
        saved = dict(os.environ)
        os.environ.update(self.ENVIRONMENT)
        for name, value in changes.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        try:
            return measure.signoff_setup(cell, LookupError)
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_defined_cell_needs_no_include(self):
        setup = self.setup_with("sg13g2_inv_1")
        self.assertEqual(setup["extra"], "")
        self.assertEqual((setup["folder"], setup["vdd"]), ("run", 1.14))

    def test_cell_only_used_takes_the_kit_cells(self):
        setup = self.setup_with("sg13g2_nor3_1")
        self.assertEqual(setup["extra"], '.include "/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')

    def test_missing_variable_raises_the_bench_error(self):
        with self.assertRaises(LookupError):
            self.setup_with("sg13g2_inv_1", PDK_ROOT=None)
        with self.assertRaises(LookupError):
            self.setup_with("sg13g2_inv_1", SIGNOFF_NETLIST=None)
        with self.assertRaises(LookupError):
            self.setup_with("sg13g2_inv_1", SIGNOFF_VDD="high")
