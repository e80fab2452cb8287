import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F_REF = 200e6
N = 32
# a steep tuning line keeps Icp x R1 near 60 mV, so the pump never leaves its compliance
KVCO = 3.43e9
ICP = 100e-6


def second_order_params(r1, c1):
    """A loop whose filter is R1 C1 alone: C2, R3 and C3 put far above the loop, no mismatch, no overlap."""
    return {"f_ref": F_REF, "vdd": 1.2, "vdd_nominal": 1.2, "kvdd": 0.0, "icp0": ICP, "icp31": 2 * ICP,
            "cp_mismatch": 0.0, "pfd_reset": 1e-12, "r1": r1, "c1": c1, "c2": c1 / 1000, "r3": 1.0,
            "c3": 1e-15, "vforce_lo": 0.35, "vforce_mid": 0.57, "vforce_hi": 0.79, "force_r": 2e3}


def linear_tuning():
    return [(band, vtune, N * F_REF + KVCO * (vtune - 0.5)) for band in range(16) for vtune in (0.0, 0.5, 1.0)]


def closed_form(e0, omega_n, zeta, t):
    """e'' + 2 zeta wn e' + wn^2 e = 0 from e0, with e'(0) = -2 zeta wn e0 from the proportional path."""
    omega_d = omega_n * math.sqrt(1 - zeta * zeta)
    return e0 * math.exp(-zeta * omega_n * t) * (math.cos(omega_d * t) - zeta * omega_n / omega_d * math.sin(omega_d * t))


class StepResponse(unittest.TestCase):
    folder = None

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_run_")

    def run_step(self, zeta, start_error):
        omega_n = 2 * math.pi * 1e6
        gain = KVCO * ICP / N
        c1 = gain / omega_n ** 2
        r1 = 2 * zeta * omega_n / gain
        cycles = 300
        errors = run.step_response(second_order_params(r1, c1), linear_tuning(), 8, 0, 0.5, N * F_REF,
                                   start_error, cycles, self.folder, tag=f"step_{zeta}_{start_error}")
        expected = [closed_form(start_error, omega_n, zeta, cycle / F_REF) for cycle in range(cycles)]
        return errors, expected

    def test_matches_second_order_loop(self):
        errors, expected = self.run_step(0.5, 50e-12)
        self.assertAlmostEqual(errors[0], 50e-12, delta=3e-12)
        worst = max(abs(a - b) for a, b in zip(errors, expected))
        self.assertLess(worst, 0.05 * 50e-12)
        # the undershoot of zeta 0.5 is 16% of the start, near 0.4 us
        self.assertLess(min(errors), -0.12 * 50e-12)

    def test_sign_follows_the_start(self):
        errors, expected = self.run_step(0.7, -40e-12)
        self.assertAlmostEqual(errors[0], -40e-12, delta=3e-12)
        worst = max(abs(a - b) for a, b in zip(errors, expected))
        self.assertLess(worst, 0.05 * 40e-12)

    def test_missing_parameter_fails(self):
        params = second_order_params(8e3, 30e-12)
        del params["c3"]
        with self.assertRaises(run.ModelError):
            run.lock_time(params, linear_tuning(), self.folder, tag="missing")

    def test_garbled_parameter_file_fails(self):
        with self.assertRaisesRegex(run.ModelError, "garbled"):
            run.lock_time(os.path.join(CASES, "model_params_garbled.txt"),
                          os.path.join(CASES, "model_tuning_tt.txt"), self.folder, tag="garbled")

    def test_short_tuning_table_fails(self):
        with self.assertRaisesRegex(run.ModelError, "band 5"):
            run.lock_time(os.path.join(CASES, "model_params_tt.txt"),
                          os.path.join(CASES, "model_tuning_two_points.txt"), self.folder, tag="short")

    def test_garbled_output_fails(self):
        with self.assertRaises(run.ModelError):
            run.parse("lock_time_us = soon\n")


if __name__ == "__main__":
    unittest.main()
