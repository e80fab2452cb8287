#!/usr/bin/env python3
"""Gate-oxide and drain-source stress of every thin-oxide device of the QVCO, loaded as in the vco bench, in bands 0
and 15, with the same figures for the divide-by-2 cells and the I/Q buffers."""

import concurrent.futures
import os
import re
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import vco_range  # noqa: E402
import waves  # noqa: E402

BANDS = (0, 15)
# at the top of the control range the tank swings about 2.5 % more than at the bottom (fast corner, band 0), and the
# varactors' gate-to-bulk voltage, their largest, does not depend on vtune
# from the vco bench's running levels the swing settles within about 6 ns, and only the last WINDOW is written
STOP = 8e-9
WINDOW = 2e-9
STEPS = 200
# a swing that moves more than this between the two halves of the window has not settled
SWING_DRIFT = 0.01
TANK_STARTED = 0.1
WORKERS = int(os.environ.get("BENCH_WORKERS", "2"))

# limits of the thin-oxide devices, gate oxide and drain to source
GATE_LIMIT = 1.32
DRAIN_LIMIT = 1.5

THIN_OXIDE = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
# known devices without thin gate oxide, left out
THICK_OR_PASSIVE = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rsil", "rhigh", "cparasitic", "rparasitic"}
# element letters of plain resistors, capacitors, inductors and their couplings, as in extracted netlists
PASSIVE_ELEMENTS = "rclk"
GROUND = {"0", "gnd"}
GATE_PAIRS = (("g", "d"), ("g", "s"), ("g", "b"))
DRAIN_PAIRS = (("d", "s"),)

QVCO = "xqvco"
NEIGHBOURS = {"div2": ("xdivi", "xdivq"), "iqbuf": ("xiqbuf",)}

# labels for the printout only; a device that matches none is counted as other
CLASSES = [("cross pair", r"\.xmsw_[^.]*$"), ("coupling pair", r"\.xmcp_[^.]*$"),
           ("bank switches, drain winding", r"\.xbd\d+\.xsw$"), ("bank switches, gate winding", r"\.xbg\d+\.xsw$"),
           ("varactors", r"\.xmv[pn]$"), ("tails", r"\.xmtail_[^.]*$"), ("tail cascodes", r"\.xmcas_[^.]*$"),
           ("varactor bias", r"\.xmv(copy|cas)_[^.]*$"), ("band inverters", r"\.xinv\d+\.")]
OTHER = "other"


class StressError(Exception):
    pass


def statements(text):
    """Lines of a netlist in lower case, comments dropped, continuations joined, no spaces around = or in braces."""
    joined = []
    for line in text.lower().splitlines():
        line = re.split(r"\s\$|;", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"a continuation opens the netlist: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cleaned = []
    for line in joined:
        line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), line)
        cleaned.append(re.sub(r"\s*=\s*", "=", line))
    return cleaned


