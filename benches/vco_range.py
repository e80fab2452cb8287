#!/usr/bin/env python3
"""QVCO frequency over every band at both ends of the usable control range, with the closed loop's loads.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
measure_frequency() and measure_levels() are for other benches to import.
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import waves  # noqa: E402

BANDS = 16
CONTROL_MARGIN = 0.35
F_NOMINAL = 6.4e9
STEPS_PER_CYCLE = 50
# points run two at a time, since sign-off runs many benches side by side, or BENCH_WORKERS at a time
WORKERS = int(os.environ.get("BENCH_WORKERS", "2"))

# every point is its own run from its own operating point, because a bank bit that turns on waits for its
# switch nodes to fall through 10 to 50 kohm, and a vtune step moves the varactor gates and settles for over 4 ns
# the count starts 6 ns in, since the frequency rings by up to 10 MHz while the tanks pull into quadrature
SETTLE = 6e-9
COUNT = 2e-9

# the tank starts at its running common level with the i pair 2*TANK_KICK apart, which is about its running coil
# current, and the nodes fed through large resistors start at their running levels, which a first run reads
TANK_KICK = 0.04
LEVELS_RUN = 6e-9
LEVELS_BAND = 7
DEFAULT_LEVELS = {"tank": 0.46, "vvar": 0.86, "bank": 0.55}

# the operating point goes straight to source stepping, because at the slow corner plain Newton and both
# gmin steppings fail first, which took 24 of its 30 CPU seconds. Where source stepping fails (tt at 125 C, band 0
# at the top control voltage) the run is repeated once with ngspice's own order, whose gmin stepping converges there
CONVERGENCE = "gminsteps=0"


class RangeError(Exception):
    pass


def start_conditions(band, levels, vdd):
    """.ic lines that start the QVCO at its running levels in one band."""
    tank, vvar, bank = levels["tank"], levels["vvar"], levels["bank"]
    lines = [f".ic v(i_p)={tank + TANK_KICK:.4f} v(i_n)={tank - TANK_KICK:.4f} v(q_p)={tank:.4f} v(q_n)={tank:.4f}"]
    lines.append(f".ic v(xqvco.ct)={tank:.4f}")
    for core in ("i", "q"):
        lines.append(f".ic v(xqvco.g{core}_p)={tank:.4f} v(xqvco.g{core}_n)={tank:.4f}"
                     f" v(xqvco.xcore_{core}.cts)={tank:.4f}")
        lines.append(f".ic v(xqvco.vvar_{core})={vvar:.4f}"
                     f" v(xqvco.xcore_{core}.vp)={vvar:.4f} v(xqvco.xcore_{core}.vn)={vvar:.4f}")
        for winding in ("d", "g"):
            nodes = []
            for bit in range(4):
                level = bank * (1 - ((band >> bit) & 1))
                nodes.append(f"v(xqvco.xcore_{core}.xb{winding}{bit}.na)={level:.4f}")
                nodes.append(f"v(xqvco.xcore_{core}.xb{winding}{bit}.nb)={level:.4f}")
            lines.append(".ic " + " ".join(nodes))
    return "\n".join(lines)


def point_deck(setup, band, vtune, levels, stop, steps=STEPS_PER_CYCLE, probes=(), begin=0.0):
    """One transient of the loaded QVCO at one band and control voltage, from the given running levels.

    probes are nets written after the vco's own three vectors, and the table starts at begin.
    """
    vdd = setup["vdd"]
    band_sources = []
    for bit in range(4):
        band_sources.append(f"vband{bit} nb{bit} 0 {vdd * (1 - ((band >> bit) & 1)):.4f}")
        band_sources.append(f"xdrv{bit} b{bit} nb{bit} vdd 0 sg13g2_inv_1")
    step = 1 / (F_NOMINAL * steps)
    half = vdd / 2
    written = "".join(f" v({net})" for net in probes)
    return f"""qvco tuning with the loop's loads
.include "{setup['header']}"
.include "{setup['netlist']}"
{setup['extra']}
.options method=trap {CONVERGENCE}
vsupply vdd 0 {vdd}

* bias cell, with the pump's output into a diode like its consumer's
xbias vdd 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
xdp icp icp 0 0 sg13_lv_nmos w=4u l=0.5u

* enable and band code through kit inverters
venable nen 0 0
xdrven en nen vdd 0 sg13g2_inv_1
{chr(10).join(band_sources)}

* control voltage through the loop filter, with c1 held by r1
vcontrol cpout 0 {vtune:.5f}
xlpf cpout c1 vtune 0 lpf

xqvco vdd 0 vtune b0 b1 b2 b3 en iqvco vvar vforce_mid i_p i_n q_p q_n qvco

* feedback divider from the i tank
xdivi vdd 0 i_p i_n icml_i div_p div_n div2
xdiv vdd 0 div_p div_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 div16

* the q tank sees the same divider and slice
xdivq vdd 0 q_p q_n icml_q divq_p divq_n div2
xsliceq vdd 0 divq_p divq_n sliceq_out c2c

* output buffers into the specified 40 fF loads, their corrector on
vdcc ndcc 0 0
xdcc dcc_on ndcc vdd 0 sg13g2_inv_1
xiqbuf vdd 0 i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n iqbuf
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

* tank, tap filters, varactor gates and bank switch nodes at their running levels
{start_conditions(band, levels, vdd)}

