"""Closed-loop phase-noise budget by source, integrated into rms jitter.

Every spectrum is single-sided phase noise at the VCO output in rad^2/Hz, so L(f) in dBc/Hz is half of it.
ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate.
"""

import csv
import math

import numpy

BOLTZMANN = 1.380649e-23
LOW, HIGH = 10e3, 100e6


class BudgetError(Exception):
    pass


def offsets(low=LOW, high=HIGH, points=400):
    return numpy.geomspace(low, high, points)


def integrate(frequencies, spectrum):
    """Integral of a spectrum given on rising frequencies, trapezoidal in log-log so power laws come out exact."""
    f, s = numpy.asarray(frequencies, float), numpy.asarray(spectrum, float)
    if len(f) < 2 or len(f) != len(s) or numpy.any(numpy.diff(f) <= 0) or numpy.any(f <= 0):
        raise BudgetError("the frequencies must be positive and rising, one for each value")
    if numpy.any(~numpy.isfinite(s)) or numpy.any(s < 0):
        raise BudgetError("the spectrum has a negative or missing value")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def jitter(frequencies, spectrum, carrier):
    """rms time jitter in seconds of a phase spectrum at the carrier frequency."""
    if not carrier > 0:
        raise BudgetError("the carrier frequency must be positive")
    return math.sqrt(integrate(frequencies, spectrum)) / (2 * math.pi * carrier)


def high_pass(open_loop, f):
    """1 / (1 + G), the shaping of noise that enters at the VCO."""
    return 1 / (1 + open_loop(f))


def low_pass(open_loop, f):
    """G / (1 + G), the shaping of noise that enters at the phase detector, before the divide ratio."""
    gain = open_loop(f)
    return gain / (1 + gain)


def filter_transimpedance(s, r1, c1, c2, r3, c3, branch):
    """vtune over a noise current across one resistor of the filter, by nodal analysis of its three nodes.

    branch 'pump' injects at the pump node, 'r1' across R1 (into the pump node), 'r3' across R3 (into the pump node).
    """
    admittance = numpy.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                              [-1 / r1, s * c1 + 1 / r1, 0],
                              [-1 / r3, 0, s * c3 + 1 / r3]], dtype=complex)
    inject = {"pump": [1, 0, 0], "r1": [1, -1, 0], "r3": [1, 0, -1]}
    if branch not in inject:
        raise BudgetError(f"no filter branch {branch}")
    return numpy.linalg.solve(admittance, numpy.array(inject[branch], dtype=complex))[2]


def pump_noise(frequencies, current_psd, icp, divide, open_loop):
    """Pump current noise (A^2/Hz, already scaled by its on-time) referred to the output phase."""
    return [current_psd(f) * (2 * math.pi * divide / icp) ** 2 * abs(low_pass(open_loop, f)) ** 2 for f in frequencies]


def filter_noise(frequencies, elements, kvco, temperature, open_loop):
    """Thermal noise of R1 and R3 through the filter into the VCO, shaped by the loop."""
    spectrum = []
    for f in frequencies:
        s = 2j * math.pi * f
        total = 0.0
        for branch, resistor in (("r1", elements["r1"]), ("r3", elements["r3"])):
            current = 4 * BOLTZMANN * temperature / resistor
            vtune = abs(filter_transimpedance(s, elements["r1"], elements["c1"], elements["c2"],
                                              elements["r3"], elements["c3"], branch)) ** 2 * current
            total += vtune * (kvco / f) ** 2
        spectrum.append(total * abs(high_pass(open_loop, f)) ** 2)
    return spectrum


def vco_noise(frequencies, gamma_rms, current_psd, q_max, open_loop):
    """Free-running phase noise from the impulse sensitivity, Gamma_rms^2 i^2 / (q_max^2 (2 pi f)^2), shaped by the loop."""
    return [gamma_rms ** 2 * current_psd / (q_max ** 2 * (2 * math.pi * f) ** 2) * abs(high_pass(open_loop, f)) ** 2
            for f in frequencies]


def cyclostationary(gammas, densities):
    """Effective Gamma and mean density of a noise current whose density follows the cycle, for vco_noise.

    Both are sampled at equal steps of phase over one cycle. The effective Gamma squared times the mean density
    is the mean of Gamma(x)^2 i^2(x) over the cycle.
    """
    g, s = numpy.asarray(gammas, float), numpy.asarray(densities, float)
    if len(g) < 4 or len(g) != len(s):
        raise BudgetError("the cycle needs four points or more, with a Gamma and a density at each")
    if numpy.any(~numpy.isfinite(g)) or numpy.any(~numpy.isfinite(s)) or numpy.any(s < 0) or not numpy.mean(s) > 0:
        raise BudgetError("a Gamma or a density is missing or negative")
    mean = float(numpy.mean(s))
    return math.sqrt(float(numpy.mean(g ** 2 * s)) / mean), mean


def dbc(spectrum):
    """L(f) in dBc/Hz of single-sided phase spectra in rad^2/Hz."""
    values = numpy.asarray(spectrum, float)
    if numpy.any(~(values > 0)):
        raise BudgetError("a phase spectrum must be positive to read in dBc/Hz")
    return 10 * numpy.log10(values / 2)


def impulse_sensitivity(phase_shifts, charge, q_max):
    """Gamma at each kick from the phase shift it left (rad), the kick's charge and the tank's charge swing."""
    if not (charge > 0 and q_max > 0) or len(phase_shifts) < 2:
        raise BudgetError("the kicks need a charge, a swing and at least two shifts")
    values = numpy.asarray(phase_shifts, float) * q_max / charge
    return values, float(math.sqrt(numpy.mean(values ** 2)))


def shares(sources, carrier, frequencies):
    """Jitter of each source and their root sum of squares, in seconds."""
    each = {name: jitter(frequencies, spectrum, carrier) for name, spectrum in sources.items()}
    return each, math.sqrt(sum(value ** 2 for value in each.values()))


def write_spectra(path, frequencies, sources, others=None):
    """A CSV of L(f) in dBc/Hz by source at each offset, their sum as total, then other spectra left out of it."""
    names, others = list(sources), others or {}
    total = numpy.sum([numpy.asarray(sources[name], float) for name in names], axis=0)
    columns = [dbc(sources[name]) for name in names] + [dbc(total)] + [dbc(others[name]) for name in others]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + names + ["total"] + list(others))
        for index, f in enumerate(frequencies):
            writer.writerow([f"{f:.6e}"] + [f"{column[index]:.3f}" for column in columns])


def read_spectra(path):
    """Offsets and each source's phase spectrum (rad^2/Hz) from a CSV of write_spectra."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    if len(rows) < 3 or rows[0][:1] != ["offset_hz"] or "total" not in rows[0]:
        raise BudgetError(f"{path} is not a table of offset_hz, the sources and total")
    try:
        values = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise BudgetError(f"{path}: {error}") from None
    if values.shape[1] != len(rows[0]):
        raise BudgetError(f"{path} has rows of another width than its header")
    return values[:, 0], {name: 2 * 10 ** (values[:, index] / 10) for index, name in enumerate(rows[0][1:], 1)}


def worst(paths, carrier):
    """The CSV of write_spectra whose total gives the most jitter, and that jitter in seconds."""
    if not paths:
        raise BudgetError("no spectra to compare")
    found = []
    for path in paths:
        frequencies, spectra = read_spectra(path)
        found.append((jitter(frequencies, spectra["total"], carrier), path))
    value, path = max(found)
    return path, value

