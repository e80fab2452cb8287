"""Block measurements at one corner, shared by the blocks command and the loop bench."""

import cmath
import concurrent.futures
import heapq
import itertools
import math
import os
import re
import resource
import subprocess
import tempfile
import threading
import time

import numpy

F_REF = 200e6
F_TARGET = 6.4e9
DIVIDE = 32


class Slots:
    """Up to count runs at a time. A free slot goes to the waiting run of lowest rank, and among equal ranks to the
    one that asked first; a thread takes its rank from the group of runs that started it."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()
        self.queue = []
        self.tickets = itertools.count()
        self.local = threading.local()

    def rank(self):
        return getattr(self.local, "rank", 1)

    def ranked(self, rank, call):
        before, self.local.rank = self.rank(), rank
        try:
            return call()
        finally:
            self.local.rank = before

    def __enter__(self):
        ticket = (self.rank(), next(self.tickets))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.queue[0] == ticket)
            heapq.heappop(self.queue)
            self.free -= 1
            self.condition.notify_all()
        return self

    def __exit__(self, *error):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


# every ngspice process of one bench takes a slot, so nested groups of runs never exceed the bench's share
SLOTS = Slots(int(os.environ.get("BENCH_WORKERS", "3")))


class MeasureError(Exception):
    pass


def signoff_setup(cell, error=MeasureError):
    """The run's header, netlist, folder and supply from signoff, with an include of the kit's standard cells in
    extra when the netlist does not define cell."""
    try:
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                 "kit": os.environ["PDK_ROOT"]}
    except KeyError as missing:
        raise error(f"{missing} is not set; run through signoff") from None
    except ValueError:
        raise error(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    stdcells = os.path.join(setup.pop("kit"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(setup["netlist"]) as handle:
        defined = f".subckt {cell}" in handle.read().lower()
    setup["extra"] = "" if defined else f'.include "{stdcells}"'
    return setup


def figures(text):
    """Every 'name = value' line of an ngspice log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


# cpu and wall seconds of every run, by name
RUN_TIMES = {}


def timed(name, command, folder):
    """subprocess.run with the child's own cpu time, which the children's total cannot give while runs overlap."""
    begun = time.time()
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(command, cwd=folder, stdout=stdout, stderr=stderr, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        result = subprocess.CompletedProcess(command, process.returncode, stdout.read(), stderr.read())
    RUN_TIMES[name] = (usage.ru_utime + usage.ru_stime, time.time() - begun)
    return result


def print_run_times():
    """One comment line a run, longest first, so that a bench's cpu can be read run by run."""
    for name, (cpu, wall) in sorted(RUN_TIMES.items(), key=lambda item: -item[1][0]):
        print(f"# run {name}: {cpu / 60:.2f} cpu and {wall / 60:.2f} wall minutes")


def run(setup, name, text, wanted=()):
    """Runs one deck in the corner's folder and returns its printed figures; any error or missing figure raises."""
    folder = setup["folder"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text.replace("OUTPUT", os.path.join(folder, f"{name}.txt")))
    with SLOTS:
        done = timed(name, ["ngspice", "-b", path], folder)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        lines = [line for line in log.splitlines() if re.search(r"rror|Timestep|aborted", line)]
        raise MeasureError(f"ngspice failed in {name}: {lines[:3]}")
    found = figures(done.stdout)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{name} printed no {missing}")
    return found


def read_columns(path, count):
    """A wrdata table of `count` vectors: the first time column, then each vector's value column."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise MeasureError(f"{path} has {data.shape} values, not {count} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# filter

def filter_elements(values):
    """R1, C1, C2, R3, C3 in ohm and farad from the filter deck's kohm and pF figures."""
    keys = ["r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"]
    if any(key not in values or not values[key] > 0 for key in keys):
        raise MeasureError(f"filter figures missing or not positive: {values}")
    return {"r1": values["r1_kohm"] * 1e3, "c1": values["c1_pf"] * 1e-12, "c2": values["c2_pf"] * 1e-12,
            "r3": values["r3_kohm"] * 1e3, "c3": values["c3_pf"] * 1e-12}


def ramp_capacitance(time, current, edges, windows, rate):
    """Capacitance on a node from the current into it while it ramps, as C rate plus leakage and a linear drift.

    windows holds (begin, end, sign), the node ramping at sign times rate (V/s) inside each, three or more with
    both signs. The current is averaged over the whole tank cycles between edges inside each window, which takes
    out the tank's ripple.
    """
    time, current, edges = (numpy.asarray(values, float) for values in (time, current, edges))
    if len(time) != len(current) or len(time) < 10 or not numpy.all(numpy.isfinite(current)):
        raise MeasureError("the current trace is short, of another length than its time, or not finite")
    if not rate > 0 or len(windows) < 3 or {sign for _, _, sign in windows} != {1, -1}:
        raise MeasureError("three ramps or more of both signs at a positive rate are needed")
    charge = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)])
    rows, means = [], []
    for begin, end, sign in windows:
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 4:
            raise MeasureError(f"fewer than three tank cycles from {begin:.4g} to {end:.4g} s")
        first, last = numpy.interp([inside[0], inside[-1]], time, charge)
        means.append((last - first) / (inside[-1] - inside[0]))
        rows.append([sign, 1.0, (inside[0] + inside[-1]) / 2])
    rows = numpy.array(rows)
    rows[:, 2] = (rows[:, 2] - rows[:, 2].mean()) / (numpy.ptp(rows[:, 2]) or 1.0)
    capacitance = numpy.linalg.lstsq(rows, numpy.array(means), rcond=None)[0][0] / rate
    if not capacitance > 0:
        raise MeasureError(f"the ramps drew no current of their own sign ({capacitance * 1e12:.3g} pF)")
    return float(capacitance)