.control
set num_threads=1
tran {step:.4e} {stop:.6e} {begin:.6e} {step:.4e}
let tank = v(i_p) - v(i_n)
wrdata OUTPUT tank v(xqvco.ct) v(xqvco.vvar_i){written}
.endc
.end
"""


def run_deck(folder, name, text):
    """Writes and runs one deck, keeping its log beside it; returns its exit status and log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    return done.returncode, log


def simulate(setup, name, text, probes=()):
    folder = setup["folder"]
    output = os.path.join(folder, f"{name}.txt")
    if os.path.exists(output):
        os.remove(output)
    text = text.replace("OUTPUT", output)
    status, log = run_deck(folder, name, text)
    if "Transient op failed" in log and CONVERGENCE in text:
        name = f"{name}_gmin"
        status, log = run_deck(folder, name, text.replace(CONVERGENCE, ""))

    if status != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        lines = [line for line in log.splitlines() if re.search(r"rror|Timestep|aborted", line)]
        raise RangeError(f"ngspice failed in {name}: {lines[:3]}")
    return waves.read_table(output, ["tank", "tank_level", "vvar", *probes])


def count_frequency(time, tank, span, minimum_cycles=10):
    """Mean frequency of the rising zero crossings of tank inside span."""
    begin, end = span
    edges = [edge for edge in waves.rising_edges(time, tank, 0.0, 0.05) if begin <= edge <= end]
    if len(edges) < minimum_cycles + 1:
        raise RangeError(f"{len(edges)} tank cycles from {begin:.3e} to {end:.3e} s; the oscillator did not run")
    return 1 / waves.mean_period(edges)


def cycle_mean(time, value, edges):
    """Mean of value from the first to the last of edges, over whole cycles."""
    first, last = edges[0], edges[-1]
    total = 0.0
    for index in range(1, len(time)):
        begin, end = max(time[index - 1], first), min(time[index], last)
        if end > begin:
            mid = (begin + end) / 2
            share = (mid - time[index - 1]) / (time[index] - time[index - 1])
            total += (end - begin) * (value[index - 1] + share * (value[index] - value[index - 1]))
    return total / (last - first)


def running_levels(table, span):
    """Tank common level, varactor bias and the bank's off level averaged over the whole cycles inside span."""
    begin, end = span
    edges = [edge for edge in waves.rising_edges(table["time"], table["tank"], 0.0, 0.05) if begin <= edge <= end]
    if len(edges) < 2:
        raise RangeError(f"no whole tank cycle from {begin:.3e} to {end:.3e} s")
    return {"tank": cycle_mean(table["time"], table["tank_level"], edges),
            "vvar": cycle_mean(table["time"], table["vvar"], edges),
            "bank": cycle_mean(table["time"], table["bank"], edges)}


def check_point(setup, band, vtune):
    if not 0 <= band < BANDS or not 0 <= vtune <= setup["vdd"]:
        raise RangeError(f"point out of range: band {band}, vtune {vtune}")


def measure_levels(setup, band=LEVELS_BAND, vtune=None):
    """Running levels of the tank, the varactor bias and the bank's off level, read over the last ns of a run from
    the default levels. The band must leave one bit off."""
    vtune = setup["vdd"] / 2 if vtune is None else vtune
    check_point(setup, band, vtune)
    off = [bit for bit in range(4) if not (band >> bit) & 1]
    if not off:
        raise RangeError(f"band {band} has no bit off to read the bank's off level from")
    probe = f"xqvco.bb{off[0]}"
    text = point_deck(setup, band, vtune, DEFAULT_LEVELS, LEVELS_RUN, probes=(probe,))
    table = simulate(setup, "levels", text, (probe,))
    table["bank"] = table.pop(probe)
    return running_levels(table, (LEVELS_RUN - 1e-9, LEVELS_RUN))


def measure_frequency(setup, band, vtune, levels, name=None):
    """Frequency in Hz of the loaded QVCO in one band at one control voltage, counted after SETTLE."""
    check_point(setup, band, vtune)
    name = name or f"band{band}_vtune{vtune * 1e3:.0f}mv"
    table = simulate(setup, name, point_deck(setup, band, vtune, levels, SETTLE + COUNT))
    return count_frequency(table["time"], table["tank"], (SETTLE, SETTLE + COUNT))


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
    started = time.time()
    setup = measure.signoff_setup("sg13g2_inv_1", RangeError)
    low, high = CONTROL_MARGIN, setup["vdd"] - CONTROL_MARGIN

    # a third point for the model's tuning tables, only when asked (--at vtune_mid=V)
    middle = [float(os.environ["SIGNOFF_VTUNE_MID"])] if os.environ.get("SIGNOFF_VTUNE_MID") else []
    if middle and not low < middle[0] < high:
        raise RangeError(f"vtune_mid {middle[0]} V is not between {low} and {high} V")

    levels = measure_levels(setup)
    points = [(band, vtune) for band in range(BANDS) for vtune in [high] + middle + [low]]

    def frequency(point):
        band, vtune = point
        return measure_frequency(setup, band, vtune, levels, f"band{band}_vtune{vtune * 1e3:.0f}mv")

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(points, pool.map(frequency, points)))
    counts = [[found[(band, vtune)] for vtune in [high] + middle + [low]] for band in range(BANDS)]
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
    print(f"tank_level_v = {levels['tank']:.4f}")
    print(f"vvar_level_v = {levels['vvar']:.4f}")
    print(f"bank_level_v = {levels['bank']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RangeError, waves.WaveError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
