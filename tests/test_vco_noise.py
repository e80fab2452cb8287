import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import vco_noise  # noqa: E402

F0 = 6.4e9
STEP = 1 / (F0 * 200)


def tanks(shift=0.0, kick=None, start=0.0, stop=4e-9, lag=0.25, drift=3e15):
    """i and q of two tanks whose frequency falls by drift Hz/s, with a phase step of shift at kick."""
    time = numpy.arange(start, stop, STEP)
    phase = 2 * math.pi * (F0 * time - drift * time ** 2 / 2)
    if kick is not None:
        phase = phase + shift * (time > kick)
    return time, 0.8 * numpy.sin(phase), 0.8 * numpy.sin(phase - 2 * math.pi * lag)


class Crossings(unittest.TestCase):
    def test_quadrature_reads_the_mode(self):
        time, i, q = tanks()
        self.assertAlmostEqual(vco_noise.quadrature(vco_noise.crossings(time, i, q), 1e-9, 3e-9), 0.25, places=3)
        time, i, q = tanks(lag=0.75)
        self.assertAlmostEqual(vco_noise.quadrature(vco_noise.crossings(time, i, q), 1e-9, 3e-9), 0.75, places=3)

    def test_kick_phase(self):
        time, i, q = tanks(drift=0)
        phase, period = vco_noise.kick_phase(vco_noise.crossings(time, i, q), 2.5e-9 + 0.3 / F0)
        self.assertAlmostEqual(phase, 0.3 * 2 * math.pi, places=3)
        self.assertAlmostEqual(period * F0, 1, places=5)


class PhaseStep(unittest.TestCase):
    def steps(self, shift):
        kick = 1.5e-9 + 0.1 / F0
        plus = vco_noise.crossings(*tanks(shift, kick))
        minus = vco_noise.crossings(*tanks(-shift, kick))
        return vco_noise.phase_step(vco_noise.matched(plus, minus, 1 / F0), kick, 1e-9, 0.6e-9, 1 / F0)

    def test_known_step_through_drift(self):
        # an advance of 2 mrad in one run and a lag of 2 mrad in the other is a step of 2 mrad
        self.assertAlmostEqual(self.steps(2e-3) / 2e-3, 1, places=2)
        self.assertAlmostEqual(self.steps(-3e-3) / -3e-3, 1, places=2)

    def test_no_crossings_after_the_kick_fails(self):
        plus = vco_noise.crossings(*tanks(stop=2e-9))
        pairs = vco_noise.matched(plus, plus, 1 / F0)
        with self.assertRaises(measure.MeasureError):
            vco_noise.phase_step(pairs, 1.5e-9, 1e-9, 0.6e-9, 1 / F0)

    def test_crossing_past_the_other_run_in_either_order(self):
        # a phase step of 0.3 rad at 3 ns moves the last crossings past the end of a run cut 0.2 of a cycle later,
        # so the leading run has one crossing of its own there, which must not be matched a cycle away
        stop = 4e-9 + 0.2 / F0
        lead = vco_noise.crossings(*tanks(0.3, 3e-9, stop=stop))
        lag = vco_noise.crossings(*tanks(-0.3, 3e-9, stop=stop))
        self.assertGreater(sum(len(times) for times in lead.values()), sum(len(times) for times in lag.values()))
        for first, second, sign in ((lead, lag, 1), (lag, lead, -1)):
            pairs = vco_noise.matched(first, second, 1 / F0)
            late = numpy.concatenate([difference[times > 3.5e-9] for times, difference in pairs.values()])
            self.assertTrue(numpy.allclose(late * F0 * 2 * math.pi, -sign * 0.6, atol=0.02))

    def test_runs_apart_fail(self):
        plus = vco_noise.crossings(*tanks())
        minus = vco_noise.crossings(*tanks(start=0.4 / F0, stop=4e-9 + 0.4 / F0))
        minus = {fraction: times - 0.4 / F0 for fraction, times in minus.items()}
        with self.assertRaises(measure.MeasureError):
            vco_noise.matched(plus, minus, 1 / F0)


class Tank(unittest.TestCase):
    def test_step_capacitance(self):
        # 16 fC over 3 ps into 400 fF is a 40 mV step on the swing
        time, i, _ = tanks(drift=0)
        start, stop, charge = 2e-9, 2.004e-9, 16e-15
        ramp = numpy.clip((time - start) / (stop - start), 0, 1)
        capacitance = vco_noise.step_capacitance(time, i + charge / 400e-15 * ramp, start, stop, charge)
        self.assertAlmostEqual(capacitance / 400e-15, 1, places=2)
        with self.assertRaises(measure.MeasureError):
            vco_noise.step_capacitance(time, i - charge / 400e-15 * ramp, start, stop, charge)

    def test_samples_and_ratio(self):
        time, i, q = tanks(drift=0)
        values = vco_noise.samples(time, [i, q], 2.5e-9, 1 / F0, 4)
        self.assertAlmostEqual(values[1][0], 0.8, places=3)
        self.assertAlmostEqual(values[1][1], 0.0, places=3)
        self.assertAlmostEqual(values[2][1], 0.8, places=3)
        self.assertAlmostEqual(vco_noise.in_phase_ratio(time, 1.1 * i + 0.3 * q, i, 1e-9, 3e-9, F0), 1.1, places=3)
        with self.assertRaises(measure.MeasureError):
            vco_noise.samples(time, [i], 3.9e-9, 1 / F0, 4)


class Curve(unittest.TestCase):
    PHASES = numpy.linspace(0.3, 0.3 + 2 * math.pi, 10, endpoint=False)

    def test_fourier_series(self):
        odd = lambda x: 0.3 * numpy.sin(x + 0.5) - 0.05 * numpy.cos(3 * x)
        at = numpy.array([0.0, 1.0, 4.0])
        self.assertTrue(numpy.allclose(vco_noise.fourier(self.PHASES, odd(self.PHASES), at), odd(at)))
        # the odd orders need only half a cycle
        half = numpy.linspace(0.1, 3.0, 6)
        self.assertTrue(numpy.allclose(vco_noise.fourier(half, odd(half), at), odd(at)))
        full = lambda x: 0.1 + odd(x) + 0.02 * numpy.sin(2 * x)
        self.assertTrue(numpy.allclose(vco_noise.fourier(self.PHASES, full(self.PHASES), at, (0, 1, 2, 3)), full(at)))

    def test_fourier_needs_the_cycle_covered(self):
        with self.assertRaises(measure.MeasureError):
            vco_noise.fourier(numpy.linspace(0, 1.5, 10), numpy.ones(10), [1.0])
        with self.assertRaises(measure.MeasureError):
            vco_noise.fourier(numpy.linspace(0.1, 3.0, 6), numpy.ones(6), [1.0], (0, 1, 2, 3))
        with self.assertRaises(measure.MeasureError):
            vco_noise.fourier(self.PHASES[:4], numpy.ones(4), [1.0])

    def test_linearity(self):
        shifts = 2 * numpy.sin(self.PHASES) + 0.1
        nearby = self.PHASES[4] + 0.05
        half = (2 * math.sin(nearby) + 0.1) / 2
        self.assertAlmostEqual(vco_noise.linearity(self.PHASES, shifts, nearby, half, 2), 0.0, places=3)
        self.assertAlmostEqual(vco_noise.linearity(self.PHASES, shifts, nearby, half / 2, 2) * 2.1, abs(half), places=2)
        with self.assertRaises(measure.MeasureError):
            vco_noise.linearity(self.PHASES, 0 * shifts, 1.0, 0.0, 2)


if __name__ == "__main__":
    unittest.main()
