"""Edge times, offsets, frequency and power from ngspice wrdata tables."""

import math


class WaveError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written as 'wrdata file v1 v2 ...', which repeats the time before each value."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveError(f"{path}:{number}: nan or inf")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    table = {"time": time}
    for index, name in enumerate(names):
        table[name] = [row[2 * index + 1] for row in rows]
    return table


def rising_edges(time, value, threshold, hysteresis=0.0):
    """Times where value rises through threshold, interpolated linearly.

    An edge counts only after the signal has been below threshold - hysteresis,
    so ringing near the threshold gives one edge.
    """
    if len(time) != len(value) or len(time) < 2:
        raise WaveError("time and value must be equal lists of two or more points")
    low = threshold - hysteresis
    armed = value[0] < low
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if after < low:
            armed = True
        if armed and before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return edges


def falling_edges(time, value, threshold, hysteresis=0.0):
    return rising_edges(time, [-v for v in value], -threshold, hysteresis)


def mean_period(edges, first=None, last=None):
    """Mean spacing of edges[first:last]; needs two edges at least."""
    chosen = edges[first:last]
    if len(chosen) < 2:
        raise WaveError(f"need two edges for a period, have {len(chosen)}")
    return (chosen[-1] - chosen[0]) / (len(chosen) - 1)


def offsets(reference, feedback):
    """For each reference edge, the feedback edge nearest to it minus the reference edge (positive: feedback late)."""
    if not reference or not feedback:
        raise WaveError("no reference or no feedback edges")
    result = []
    for edge in reference:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        result.append(nearest - edge)
    return result


def counts_between(marks, edges):
    """Edges in each interval [marks[k], marks[k + 1]), one count per interval."""
    if len(marks) < 2:
        raise WaveError(f"need two marks for an interval, have {len(marks)}")
    if any(later <= earlier for earlier, later in zip(marks, marks[1:])):
        raise WaveError("marks out of order")
    return [sum(1 for edge in edges if start <= edge < stop) for start, stop in zip(marks, marks[1:])]


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise WaveError("no values")
    return max(values, key=abs)


def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} is outside {time[0]:g} to {time[-1]:g}")

    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
                return value[index - 1] + fraction * (value[index] - value[index - 1])
        return value[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, value) if start < t < stop] + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
