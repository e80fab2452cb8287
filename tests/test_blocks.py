import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import vco_noise  # noqa: E402

PERIOD = 1 / 6.4e9


class KickTimes(unittest.TestCase):
    def test_kicks_step_over_half_a_cycle(self):
        times, stop = blocks.kick_times(PERIOD)
        self.assertEqual(len(times), blocks.KICK_EVENTS + 1)
        self.assertAlmostEqual(times[0], blocks.KICK_FIRST)
        fractions = [((time - times[0]) / PERIOD + 1e-9) % 1.0 for time in times]
        for index in range(blocks.KICK_EVENTS):
            self.assertAlmostEqual(fractions[index], index / (2 * blocks.KICK_EVENTS), places=6)
        self.assertAlmostEqual(fractions[-1], fractions[-2], places=6)
        self.assertGreater(stop - times[-1], blocks.KICK_SETTLE + blocks.KICK_WINDOW - PERIOD)

    def test_kick_phases_give_an_odd_curve(self):
        times, _ = blocks.kick_times(PERIOD)
        phases = numpy.array([2 * math.pi * ((time - times[0]) / PERIOD % 1.0) for time in times[:-1]]) + 0.3
        curve = lambda x: numpy.sin(x) - 0.2 * numpy.cos(3 * x)
        at = numpy.linspace(0, 2 * math.pi, 16, endpoint=False)
        self.assertTrue(numpy.allclose(vco_noise.fourier(phases, curve(phases), at), curve(at)))

    def test_kicks_over_a_third_of_a_cycle_leave_a_gap(self):
        phases = 2 * math.pi * numpy.arange(blocks.KICK_EVENTS) / (3 * blocks.KICK_EVENTS)
        with self.assertRaises(measure.MeasureError):
            vco_noise.fourier(phases, numpy.sin(phases), [0.0])


class SettledStart(unittest.TestCase):
    def test_tanks_start_at_the_level(self):
        line = blocks.settled_start(0.466)
        values = dict(pair.split("=") for pair in line.split()[1:])
        self.assertAlmostEqual(float(values["v(i_p)"]) - float(values["v(i_n)"]), 2 * blocks.TANK_KICK, places=5)
        self.assertAlmostEqual((float(values["v(i_p)"]) + float(values["v(i_n)"])) / 2, 0.466, places=5)
        self.assertEqual(values["v(q_p)"], values["v(q_n)"])


if __name__ == "__main__":
    unittest.main()
