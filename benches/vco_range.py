#!/usr/bin/env python3
"""QVCO frequency over every band at both ends of the usable control range, with the closed loop's loads.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
measure_frequency() and measure_sweep() are for other benches to import.
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

BANDS = 16
CONTROL_MARGIN = 0.35
F_NOMINAL = 6.4e9
STEPS_PER_CYCLE = 50
EDGE = 50e-12
# bands run four at a time, or BENCH_WORKERS at a time where the machine is shared
WORKERS = int(os.environ.get("BENCH_WORKERS", "4"))

# every band starts the tank from its own operating point, because a bank bit that turns on
# waits for its switch nodes to fall through 10 to 50 kohm, which takes tens of nanoseconds
START = 12e-9
SETTLE = 2e-9
COUNT = 2e-9

# the i tank starts from a differential kick near its common level, which reaches full swing in a few cycles
TANK_LEVEL = 0.55
TANK_KICK = 0.1


class RangeError(Exception):
    pass


def setup_from_environment():
    try:
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise RangeError(f"{missing} is not set; run through signoff") from None
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    netlist = open(setup["netlist"]).read().lower()
    setup["extra"] = "" if ".subckt sg13g2_inv_1" in netlist else f'.include "{stdcells}"'
    return setup


def windows(count):
    """Counting window of each of count segments, and the time at which each later segment begins."""
    spans, changes = [], []
    begin = 0.0
    for index in range(count):
        settle = START if index == 0 else SETTLE
        if index:
            changes.append(begin)
        spans.append((begin + settle, begin + settle + COUNT))
        begin += settle + COUNT
    return spans, changes, begin


def pwl(levels, changes):
    """Piecewise-linear source text that holds levels[0] and moves to levels[k] at changes[k-1] with a real edge."""
    points = [f"0 {levels[0]:.5f}"]
    for level, previous, time in zip(levels[1:], levels, changes):
        points.append(f"{time:.5e} {previous:.5f}")
        points.append(f"{time + EDGE:.5e} {level:.5f}")
    return "pwl(" + " ".join(points) + ")"


def sweep_deck(setup, points):
    """One transient through (band, vtune) points in turn, from the operating point of the first."""
    vdd = setup["vdd"]
    spans, changes, stop = windows(len(points))
    control = pwl([vtune for _, vtune in points], changes)
    band_sources = []
    for bit in range(4):
        levels = [vdd * (1 - ((band >> bit) & 1)) for band, _ in points]
        band_sources.append(f"vband{bit} nb{bit} 0 {pwl(levels, changes)}")
        band_sources.append(f"xdrv{bit} b{bit} nb{bit} vdd 0 sg13g2_inv_1")
    step = 1 / (F_NOMINAL * STEPS_PER_CYCLE)
    half = vdd / 2
    return f"""qvco tuning with the loop's loads
.include "{setup['header']}"
.include "{setup['netlist']}"
{setup['extra']}
.options method=trap
vsupply vdd 0 {vdd}

* bias cell, with the pump's output into a diode like its consumer's
xbias vdd 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi bias
xdp icp icp 0 0 sg13_lv_nmos w=4u l=0.5u

* enable and band code through kit inverters
venable nen 0 0
xdrven en nen vdd 0 sg13g2_inv_1
{chr(10).join(band_sources)}

* control voltage through the loop filter, with c1 held by r1
vcontrol cpout 0 {control}
xlpf cpout c1 vtune 0 lpf

xqvco vdd 0 vtune b0 b1 b2 b3 en iqvco i_p i_n q_p q_n qvco

* feedback divider from the i tank
xdivi vdd 0 i_p i_n icml_i div_p div_n div2
xdiv vdd 0 div_p div_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 div16

* the q tank sees the same divider and slice
xdivq vdd 0 q_p q_n icml_q divq_p divq_n div2
xsliceq vdd 0 divq_p divq_n sliceq_out c2c

* output buffers into the specified 40 fF loads
xiqbuf vdd 0 i_p i_n q_p q_n clk_i_p clk_i_n clk_q_p clk_q_n iqbuf
xload1 clk_i_p 0 cap_cmim w=5.16u l=5.16u
xload2 clk_i_n 0 cap_cmim w=5.16u l=5.16u
xload3 clk_q_p 0 cap_cmim w=5.16u l=5.16u
xload4 clk_q_n 0 cap_cmim w=5.16u l=5.16u

* wiring estimates of the top level
xwip i_p 0 cparasitic c=6f
xwin i_n 0 cparasitic c=6f
xwqp q_p 0 cparasitic c=6f
xwqn q_n 0 cparasitic c=6f
xwdp div_p 0 cparasitic c=4f
xwdn div_n 0 cparasitic c=4f
xwqdp divq_p 0 cparasitic c=4f
xwqdn divq_n 0 cparasitic c=4f
xwfb fb 0 cparasitic c=8f
xwvt vtune 0 cparasitic c=10f
xwsl sliceq_out 0 cparasitic c=2f


