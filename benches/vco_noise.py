"""The QVCO's impulse sensitivity from a noiseless kick transient, and its bias points for .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise built from these
figures is an estimate from simulated sensitivities and device noise, not a simulated noise run.
"""

import math

import numpy

import measure

# where each crossing falls in the cycle, counted from i's rising crossing, with q lagging by a quarter
FRACTIONS = {("i", "rising"): 0.0, ("q", "rising"): 0.25, ("i", "falling"): 0.5, ("q", "falling"): 0.75}


def crossings(time, i_diff, q_diff):
    """Rising and falling zero crossings of the two tanks, keyed by their fraction of the cycle."""
    found = {}
    for (tank, direction), fraction in FRACTIONS.items():
        value = numpy.asarray(i_diff if tank == "i" else q_diff, float)
        found[fraction] = numpy.asarray(measure.crossings(time, value if direction == "rising" else -value, 0.0))
    return found


def quadrature(edges, start, stop):
    """Mean fraction of a cycle by which q's rising crossing follows i's, between start and stop."""
    rises = edges[0.0][(edges[0.0] >= start) & (edges[0.0] < stop)]
    if len(rises) < 3:
        raise measure.MeasureError("fewer than three cycles to read the quadrature from")
    period = float(numpy.median(numpy.diff(rises)))
    lags = []
    for rise in rises[:-1]:
        later = edges[0.25][edges[0.25] > rise]
        if len(later):
            lags.append((later[0] - rise) / period % 1.0)
    if not lags:
        raise measure.MeasureError("no q crossing follows an i crossing")
    return float(numpy.mean(lags))


def matched(edges, other, period):
    """Each crossing of one run with the same kind of crossing of another run nearest to it, as (time, difference)."""
    pairs = {}
    for fraction, times in edges.items():
        theirs = other[fraction]
        if len(theirs) < 2:
            raise measure.MeasureError("the other run has too few crossings to match")
        # a run that leads gives one crossing more at an end, which the other run stopped before
        times = times[(times > theirs[0] - period / 2) & (times < theirs[-1] + period / 2)]
        index = numpy.clip(numpy.searchsorted(theirs, times), 1, len(theirs) - 1)
        nearest = numpy.where(numpy.abs(theirs[index - 1] - times) < numpy.abs(theirs[index] - times), index - 1, index)
        difference = times - theirs[nearest]
        if numpy.any(numpy.abs(difference) > period / 4):
            raise measure.MeasureError("the two runs' crossings are more than a quarter cycle apart")
        pairs[fraction] = (times, difference)
    return pairs


def phase_step(pairs, kick, settle, window, period):
    """Phase step (rad, an advance positive) that a kick centred at kick leaves, from runs kicked with opposite charges.

    Both runs drift alike, so half the difference of their crossings is the kicks' delay alone. Its mean over
    window before the kick is taken from its mean over window from settle after it.
    """
    guard = 0.05 * period
    before, after = [], []
    for times, difference in pairs.values():
        before += list(difference[(times >= kick - window) & (times < kick - guard)])
        after += list(difference[(times >= kick + settle) & (times < kick + settle + window - guard)])
    if min(len(before), len(after)) < 4:
        raise measure.MeasureError(f"the kick at {kick:.4g} s has {len(before)} crossings before and {len(after)} after it")
    return -math.pi * (numpy.mean(after) - numpy.mean(before)) / period


def kick_phase(edges, kick):
    """Phase (rad) of a kick after i's last rising crossing, and the period there."""
    rises = edges[0.0][edges[0.0] < kick]
    if len(rises) < 3:
        raise measure.MeasureError(f"fewer than three cycles before the kick at {kick:.4g} s")
    period = float(numpy.median(numpy.diff(rises[-6:])))
    return 2 * math.pi * ((kick - rises[-1]) / period % 1.0), period