# pump

def pump_currents(up0, down0, up31, down31):
    """Mean pump current at trim 0 and 31 and the worst up/down mismatch of the two codes, signed as (up - down) / mean."""
    pairs = [(abs(up0), abs(down0)), (abs(up31), abs(down31))]
    if any(not (up > 0 and down > 0) for up, down in pairs):
        raise MeasureError("a pump current is zero")
    mismatches = [2 * (up - down) / (up + down) for up, down in pairs]
    mismatch = max(mismatches, key=abs)
    return (sum(pairs[0]) / 2, sum(pairs[1]) / 2, mismatch)


def icp_at(icp0, icp31, trim):
    """The model's pump current at a trim code, on the line through codes 0 and 31."""
    if not 0 <= trim <= 31:
        raise MeasureError(f"trim code {trim} is outside 0 to 31")
    return icp0 + (icp31 - icp0) * trim / 31


def check_trim_table(currents):
    if set(currents) != set(range(32)):
        raise MeasureError(f"the trim table has codes {sorted(map(str, currents))}, not 0 to 31")
    if any(not (current > 0 and math.isfinite(current)) for current in currents.values()):
        raise MeasureError("a trim current is zero or not a number")


def trim_line_error(currents):
    """Worst deviation of the pump current from the line through codes 0 and 31, over that line's value.

    currents maps every code 0 to 31 to its current. Returns the signed deviation and its code.
    """
    check_trim_table(currents)
    deviations = {code: current / icp_at(currents[0], currents[31], code) - 1 for code, current in currents.items()}
    code = max(deviations, key=lambda code: abs(deviations[code]))
    return deviations[code], code


def trim_choice(kvco, target, unit=20e-6, fixed=8):
    """The code whose nominal pump current, unit times (fixed + code), times the VCO gain is nearest the target (A Hz/V).

    The calibration knows only the measured gain, so it picks from the nominal currents and the pump then gives its own.
    """
    if not (kvco > 0 and target > 0):
        raise MeasureError("the gain and the target must be positive")
    return min(range(32), key=lambda code: abs(unit * (fixed + code) * kvco - target))


def trim_bandwidths(currents, gains, bandwidth, target):
    """Lowest and highest loop bandwidth over the VCO gains, each as (bandwidth, gain, code).

    At each gain the code is the calibration's pick and the pump gives the current measured at that code, not the
    line through codes 0 and 31. bandwidth(icp, kvco) is the loop's unity-gain frequency.
    """
    check_trim_table(currents)
    gains = list(gains)
    if not gains:
        raise MeasureError("no VCO gain to trim for")
    results = []
    for gain in gains:
        code = trim_choice(gain, target)
        results.append((bandwidth(currents[code], gain), gain, code))
    return min(results), max(results)


# pfd and ripple

def overlap(time, up, down, threshold, start):
    """Mean time a reference cycle that up and down are both high, over the cycles after start."""
    time, up, down = map(numpy.asarray, (time, up, down))
    keep = time >= start
    time, both = time[keep], ((up[keep] > threshold) & (down[keep] > threshold)).astype(float)
    if len(time) < 10:
        raise MeasureError("too little of the run after its start")
    cycles = (time[-1] - time[0]) * F_REF
    if cycles < 2:
        raise MeasureError("fewer than two reference cycles to average")
    return numpy.trapezoid(both, time) / cycles


