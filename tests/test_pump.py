import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402
import waves  # noqa: E402


def charge(delay, zero, up=420e-6, down=380e-6):
    """Net charge of a cycle with fb late by delay: slope up above the zero, down below it."""
    return (delay - zero) * (up if delay > zero else down)


class Secant(unittest.TestCase):
    def test_known_zero_and_slope(self):
        zero = -2e-12
        first, second = (-3e-12, charge(-3e-12, zero)), (-5e-12, charge(-5e-12, zero))
        delay, slope = pump.secant(first, second)
        self.assertAlmostEqual(delay, zero, delta=0.01e-12)
        self.assertAlmostEqual(slope, 380e-6, delta=1e-6)

    def test_order_of_points(self):
        zero = 4e-12
        points = [(5e-12, charge(5e-12, zero)), (9e-12, charge(9e-12, zero))]
        forward = pump.secant(*points)
        backward = pump.secant(*points[::-1])
        self.assertAlmostEqual(forward[0], zero, delta=0.01e-12)
        self.assertAlmostEqual(backward[0], zero, delta=0.01e-12)
        self.assertAlmostEqual(forward[1], 420e-6, delta=1e-6)

    def test_correction_from_third_point(self):
        # a secant across the kink lands off the zero, and the third run's charge corrects it
        zero = -1e-12
        points = [(2e-12, charge(2e-12, zero)), (-3e-12, charge(-3e-12, zero))]
        estimate, slope = pump.secant(*points)
        corrected = estimate - charge(estimate, zero) / slope
        self.assertLess(abs(corrected - zero), abs(estimate - zero))
        self.assertAlmostEqual(corrected, zero, delta=0.05e-12)

    def test_falling_charge_fails(self):
        with self.assertRaises(pump.PumpError):
            pump.secant((0.0, 1e-15), (3e-12, -1e-15))

    def test_same_delay_fails(self):
        with self.assertRaises(pump.PumpError):
            pump.secant((1e-12, 1e-15), (1e-12, 2e-15))


class Probe(unittest.TestCase):
    def test_cancels_charge(self):
        self.assertAlmostEqual(pump.first_probe(-2e-15, 400e-6), 5e-12, delta=1e-16)
        self.assertAlmostEqual(pump.first_probe(4e-15, 400e-6), -10e-12, delta=1e-16)

    def test_small_charge_keeps_minimum_step(self):
        self.assertAlmostEqual(pump.first_probe(0.4e-15, 400e-6), -pump.MIN_PROBE_STEP)
        self.assertAlmostEqual(pump.first_probe(-0.4e-15, 400e-6), pump.MIN_PROBE_STEP)

    def test_no_current_fails(self):
        with self.assertRaises(pump.PumpError):
            pump.first_probe(1e-15, 0.0)


class ZeroSkew(unittest.TestCase):
    def test_known_charge_from_nearest_point(self):
        slope = 330e-6
        near, far = (-2e-12, 4e-15 - 2e-12 * slope), (40e-12, 20e-15)
        for points in ([near, far], [far, near]):
            self.assertAlmostEqual(pump.zero_skew_charge(points, slope), 4e-15, delta=1e-19)

    def test_sign_follows_skew(self):
        # fb late by 3 ps with no charge means the charge at zero skew is negative
        self.assertAlmostEqual(pump.zero_skew_charge([(3e-12, 0.0)], 300e-6), -0.9e-15, delta=1e-19)

    def test_bad_input_fails(self):
        with self.assertRaises(pump.PumpError):
            pump.zero_skew_charge([], 300e-6)
        with self.assertRaises(pump.PumpError):
            pump.zero_skew_charge([(0.0, 1e-15)], -300e-6)


class SourceDelay(unittest.TestCase):
    def test_offset_carried_one_for_one(self):
        # a run at a source delay of -95 ps gave a pin skew of +2 ps, so -12 ps at the pins needs -109 ps
        self.assertAlmostEqual(pump.source_delay(-95e-12, 2e-12, -12e-12), -109e-12, delta=1e-18)
        self.assertAlmostEqual(pump.source_delay(0.0, 95e-12, 0.0), -95e-12, delta=1e-18)


class Figures(unittest.TestCase):
    def test_charge_skew_and_overlap(self):
        found = pump.figures("charge_fc = 3.5\nskew_ps = -12.25\npfd_overlap_ps = 210.5\n")
        self.assertAlmostEqual(found["charge"], 3.5e-15)
        self.assertAlmostEqual(found["skew"], -12.25e-12)
        self.assertAlmostEqual(found["overlap"], 210.5)
        self.assertNotIn("overlap", pump.figures("charge_fc = 1\nskew_ps = 2\n"))

    def test_missing_or_garbled_fails(self):
        for log in ("charge_fc = 1\n", "skew_ps = 2\n", "charge_fc = 1\nskew_ps = x2\n"):
            with self.assertRaises(pump.PumpError):
                pump.figures(log)