def step_capacitance(time, value, start, stop, charge, span=10e-12):
    """Capacitance that a kick's charge sees, from the step it leaves in a waveform.

    One cubic is fitted across the pulse, from span before start to span after stop, with a step after stop.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    before = (time >= start - span) & (time < start)
    after = (time > stop) & (time <= stop + span)
    if before.sum() < 4 or after.sum() < 4:
        raise measure.MeasureError(f"too few points around the kick at {start:.4g} s")
    keep = before | after
    offset = (time[keep] - start) / span
    rows = numpy.column_stack([offset ** power for power in range(4)] + [after[keep].astype(float)])
    step = numpy.linalg.lstsq(rows, value[keep], rcond=None)[0][4]
    if not step > 0:
        raise measure.MeasureError(f"the kick at {start:.4g} s left no step of its own sign ({step:.3g} V)")
    return charge / step


def samples(time, columns, origin, period, count):
    """Each column's value at count equal steps of one cycle from origin."""
    moments = origin + period * numpy.arange(count) / count
    if moments[-1] > time[-1] or origin < time[0]:
        raise measure.MeasureError("the sampled cycle lies outside the run")
    return [[float(numpy.interp(moment, time, column)) for column in columns] for moment in moments]


def in_phase_ratio(time, value, reference, start, stop, frequency):
    """In-phase part of a waveform's fundamental over a reference's, over the whole cycles from start to stop."""
    time = numpy.asarray(time, float)
    cycles = math.floor((min(stop, time[-1]) - start) * frequency)
    if cycles < 2:
        raise measure.MeasureError("fewer than two cycles for the fundamental")
    grid = numpy.linspace(start, start + cycles / frequency, cycles * 64, endpoint=False)
    rotation = numpy.exp(-2j * math.pi * frequency * grid)
    phasors = [numpy.mean(numpy.interp(grid, time, numpy.asarray(wave, float)) * rotation) for wave in (value, reference)]
    if abs(phasors[1]) == 0:
        raise measure.MeasureError("the reference waveform has no fundamental")
    return float((phasors[0] / phasors[1]).real)


def fourier(phases, values, at, orders=(1, 3)):
    """Least-squares Fourier series of values at phases (rad) in the harmonic orders given, read at the phases in at.

    A differential tank's sensitivity changes sign over half a cycle, so the default keeps the odd orders, and the
    points need then cover only half a cycle. No gap between them may exceed half the period of the highest order.
    """
    phases, values = numpy.asarray(phases, float), numpy.asarray(values, float)
    count = sum(1 if order == 0 else 2 for order in orders)
    if len(phases) != len(values) or len(phases) <= count:
        raise measure.MeasureError(f"a series of {count} terms needs {count + 1} points or more, one value each")
    turn = math.pi if all(order % 2 for order in orders) else 2 * math.pi
    folded = numpy.sort(phases % turn)
    gap = max(numpy.max(numpy.diff(folded), initial=0), folded[0] + turn - folded[-1])
    if gap > math.pi / max(orders):
        raise measure.MeasureError(f"the points leave a gap of {math.degrees(gap):.0f} degrees in the cycle")

    def basis(x):
        x = numpy.atleast_1d(numpy.asarray(x, float))
        return numpy.column_stack([wave(order * x) for order in orders
                                   for wave in ((numpy.cos,) if order == 0 else (numpy.cos, numpy.sin))])

    coefficients = numpy.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return basis(at) @ coefficients


def linearity(phases, shifts, phase, shift, scale):
    """Error of a kick of 1/scale the charge against the full kick nearest in phase, over the largest full shift.

    The Fourier series carries the full kick's shift over the small difference in phase.
    """
    phases, shifts = numpy.asarray(phases, float), numpy.asarray(shifts, float)
    peak = float(numpy.max(numpy.abs(shifts))) if len(shifts) else 0.0
    if not peak > 0:
        raise measure.MeasureError("no kick moved the phase")
    nearest = int(numpy.argmin(numpy.abs((phases - phase + math.pi) % (2 * math.pi) - math.pi)))
    series = fourier(phases, shifts, [phases[nearest], phase])
    return abs(shift * scale - (shifts[nearest] + series[1] - series[0])) / peak