def tone(time, value, frequency, start):
    """Amplitude of one frequency in a waveform after start, over whole cycles, after removing a straight line."""
    time, value = numpy.asarray(time), numpy.asarray(value)
    cycles = math.floor((time[-1] - start) * frequency)
    if cycles < 2:
        raise MeasureError("fewer than two cycles of the tone")
    grid = numpy.linspace(time[-1] - cycles / frequency, time[-1], cycles * 64, endpoint=False)
    sampled = numpy.interp(grid, time, value)
    sampled = sampled - numpy.polyval(numpy.polyfit(grid, sampled, 1), grid)
    return 2 * abs(numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * grid)))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Narrow-band FM sideband of a vtune tone of amplitude ripple (V) at f_ref with gain kvco (Hz/V)."""
    if not (kvco > 0 and ripple > 0):
        raise MeasureError("the gain and the ripple must be positive")
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


# force

def settling(time, value, final, start=0.0):
    """Time constant from a settling step: the time for the error to fall to 1/e of its value at start."""
    time, value = numpy.asarray(time), numpy.asarray(value)
    keep = time >= start
    time, error = time[keep], numpy.abs(value[keep] - final)
    if len(time) < 3 or error[0] <= 0:
        raise MeasureError("no step to settle")
    below = numpy.nonzero(error <= error[0] / math.e)[0]
    if len(below) == 0:
        raise MeasureError("the step did not settle to 1/e within the run")
    index = below[0]
    t0, t1, e0, e1 = time[index - 1], time[index], error[index - 1], error[index]
    return t0 + (e0 - error[0] / math.e) * (t1 - t0) / (e0 - e1) - time[0]


# fits against supply

def slope(xs, ys):
    """Least-squares slope of at least two points."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise MeasureError("a slope needs two distinct points")
    return float(numpy.polyfit(numpy.asarray(xs, float), numpy.asarray(ys, float), 1)[0])


def supply_jitter(kvdd, buffer_slope, amplitude, open_loop, f0=F_TARGET, low=1e6, high=50e6, points=200):
    """Worst peak-to-peak output edge error over the ripple sweep, from the VCO alone and with the buffers.

    The VCO's time error is the integrated frequency error, -kvdd A / (j 2 pi fm f0), shaped by 1 / (1 + G).
    The buffers add their delay slope times the ripple in phase with it. Returns (vco_pp, total_pp) in seconds.
    """
    worst_vco, worst_total = 0.0, 0.0
    for fm in numpy.geomspace(low, high, points):
        vco = -kvdd * amplitude / (2j * math.pi * fm * f0) / (1 + open_loop(fm))
        worst_vco = max(worst_vco, 2 * abs(vco))
        worst_total = max(worst_total, 2 * abs(vco + buffer_slope * amplitude))
    return worst_vco, worst_total


def edge_delay(time, drive, output, threshold, start):
    """Mean delay from each rising zero crossing of the drive after start to the next rising output crossing."""
    from_edges = crossings(time, drive, 0.0, start)
    to_edges = crossings(time, output, threshold, start)
    delays = []
    for edge in from_edges:
        later = [other for other in to_edges if other > edge]
        if later:
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise MeasureError("fewer than three edges to time")
    return float(numpy.mean(delays))


def crossings(time, value, threshold, start=0.0):
    time, value = numpy.asarray(time), numpy.asarray(value)
    above = value > threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    edges = time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return [float(edge) for edge in edges if edge >= start]


