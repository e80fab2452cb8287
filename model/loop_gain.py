#!/usr/bin/env python3
"""Open-loop gain of the charge-pump loop with the third-order filter solved as one network."""

import argparse
import cmath
import math


def filter_impedance(s, r1, c1, c2, r3, c3):
    """vtune over pump current: R1-C1 and C2 at the pump node, R3 into C3 at vtune, C3 loading R1 through R3."""
    y_node = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    divider = (1 / (s * c3)) / (r3 + 1 / (s * c3))
    return divider / y_node


def load_ratio(f, load, r1, c1, c2, r3, c3):
    """Magnitude of vtune's response to pump current at f with load added to c3, over the filter's own."""
    s = 2j * math.pi * f
    return abs(filter_impedance(s, r1, c1, c2, r3, c3 + load) / filter_impedance(s, r1, c1, c2, r3, c3))


def open_loop(f, icp, kvco, n, r1, c1, c2, r3, c3, t_ref):
    """Pump current over 2 pi, filter, VCO integrator, divider, and half a reference period of sampling lag."""
    s = 2j * math.pi * f
    return icp / (2 * math.pi) * filter_impedance(s, r1, c1, c2, r3, c3) * 2 * math.pi * kvco / s / n * cmath.exp(-s * t_ref / 2)


def crossover(icp, kvco, n, r1, c1, c2, r3, c3, t_ref, low=1e4, high=1e9):
    """Unity-gain frequency and phase margin in degrees, by bisection on |G| in log frequency."""
    gain = lambda f: abs(open_loop(f, icp, kvco, n, r1, c1, c2, r3, c3, t_ref))
    if not gain(low) > 1 > gain(high):
        raise ValueError("the gain does not cross unity between the search limits")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    f_unity = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(open_loop(f_unity, icp, kvco, n, r1, c1, c2, r3, c3, t_ref)))
    return f_unity, 180 + phase


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--icp", type=float, default=600e-6)
    parser.add_argument("--kvco", type=float, default=220e6)
    parser.add_argument("--n", type=float, default=32)
    parser.add_argument("--r1", type=float, default=8e3)
    parser.add_argument("--c1", type=float, default=30e-12)
    parser.add_argument("--c2", type=float, default=0.2e-12)
    parser.add_argument("--r3", type=float, default=1e3)
    parser.add_argument("--c3", type=float, default=0.6e-12)
    parser.add_argument("--t-ref", type=float, default=5e-9)
    a = parser.parse_args()
    f_unity, margin = crossover(a.icp, a.kvco, a.n, a.r1, a.c1, a.c2, a.r3, a.c3, a.t_ref)
    print(f"loop_bandwidth_mhz = {f_unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