class Mismatch(unittest.TestCase):
    def test_sign_and_scale(self):
        self.assertAlmostEqual(pump.mismatch_pct(103, 97), 6.0)
        self.assertAlmostEqual(pump.mismatch_pct(97, 103), -6.0)

    def test_worst_over_codes_and_vout(self):
        vout = [0.35, 0.6, 0.85]
        low_code = (vout, [180, 180, 181], [170, 179, 181])
        high_code = (vout, [790, 791, 780], [790, 791, 800])
        for sweeps in ({0: low_code, 31: high_code}, {31: high_code, 0: low_code}):
            value, code, level = pump.worst_mismatch(sweeps)
            self.assertEqual((code, level), (0, 0.35))
            self.assertAlmostEqual(value, 200 * 10 / 350)
        down_worse = {0: (vout, [100, 100, 100], [101, 100, 100]), 11: (vout, [100, 100, 100], [100, 100, 104])}
        value, code, level = pump.worst_mismatch(down_worse)
        self.assertEqual((code, level), (11, 0.85))
        self.assertLess(value, 0)

    def test_bad_sweeps_fail(self):
        with self.assertRaises(pump.PumpError):
            pump.worst_mismatch({})
        with self.assertRaises(pump.PumpError):
            pump.worst_mismatch({0: ([0.35, 0.6], [100, 100], [100])})
        with self.assertRaises(pump.PumpError):
            pump.worst_mismatch({0: ([0.35], [100], [-100])})

    def test_level_must_be_in_sweep(self):
        self.assertEqual(pump.at_vout([0.35, 0.57, 0.59], [1, 2, 3], 0.57), 2)
        with self.assertRaises(pump.PumpError):
            pump.at_vout([0.35, 0.55, 0.6], [1, 2, 3], 0.57)


class Printed(unittest.TestCase):
    def test_value(self):
        log = "charge_out = 1e-15 from= 1 to= 2\ncharge_fc = -0.4337\n"
        self.assertAlmostEqual(pump.printed(log, "charge_fc"), -0.4337)

    def test_missing_repeated_or_garbled_fails(self):
        for log in ("charge_out = 1e-15\n", "charge_fc = 1\ncharge_fc = 2\n", "charge_fc = nan-ish\n"):
            with self.assertRaises(pump.PumpError):
                pump.printed(log, "charge_fc")


class Rerun(unittest.TestCase):
    """A deck whose operating point source stepping cannot find runs again in ngspice's own order, once."""

    def fake(self, logs):
        decks = []

        def run(command, cwd, capture_output, text):
            with open(command[-1]) as handle:
                decks.append(handle.read())
            log, code = logs[len(decks) - 1]
            return type("Done", (), {"stdout": log, "stderr": "", "returncode": code})()
        return decks, run

    def call(self, logs, deck):
        decks, fake = self.fake(logs)
        real = pump.subprocess.run
        pump.subprocess.run = fake
        try:
            with tempfile.TemporaryDirectory() as folder:
                log = pump.run({"folder": folder}, "charge_0", deck)
        finally:
            pump.subprocess.run = real
        return log, decks

    def test_op_failure_reruns_in_own_order(self):
        failed = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n", 1)
        log, decks = self.call([failed, ("charge_fc = 1.5\n", 0)], f"x\n{pump.CONVERGENCE}\ntran 1p 1n\n")
        self.assertEqual(len(decks), 2)
        self.assertIn(pump.CONVERGENCE, decks[0])
        self.assertNotIn(pump.CONVERGENCE, decks[1])
        self.assertEqual(pump.printed(log, "charge_fc"), 1.5)

    def test_failure_in_own_order_fails(self):
        failed = ("Transient solution failed -\n", 1)
        with self.assertRaises(pump.PumpError):
            self.call([failed, failed], f"x\n{pump.CONVERGENCE}\ntran 1p 1n\n")

    def test_other_failure_is_not_rerun(self):
        with self.assertRaises(pump.PumpError):
            self.call([("Error: meas tran failed!\n", 1)], f"x\n{pump.CONVERGENCE}\ntran 1p 1n\n")