def frequency(time, value, start):
    edges = crossings(time, value, 0.0, start)
    if len(edges) < 20:
        raise MeasureError(f"only {len(edges)} cycles after {start:g} s; the oscillator did not run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_of(value):
    return math.degrees(cmath.phase(value))


# tuning

def band_search(frequency_of, target=F_TARGET, workers=1, final_of=None):
    """Binary search of the band as the logic does it, then the nearer of the last band above the target and the one below.

    frequency_of(band) gives the frequency, which falls as the band code rises. With workers above 1, each unknown
    step is run together with both steps that could follow it, so the search takes two or three rounds of runs.
    final_of, when given, measures the last two bands again for the choice and the returned frequencies. A short
    run that reads high by less than half a band step then picks the same band, because a band that it puts on the
    wrong side lies nearer the target than either neighbour and stays in the last two.
    """
    found = {}

    def need(bands):
        missing = [band for band in dict.fromkeys(bands) if band not in found]
        if workers > 1 and len(missing) > 1:
            with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
                found.update(zip(missing, pool.map(frequency_of, missing)))
        else:
            found.update((band, frequency_of(band)) for band in missing)

    low, high = 0, 15
    while low <= high:
        middle = (low + high) // 2
        if middle not in found:
            following = [(low + middle - 1) // 2] if low <= middle - 1 else []
            following += [(middle + 1 + high) // 2] if middle + 1 <= high else []
            need([middle] + (following if workers > 1 else []))
        if found[middle] > target:
            low = middle + 1
        else:
            high = middle - 1
    candidates = [band for band in (high, high + 1) if 0 <= band <= 15]
    if final_of is None:
        need(candidates)
    elif workers > 1 and len(candidates) > 1:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            found.update(zip(candidates, pool.map(final_of, candidates)))
    else:
        found.update((band, final_of(band)) for band in candidates)
    return min(candidates, key=lambda band: abs(found[band] - target)), found


def run_together(calls, workers):
    """Results of calls (functions of no argument) in order, run on up to workers threads at the caller's rank."""
    rank = SLOTS.rank()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda call: SLOTS.ranked(rank, call), calls))


def urgent(call):
    """call, with its runs and every run that it starts ahead of the others for a free slot."""
    return lambda: SLOTS.ranked(0, call)


def lock_point(points, target=F_TARGET):
    """vtune at the target and the gain there, from three (vtune, frequency) points by the quadratic through them."""
    if len(points) != 3 or len({v for v, _ in points}) != 3:
        raise MeasureError("the lock point needs three distinct control voltages")
    (v0, f0), (v1, f1), (v2, f2) = sorted(points)
    a = ((f2 - f1) / (v2 - v1) - (f1 - f0) / (v1 - v0)) / (v2 - v0)
    b = (f1 - f0) / (v1 - v0) - a * (v0 + v1)
    c = f0 - a * v0 * v0 - b * v0
    if abs(a) * (v2 - v0) ** 2 < 1e-6 * abs(f2 - f0):
        roots = [(target - c) / b]
    else:
        disc = b * b - 4 * a * (c - target)
        if disc < 0:
            raise MeasureError("the tuning curve never reaches the target in this band")
        roots = [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
    inside = [root for root in roots if v0 - 0.1 <= root <= v2 + 0.1]
    if not inside:
        raise MeasureError(f"the target lies outside the forced range in this band: {f0:.4g} to {f2:.4g} Hz")
    root = min(inside, key=lambda root: abs(root - v1))
    return root, 2 * a * root + b


def complete_table(mids, vmid, band, points):
    """A tuning table of every band at the lock band's control voltages, for the model.

    mids holds the frequencies measured at vmid (the search path), points the lock band's (vtune, frequency),
    three or more. Each other band takes the lock band's curve scaled to its own mid frequency; a band off the search path
    takes its mid frequency by straight lines in band code through the measured ones. Returns the table
    and the bands that are estimates.
    """
    if band not in mids or len(mids) < 2:
        raise MeasureError("the table needs the lock band and at least one more band at the mid level")
    if len(points) < 3:
        raise MeasureError("the lock band needs three points or more")
    lock_mid = float(numpy.interp(vmid, *zip(*sorted(points))))
    known = sorted(mids)
    table, estimated = [], []
    for code in range(16):
        if code == band:
            table += [(code, v, f) for v, f in sorted(points)]
            continue
        if code in mids:
            mid = mids[code]
        else:
            below = [k for k in known if k < code]
            above = [k for k in known if k > code]
            pair = (below[-1], above[0]) if below and above else tuple(known[:2] if not below else known[-2:])
            (k0, k1) = pair
            mid = mids[k0] + (mids[k1] - mids[k0]) * (code - k0) / (k1 - k0)
            estimated.append(code)
        table += [(code, v, f * mid / lock_mid) for v, f in sorted(points)]
    return table, estimated


def response_difference(transistor, model):
    """Largest cycle-by-cycle difference of two phase-error responses, over the transistor run's initial error."""
    if not transistor or len(transistor) != len(model):
        raise MeasureError(f"responses of {len(transistor)} and {len(model)} cycles")
    if transistor[0] == 0:
        raise MeasureError("the transistor run starts with no phase error")
    return max(abs(a - b) for a, b in zip(transistor, model)) / abs(transistor[0])


def peak(errors):
    """The error of largest magnitude, sign kept, and its cycle counted from 1."""
    if not errors or not all(math.isfinite(error) for error in errors):
        raise MeasureError(f"a response of {len(errors)} cycles with a value that is not a number")
    index = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return errors[index], index + 1


def step_difference(transistor, model):
    """Largest cycle-by-cycle difference of two phase-error responses, over the transistor run's peak error.

    A frequency step starts with no phase error, so the peak takes the place of the initial error.
    """
    if not transistor or len(transistor) != len(model):
        raise MeasureError(f"responses of {len(transistor)} and {len(model)} cycles")
    largest, _ = peak(transistor)
    peak(model)
    if largest == 0:
        raise MeasureError("the transistor run shows no phase error")
    return max(abs(a - b) for a, b in zip(transistor, model)) / abs(largest)


def correction(errors, tail):
    """The initial error's magnitude less the largest magnitude of the last tail errors; positive where the loop corrects."""
    if tail < 1 or len(errors) <= tail:
        raise MeasureError(f"{len(errors)} errors leave no start ahead of a tail of {tail}")
    return abs(errors[0]) - max(abs(error) for error in errors[-tail:])


def cpu_minutes():
    """Processor time of every finished child process, which counts runs that overlapped once each."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
