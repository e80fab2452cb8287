import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "stress")
DECK = "stress cases\nvsupply vdd 0 1.2\nxtop vdd 0 i_p i_n top\n.end\n"


def cells(name="cells.spice"):
    with open(os.path.join(CASES, name)) as handle:
        return stress.library([handle.read()])


def terminals(drain, gate, source, bulk="0"):
    return {"d": drain, "g": gate, "s": source, "b": bulk}


class Flattening(unittest.TestCase):
    def test_devices_and_net_names(self):
        found = {path: (model, nets) for path, model, nets in stress.instance_devices(DECK, cells(), "xtop")}
        self.assertEqual(found, {
            "xtop.xinv.xn0": ("sg13_lv_nmos", terminals("xtop.nb", "xtop.b", "0")),
            "xtop.xinv.xp0": ("sg13_lv_pmos", terminals("xtop.nb", "xtop.b", "vdd", "vdd")),
            "xtop.xbank.xsw": ("sg13_lv_nmos", terminals("xtop.xbank.na", "xtop.b", "xtop.xbank.nb")),
            "xtop.xpair": ("sg13_lv_nmos", terminals("i_p", "i_n", "0")),
            "xtop.xdiv.x0": ("sg13_lv_nmos", terminals("xtop.xdiv.tail", "i_p", "0")),
        })

    def test_unknown_model_fails(self):
        with self.assertRaisesRegex(stress.StressError, "nokit_nmos"):
            stress.instance_devices(DECK, cells("unknown_model.spice"), "xtop")

    def test_element_of_unknown_kind_fails(self):
        with self.assertRaisesRegex(stress.StressError, "d1"):
            stress.instance_devices(DECK, cells("bare_element.spice"), "xtop")

    def test_port_count_mismatch_fails(self):
        with self.assertRaises(stress.StressError):
            stress.instance_devices("stress cases\nxtop vdd 0 i_p top\n", cells(), "xtop")

    def test_missing_instance_fails(self):
        with self.assertRaises(stress.StressError):
            stress.instance_devices(DECK, cells(), "xother")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(stress.StressError):
            stress.subcircuits(".subckt top a b\nxm a b 0 0 sg13_lv_nmos\n")

    def test_unmatched_path_is_counted_as_other(self):
        self.assertEqual(stress.device_class("xqvco.xnew_level.xm1"), stress.OTHER)
        self.assertEqual(stress.device_class("xqvco.xcore_i.xbd3.xsw"), "bank switches, drain winding")


class Pairs(unittest.TestCase):
    device = [("xm", "sg13_lv_nmos", terminals("d", "g", "s"))]

    def test_worst_pair_in_both_orders(self):
        drain_higher = stress.stress(self.device, {"d": [0.2, 1.5, 0.0], "g": [1.0, 0.3, 1.1], "s": [0.0, 0.0, 0.0]})
        gate_higher = stress.stress(self.device, {"d": [0.2, 0.0, 0.0], "g": [1.0, 0.3, 1.3], "s": [0.4, 0.4, 0.4]})
        volts, high, low = drain_higher["xm"]["gate"]
        self.assertAlmostEqual(volts, 1.2)
        self.assertEqual((high, low), ("d", "g"))
        volts, high, low = gate_higher["xm"]["gate"]
        self.assertAlmostEqual(volts, 1.3)
        self.assertEqual((high, low), ("g", "d"))

    def test_drain_source_apart_from_gate(self):
        found = stress.stress(self.device, {"d": [0.0, 1.4], "g": [0.6, 0.6], "s": [0.0, 0.0]})["xm"]
        self.assertAlmostEqual(found["gate"][0], 0.8)
        self.assertEqual(found["gate"][1:], ("d", "g"))
        self.assertAlmostEqual(found["drain"][0], 1.4)
        self.assertEqual(found["drain"][1:], ("d", "s"))

    def test_source_above_drain(self):
        found = stress.stress(self.device, {"d": [0.1, 0.2], "g": [0.1, 0.1], "s": [0.9, 0.3]})["xm"]
        self.assertAlmostEqual(found["drain"][0], 0.8)
        self.assertEqual(found["drain"][1:], ("s", "d"))

    def test_missing_waveform_fails(self):
        with self.assertRaisesRegex(stress.StressError, "no waveform of s"):
            stress.stress(self.device, {"d": [0.0, 1.0], "g": [0.5, 0.5]})

    def test_not_a_number_fails(self):
        with self.assertRaises(stress.StressError):
            stress.stress(self.device, {"d": [0.0, math.nan], "g": [0.5, 0.5], "s": [0.0, 0.0]})

    def test_unequal_lengths_fail(self):
        with self.assertRaises(stress.StressError):
            stress.stress(self.device, {"d": [0.0, 1.0, 0.0], "g": [0.5, 0.5], "s": [0.0, 0.0]})

    def test_worst_over_bands(self):
        runs = {0: {"xm": {"gate": (1.2, "d", "g"), "drain": (0.5, "d", "s")}},
                15: {"xm": {"gate": (0.9, "g", "s"), "drain": (0.7, "s", "d")}}}
        found = stress.merge(runs)
        self.assertEqual(found["xm", "gate"], ((1.2, "d", "g"), 0))
        self.assertEqual(found["xm", "drain"], ((0.7, "s", "d"), 15))


class Swing(unittest.TestCase):
    def tank(self, growth=0.0, amplitude=0.9):
        time = numpy.arange(0, 8e-9, 1 / (6.4e9 * 200))
        return time, amplitude * (1 + growth * time / 8e-9) * numpy.sin(2 * math.pi * 6.4e9 * time)

    def test_settled_swing(self):
        amplitude, drift = stress.swing(*self.tank(), 6e-9)
        self.assertAlmostEqual(amplitude, 0.9, delta=0.002)
        self.assertLess(drift, 0.001)

    def test_growing_swing_fails(self):
        with self.assertRaisesRegex(stress.StressError, "not settled"):
            stress.swing(*self.tank(growth=0.2), 6e-9)

    def test_stopped_tank_fails(self):
        with self.assertRaisesRegex(stress.StressError, "did not start"):
            stress.swing(*self.tank(amplitude=0.01), 6e-9)