def subcircuits(text):
    """Every .subckt of a netlist as {name: (ports, element lines)}."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".global":
            raise StressError(f"the netlist declares global nets ({line!r}), which the flattening does not follow")
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1:2]} inside {current[0]}")
            if len(words) < 2:
                raise StressError("a .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends outside a .subckt")
            name, ports, lines = current
            if name in found and found[name] != (ports, lines):
                raise StressError(f"two different definitions of {name}")
            found[name] = (ports, lines)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return found


def library(texts):
    """Subcircuits of several netlists, the first definition of a name winning over later files."""
    cells = {}
    for text in texts:
        for name, definition in subcircuits(text).items():
            cells.setdefault(name, definition)
    return cells


def instance(line):
    """Name, nets and model of an x line."""
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 3:
        raise StressError(f"an instance without nets or model: {line!r}")
    return words[0], words[1:-1], words[-1]


def flatten(cells, line, prefix=""):
    """Thin-oxide devices under one instance line, as (path, model, {terminal: net}), nets named as ngspice names them."""
    name, nets, model = instance(line)
    path = prefix + name
    if model in THIN_OXIDE:
        terminals = THIN_OXIDE[model]
        if len(nets) != len(terminals):
            raise StressError(f"{path} has {len(nets)} nets for the {len(terminals)} terminals of {model}")
        return [(path, model, dict(zip(terminals, nets)))]
    if model in THICK_OR_PASSIVE:
        return []
    if model not in cells:
        raise StressError(f"{path} is of {model}, neither a subcircuit of the netlists nor a known device")
    ports, lines = cells[model]
    if len(nets) != len(ports):
        raise StressError(f"{path} has {len(nets)} nets for the {len(ports)} ports of {model}")
    outside = dict(zip(ports, nets))
    devices = []
    for inner in lines:
        kind = inner[0]
        if kind in PASSIVE_ELEMENTS or inner.startswith(".param "):
            continue
        if kind != "x":
            raise StressError(f"{path} of {model} holds {inner.split()[0]}, an element of no known kind")
        child, child_nets, child_model = instance(inner)
        named = [outside.get(net, net if net in GROUND else f"{path}.{net}") for net in child_nets]
        devices += flatten(cells, " ".join([child] + named + [child_model]), path + ".")
    return devices


def instance_devices(deck, cells, top):
    """Devices under the instance named top of a deck."""
    lines = [line for line in statements(deck) if line.split()[0] == top]
    if len(lines) != 1:
        raise StressError(f"the deck has {len(lines)} instances named {top}")
    devices = flatten(cells, lines[0])
    if not devices:
        raise StressError(f"{top} holds no thin-oxide device")
    for path, _, terminals in devices:
        for net in terminals.values():
            if not re.fullmatch(r"[a-z0-9_.]+", net):
                raise StressError(f"{path} has a net {net!r} that cannot be written by name")
    return devices


def worst(samples, terminals, pairs, path):
    """Largest voltage between the pairs of terminals as (volts, higher terminal, lower terminal)."""
    best = None
    for one, other in pairs:
        values = []
        for terminal in (one, other):
            net = terminals[terminal]
            if net in GROUND:
                values.append(0.0)
            elif net in samples:
                values.append(numpy.asarray(samples[net], float))
            else:
                raise StressError(f"no waveform of {net}, the {terminal} terminal of {path}")
        difference = numpy.atleast_1d(numpy.asarray(values[0] - values[1], float))
        if not numpy.all(numpy.isfinite(difference)):
            raise StressError(f"{path} has a value that is not a number")
        index = int(numpy.argmax(numpy.abs(difference)))
        peak = float(abs(difference[index]))
        if best is None or peak > best[0]:
            best = (peak, one, other) if difference[index] >= 0 else (peak, other, one)
    return best


def stress(devices, samples):
    """{path: {"gate": worst, "drain": worst}} over the waveforms, which map every net but ground to its samples."""
    lengths = {len(values) for values in samples.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise StressError("the waveforms are empty or of different lengths")
    return {path: {"gate": worst(samples, terminals, GATE_PAIRS, path),
                   "drain": worst(samples, terminals, DRAIN_PAIRS, path)} for path, _, terminals in devices}


def swing(time, tank, begin):
    """Tank amplitude over the window from begin, which fails when the tank did not start or still moves."""
    time, tank = numpy.asarray(time), numpy.asarray(tank)
    keep = time >= begin
    if numpy.count_nonzero(keep) < 20:
        raise StressError(f"too few points after {begin:g} s")
    halves = numpy.array_split(tank[keep], 2)
    amplitudes = [(numpy.max(half) - numpy.min(half)) / 2 for half in halves]
    if min(amplitudes) < TANK_STARTED:
        raise StressError(f"the tank swings {min(amplitudes):.3f} V, under {TANK_STARTED} V; the oscillator did not start")
    drift = abs(amplitudes[1] - amplitudes[0]) / amplitudes[1]
    if drift > SWING_DRIFT:
        raise StressError(f"the tank swing moves {drift * 100:.1f} % across the window; it has not settled")
    return amplitudes[1], drift


def device_class(path):
    for label, pattern in CLASSES:
        if re.search(pattern, path):
            return label
    return OTHER


def merge(runs):
    """Worst of each device and figure over the runs, given as {band: {path: figures}}, with the band."""
    found = {}
    for band, figures in runs.items():
        for path, kinds in figures.items():
            for kind, value in kinds.items():
                if (path, kind) not in found or value[0] > found[path, kind][0][0]:
                    found[path, kind] = (value, band)
    return found


def describe(found, path, kind):
    (volts, high, low), band = found[path, kind]
    return f"{volts:.3f} V, {high} over {low} of {path} in band {band}"


def netlist_texts(setup):
    """The run's netlist, then the kit's standard cells for any kit cell that it leaves out."""
    paths = [setup["netlist"]] + re.findall(r'\.include "([^"]+)"', setup["extra"]) + [setup["stdcells"]]
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise StressError(f"cannot read {path}: {error}") from None
    return texts


def top_of_range(setup):
    return setup["vdd"] - vco_range.CONTROL_MARGIN


def point(setup, levels, band, nets):
    name = f"stress_band{band}"
    text = vco_range.point_deck(setup, band, top_of_range(setup), levels, STOP, STEPS, nets, STOP - WINDOW)
    table = vco_range.simulate(setup, name, text, nets)
    amplitude, drift = swing(table["time"], table["tank"], STOP - WINDOW)
    return amplitude, drift, {net: table[net] for net in nets}


def main():
    begun = time.time()
    setup = measure.signoff_setup("sg13g2_inv_1", StressError)
    setup["stdcells"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    # devices and nets from the deck's own instances
    deck = vco_range.point_deck(setup, BANDS[0], top_of_range(setup), vco_range.DEFAULT_LEVELS, STOP)
    cells = library(netlist_texts(setup))
    groups = {"qvco": instance_devices(deck, cells, QVCO)}
    for label, names in NEIGHBOURS.items():
        groups[label] = [device for name in names for device in instance_devices(deck, cells, name)]
    nets = sorted({net for devices in groups.values() for _, _, terminals in devices for net in terminals.values()} - GROUND)

    # both bands side by side from the vco bench's running levels
    levels = vco_range.measure_levels(setup)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(BANDS, pool.map(lambda band: point(setup, levels, band, nets), BANDS)))
    for band, (amplitude, drift, _) in results.items():
        print(f"# band {band} at vtune {top_of_range(setup):.2f} V: tank {amplitude:.3f} V peak differential, {drift * 100:.2f} % drift"
              f" over the last {WINDOW * 1e9:.0f} ns")

    over = []
    for label, devices in groups.items():
        found = merge({band: stress(devices, samples) for band, (_, _, samples) in results.items()})
        paths = [path for path, _, _ in devices]

        # worst of each class, qvco only
        if label == "qvco":
            classes = {}
            for path in paths:
                classes.setdefault(device_class(path), []).append(path)
            for name in [name for name, _ in CLASSES] + [OTHER]:
                for kind in ("gate", "drain"):
                    if name in classes:
                        path = max(classes[name], key=lambda path: found[path, kind][0][0])
                        print(f"# qvco {name}, {kind}: {describe(found, path, kind)}")

        for kind, limit in (("gate", GATE_LIMIT), ("drain", DRAIN_LIMIT)):
            path = max(paths, key=lambda path: found[path, kind][0][0])
            print(f"# {label} worst {kind}: {describe(found, path, kind)}, over {len(paths)} devices")
            print(f"{label}_{kind}_stress_v = {found[path, kind][0][0]:.4f}")
            over += [f"{label} {kind}: {describe(found, path, kind)}" for path in paths if found[path, kind][0][0] > limit]

    print(f"# {len(over)} devices over {GATE_LIMIT} V gate to terminal or {DRAIN_LIMIT} V drain to source")
    for line in over:
        print(f"# over: {line}")
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, vco_range.RangeError, waves.WaveError, measure.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