class Decks(unittest.TestCase):
    setup = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice", "extra": ""}

    def test_every_deck_skips_gmin_stepping(self):
        for text in (pump.currents_deck(self.setup, "currents"), pump.charge_deck(self.setup, 0.0, True),
                     pump.charge_deck(self.setup, 0.0, False, reference="sharp"), pump.noise_deck(self.setup)):
            control = text[text.index(".control"):]
            self.assertEqual(control.count(pump.CONVERGENCE), 1)
            self.assertLess(control.index("set num_threads=1"), control.index(pump.CONVERGENCE))

    def test_fb_delay_in_source(self):
        text = pump.charge_deck(self.setup, 12.5e-12, False)
        self.assertIn(f"{pump.FIRST_EDGE + 12.5e-12:.6e}", text)
        self.assertNotIn("pfd_overlap_ps", text)
        self.assertIn('echo "skew_ps', text)

    def test_both_references_hold_the_same_devices(self):
        def devices(text):
            return [line.split()[0] for line in text.splitlines() if line[:1] in ("x", "v", "r")]
        buffer = pump.charge_deck(self.setup, 0.0, False)
        sharp = pump.charge_deck(self.setup, 0.0, False, reference="sharp")
        self.assertEqual(devices(buffer), devices(sharp))
        self.assertIn("xref_buffer ref ref_in", buffer)
        self.assertIn("xref_second_n ref ref_mid", sharp)
        self.assertIn("xref_buffer ref_spare ref_in", sharp)

    def test_unknown_reference_or_loads_fails(self):
        with self.assertRaises(pump.PumpError):
            pump.drive(self.setup, 0.0, "slow_edge")
        with self.assertRaises(pump.PumpError):
            pump.drive(self.setup, 0.0, loads="none")

    def test_loop_loads_clock_four_samplers(self):
        text = pump.charge_deck(self.setup, 0.0, False, loads="samplers")
        self.assertEqual(text.count("sg13g2_dfrbpq_1"), 4)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("xsampler") and " ref " in line]), 4)
        self.assertNotIn("xref_port", text)
        self.assertNotIn("xfb_port", text)
        self.assertIn("xref_port ref_port ref ", pump.charge_deck(self.setup, 0.0, False))


class Sweeps(unittest.TestCase):
    def write(self, folder, code, side, rows):
        with open(os.path.join(folder, f"currents_{code}_{side}.txt"), "w") as handle:
            handle.write("".join(f" {vout} {current} \n" for vout, current in rows))

    def test_lock_point_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 11, "up", [(0.57, 433.2e-6), (0.59, 433.5e-6)])
            self.write(folder, 11, "dn", [(0.57, -433.0e-6), (0.59, -432.9e-6)])
            vout, up, down = pump.read_sweeps(os.path.join(folder, "currents"), (11,))[11]
        self.assertAlmostEqual(pump.at_vout(vout, up, pump.VTUNE_LOCK), 433.2)
        self.assertAlmostEqual(pump.at_vout(vout, down, pump.VTUNE_LOCK), 433.0)

    def test_unequal_or_short_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 11, "up", [(0.57, 1e-4), (0.59, 1e-4)])
            self.write(folder, 11, "dn", [(0.57, -1e-4), (0.61, -1e-4)])
            with self.assertRaises(pump.PumpError):
                pump.read_sweeps(os.path.join(folder, "currents"), (11,))
            self.write(folder, 11, "dn", [(0.57, -1e-4)])
            with self.assertRaises(waves.WaveError):
                pump.read_sweeps(os.path.join(folder, "currents"), (11,))

    def test_lock_sweep_deck(self):
        text = pump.currents_deck(Decks.setup, "currents", (11,), (0.57, 0.59, 0.02))
        self.assertEqual(text.count("dc vout 0.57 0.6 0.02"), 2)
        self.assertEqual(text.count("wrdata"), 2)


class TrimCurrents(unittest.TestCase):
    def test_every_code_and_pair_once(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
        import pump_trim
        text = pump_trim.currents_deck(Decks.setup, 0.5698)
        names = re.findall(r'(?m)^echo "(current_(up|down)_(\d+)) = ', text)
        self.assertEqual(len({name for name, _, _ in names}), 64)
        self.assertEqual(text.count("\nop\n"), 64)
        self.assertIn("vout cpout 0 0.56980", text)
        # code 11 has bits 0, 1 and 3 set, each through an inverter
        control = text[text.index(".control"):]
        block = control[:control.index('echo "current_up_11')]
        block = block[block.rindex('echo "current_down_10'):]
        self.assertEqual(re.findall(r"alter vbit(\d) dc=(\S+)", block),
                         [("0", "0.0"), ("1", "0.0"), ("2", "1.2"), ("3", "0.0"), ("4", "1.2")])
        self.assertIn("alter vswitch_up dc=1.2\nalter vswitch_dn dc=0\nop", block)


if __name__ == "__main__":
    unittest.main()