* the slices and the ring have no stable dc state, so they start with the clock low
.ic v(xdiv.xslice.ap)={half - 0.02:.4f} v(xdiv.xslice.an)={half + 0.02:.4f}
.ic v(xdiv.xslice.cp)=0 v(xdiv.xslice.cn)={vdd}
.ic v(xdiv.clk_slice)=0 v(xdiv.clkb)={vdd} v(xdiv.clk)=0
.ic v(xsliceq.ap)={half - 0.02:.4f} v(xsliceq.an)={half + 0.02:.4f}
.ic v(xsliceq.cp)=0 v(xsliceq.cn)={vdd}
.ic v(i_p)={TANK_LEVEL + TANK_KICK:.4f} v(i_n)={TANK_LEVEL - TANK_KICK:.4f}

.control
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e}
let tank = v(i_p) - v(i_n)
wrdata OUTPUT tank v(vtune)
.endc
.end
""", spans


def simulate(setup, name, text):
    folder = setup["folder"]
    path = os.path.join(folder, f"{name}.sp")
    output = os.path.join(folder, f"{name}.txt")
    if os.path.exists(output):
        os.remove(output)
    with open(path, "w") as handle:
        handle.write(text.replace("OUTPUT", output))
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        lines = [line for line in log.splitlines() if re.search(r"rror|Timestep|aborted", line)]
        raise RangeError(f"ngspice failed in {name}: {lines[:3]}")
    return waves.read_table(output, ["tank", "vtune"])


def count_frequency(time, tank, span, minimum_cycles=10):
    """Mean frequency of the rising zero crossings of tank inside span."""
    begin, end = span
    edges = [edge for edge in waves.rising_edges(time, tank, 0.0, 0.05) if begin <= edge <= end]
    if len(edges) < minimum_cycles + 1:
        raise RangeError(f"{len(edges)} tank cycles from {begin:.3e} to {end:.3e} s; the oscillator did not run")
    return 1 / waves.mean_period(edges)


def measure_sweep(setup, points, name="sweep"):
    """Frequency in Hz at each (band, vtune) point, counted in one transient after the settling of each step.

    Keep to one band a call; see START.
    """
    if not points:
        raise RangeError("no points to measure")
    for band, vtune in points:
        if not 0 <= band < BANDS or not 0 <= vtune <= setup["vdd"]:
            raise RangeError(f"point out of range: band {band}, vtune {vtune}")
    text, spans = sweep_deck(setup, points)
    table = simulate(setup, name, text)
    return [count_frequency(table["time"], table["tank"], span) for span in spans]


def measure_frequency(setup, band, vtune):
    """Frequency in Hz of the loaded QVCO in one band at one control voltage, counted after its start-up."""
    return measure_sweep(setup, [(band, vtune)], f"band{band}_vtune{vtune * 1e3:.0f}mv")[0]


def summarize(table):
    """Lowest and highest frequency and the smallest overlap of adjacent bands, from {band: (f_low_vtune, f_high_vtune)}.

    A band covers the span between its two frequencies; a gap between adjacent bands gives a negative overlap.
    """
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise RangeError(f"need two or more adjacent bands, have {bands}")
    spans = {band: (min(table[band]), max(table[band])) for band in bands}
    overlaps = [min(spans[band][1], spans[band + 1][1]) - max(spans[band][0], spans[band + 1][0])
                for band in bands[:-1]]
    low = min(span[0] for span in spans.values())
    high = max(span[1] for span in spans.values())
    return low, high, min(overlaps)


def main():
    setup = setup_from_environment()
    low, high = CONTROL_MARGIN, setup["vdd"] - CONTROL_MARGIN

    # a third point for the model's tuning tables, only when asked (--at vtune_mid=V)
    middle = [float(os.environ["SIGNOFF_VTUNE_MID"])] if os.environ.get("SIGNOFF_VTUNE_MID") else []
    if middle and not low < middle[0] < high:
        raise RangeError(f"vtune_mid {middle[0]} V is not between {low} and {high} V")

    def sweep(band):
        return measure_sweep(setup, [(band, high)] + [(band, vtune) for vtune in middle] + [(band, low)], f"band{band}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        counts = list(pool.map(sweep, range(BANDS)))
    table = {band: (frequencies[-1], frequencies[0]) for band, frequencies in enumerate(counts)}
    f_low, f_high, overlap = summarize(table)
    if middle:
        print(f"vtune_low_v = {low:.4f}")
        print(f"vtune_mid_v = {middle[0]:.4f}")
        print(f"vtune_high_v = {high:.4f}")
    for band in range(BANDS):
        print(f"f_band{band}_low_ghz = {table[band][0] / 1e9:.5f}")
        if middle:
            print(f"f_band{band}_mid_ghz = {counts[band][1] / 1e9:.5f}")
        print(f"f_band{band}_high_ghz = {table[band][1] / 1e9:.5f}")
    print(f"f_low_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_ghz = {f_high / 1e9:.5f}")
    print(f"band_overlap_mhz = {overlap / 1e6:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RangeError, waves.WaveError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
