#!/usr/bin/env python3
"""Closed loop at one corner: ten reference cycles on transistors and a settling run beside them.

The transistor run starts from the presets that the loop-loaded VCO gives and a 50 ps phase error. It shows
the count and the sign of the correction and gives the model comparison, the power and the PFD overlap. The
settling run has the oscillator and dividers behavioural, fitted to the forced runs, with every other block on
transistors. It starts at the model's settled state from a reference 20 ps early, which gave the larger lock
error than a late one at every corner, and runs until the model's own transient is under 1 ps; it gives the lock
error.
Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
import run as model_run  # noqa: E402
import waves  # noqa: E402

PHASES = 4

F_TARGET = 6.4e9
T_REF = 5e-9
RATIO = 32
CYCLES = 10
TAIL = 5
# reference ahead of the transistor run's feedback at the start; make loop-late runs it 50 ps behind
START_ERROR = float(os.environ.get("LOOP_START_ERROR_PS", "50")) * 1e-12
# the settling run starts this far early and stops once the model's transient is under SETTLED_LIMIT
SETTLING_START = 20e-12
SETTLED_LIMIT = 1e-12
# the model's runs that set the settling run's length, about eight slow-corner time constants
MODEL_CYCLES = 400
SETTLED_SPREAD = 0.1e-12
STEPS_PER_CYCLE = 50
SETTLING_STEP = 10e-12
# the settling run's largest step: 20 ps moved the last cycles' errors by 0.02 ps against 10 ps and took 22 % less cpu,
# and 40 ps let one cycle jump by 0.25 ps (settling deck at tt, run by hand)
SETTLING_MAX_STEP = 20e-12
SETTLING_PROBE = 4e-9
# the band search needs only the band: over 3 to 7 ns the bands read within 2.5 MHz of their frequency over 4 to
# 10 ns at every corner, against band steps of 60 to 80 MHz, and the same bands are kept (search runs of the
# clean-clone sign-off runs of commits a0b3557 and f2f0c65); 4 ns holds the 20 tank cycles that a frequency takes
# the lock point needs the tank settled, since a preset 1 MHz off leaves a filter tail of 3 to 6 ps at cycle 40
SEARCH_RUN = (7e-9, 3e-9)
LOCK_POINT_RUN = (30e-9, 20e-9)
# the search's rounds and the three forced runs go out together, BENCH_WORKERS at a time where the machine is shared
WORKERS = int(os.environ.get("BENCH_WORKERS", "3"))
SETTLING_REF_PROBE = 3.5e-9

# the lock band reaches the model as the quadratic through the forced runs, sampled this finely
TABLE_POINTS = 9
# the force path is open through the whole run, so its resistance never acts in the model
FORCE_R_UNUSED = 1e3
START_RUN = 8e-9
REF_PROBE = 7e-9
REF_EDGE = 40e-12
TANK_KICK = 5e-3
# share of the tanks' common-level drop that reaches a bank switch node through its series cap, switch on and off
# (forced-run deck at tt, band 7)
BANK_SHARE = {1: 0.3, 0: 0.8}


class LoopError(Exception):
    pass


# the settling run drops the oscillator, the dividers, the slices, the buffers and their wires
SETTLING_DROPPED = ["xqvco", "xdivi", "xdiv16", "xdivq", "xsliceq", "xiqbuf",
                    "xwip", "xwin", "xwqp", "xwqn", "xwdp", "xwdn", "xwqdp", "xwqdn", "xwsl", "xwvt"]
# the stand-in's load on vtune was measured with the vtune wire, so that wire goes too
SETTLING_ADDED = """xosc vdd vss vtune fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 oscillator_dividers a0={a0:.9e} a1={a1:.9e} a2={a2:.9e} ratio={ratio} cload={cload:.6e}
* bias outputs into diodes like the inputs they feed
xqvco_load iqvco iqvco vdd vdd sg13_lv_pmos w=9u l=0.26u ng=3
xcml_i_load icml_i icml_i vss vss sg13_lv_nmos w=4u l=0.5u
xcml_q_load icml_q icml_q vss vss sg13_lv_nmos w=4u l=0.5u
* idle clock outputs
rclk_ip clk_i_p vss 1meg
rclk_in clk_i_n vss 1meg
rclk_qp clk_q_p vss 1meg
rclk_qn clk_q_n vss 1meg
"""


def top_netlist(curve=None, load=0.0):
    """The IP's top level, or with curve (a2, a1, a0 in Hz) and load (F on vtune) the settling run's top level."""
    text = open(os.path.join(ROOT, "cells", "floqtx.sp")).read()
    if curve is None:
        return text
    lines, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = line.split(" ")[0] in SETTLING_DROPPED
        if not dropping:
            lines.append(line)
    missing = [name for name in SETTLING_DROPPED if not re.search(rf"(?m)^{name}\s", text)]
    if missing:
        raise LoopError(f"cells/floqtx.sp has no {missing}")
    end = lines.index(".ends floqtx")
    a2, a1, a0 = curve
    lines[end:end] = SETTLING_ADDED.format(a0=a0, a1=a1, a2=a2, ratio=RATIO, cload=load).splitlines()
    return "\n".join(lines) + "\n"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def running_charge(setup, band):
    """.ic lines that give the QVCO's coupling and bank caps the charge they hold while the tanks run.

    The tanks start at their rest level, and their common level then falls by the drop that the band search's runs
    read. The varactor gates start that much above their bias and the bank switch nodes their share of it, so the
    drop leaves them at their running levels, and the varactor bias network starts at its level.
    """
    rest = setup["rest"]
    if band not in setup.get("tank_common", {}):
        raise LoopError(f"no run of band {band} gave the tanks' running common level")
    drop = rest["common"] - setup["tank_common"][band]
    if not 0 < drop < 0.5:
        raise LoopError(f"the tanks' common level falls by {drop:.4f} V as they start, outside 0 to 0.5 V")
    gates = rest["vvar"] + drop
    lines = [f".ic v(xpll.vvar)={rest['vvar']:.5f} v(xpll.xqvco.vvar_i)={rest['vvar']:.5f}"
             f" v(xpll.xqvco.vvar_q)={rest['vvar']:.5f}"]
    for core in ("i", "q"):
        lines.append(f".ic v(xpll.xqvco.xcore_{core}.vp)={gates:.5f} v(xpll.xqvco.xcore_{core}.vn)={gates:.5f}")
        for winding in ("d", "g"):
            nodes = []
            for bit, on in enumerate(bits(band, 4)):
                level = (0.0 if on else rest["bank"]) + BANK_SHARE[on] * drop
                nodes += [f"v(xpll.xqvco.xcore_{core}.xb{winding}{bit}.{node})={level:.5f}" for node in ("na", "nb")]
            lines.append(".ic " + " ".join(nodes))
    return lines


def deck(setup, band, trim, force, force_select, vtune, ref_start, stop, settling=False, running=False):
    """One run of the whole IP. ref_start=None keeps the reference low throughout, stop=None asks for the operating point.

    running=True starts the QVCO's slow nodes at their running charge (running_charge).

    settling=True gives the settling run's deck, with the oscillator and dividers behavioural.
    The transient writes its table to OUTPUT, which simulate() replaces by the run's own file.
    """
    vdd = setup["vdd"]
    levels = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    levels |= {f"trim{index}": bit for index, bit in enumerate(bits(trim, 5))}
    levels |= {f"force_sel{index}": bit for index, bit in enumerate(bits(force_select, 2))}
    levels |= {"force": force, "en": 1, "dcc_on": 1}
    ties = ["xtiehi tie_high vdd_bench 0 sg13g2_tiehi", "xtielo tie_low vdd_bench 0 sg13g2_tielo"]
    pin = {node: "tie_high" if level else "tie_low" for node, level in levels.items()}
    if ref_start is None:
        reference = "vref ref_source 0 0"
    else:
        high = T_REF / 2 - REF_EDGE
        reference = f"vref ref_source 0 pulse(0 {vdd} {ref_start:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {T_REF:.6e})"
    # the slices and the counter have no stable dc state, so the operating point starts them with the clocks low
    # and the counter in its legal all-zero state, with every dynamic node where a clock-low phase leaves it
    div16 = "xpll.xdiv16"
    preset = [f".ic v({div16}.xslice.ap)={vdd / 2 - 0.02:.4f} v({div16}.xslice.an)={vdd / 2 + 0.02:.4f}",
              f".ic v({div16}.xslice.cp)=0 v({div16}.xslice.cn)={vdd}",
              f".ic v({div16}.clk_slice)=0 v({div16}.clkb)={vdd} v({div16}.clk)=0",
              f".ic v({div16}.half)=0 v({div16}.toggle_q)={vdd} v({div16}.xtoggle.y)={vdd} v({div16}.xtoggle.x)=0",
              f".ic v({div16}.halfb)={vdd} v({div16}.clk8)=0 v({div16}.correction)={vdd} v({div16}.not_phase0)={vdd}",
              f".ic v(xpll.xsliceq.ap)={vdd / 2 - 0.02:.4f} v(xpll.xsliceq.an)={vdd / 2 + 0.02:.4f}",
              f".ic v(xpll.xsliceq.cp)=0 v(xpll.xsliceq.cn)={vdd}"]
    for stage in range(PHASES):
        preset.append(f".ic v(fb_phase{stage})=0 v({div16}.q{stage})={vdd} v({div16}.xs{stage}.y)={vdd}"
                      f" v({div16}.xs{stage}.x)={0 if stage == 0 else vdd}")
    if settling:
        preset = []
    if vtune is not None:
        preset.append(f".ic v(xpll.vtune)={vtune:.5f} v(xpll.c1)={vtune:.5f} v(xpll.cpout)={vtune:.5f}")
    # a noiseless run holds a symmetric tank at its balanced point, so the i tank starts with a small offset
    if stop is not None and "tank_level" in setup and not settling:
        level = setup["tank_level"]
        preset.append(f".ic v(xpll.i_p)={level + TANK_KICK:.5f} v(xpll.i_n)={level - TANK_KICK:.5f}")
    if running:
        preset += running_charge(setup, band)
    preset = "\n".join(preset)
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    if stop is None:
        analysis = "op\nprint v(xpll.i_p) v(xpll.i_n) v(xpll.xqvco.ct) v(xpll.vvar) v(xpll.vforce_mid)"
    elif settling:
        analysis = f"""tran {SETTLING_STEP:.4e} {stop:.6e} 0 {SETTLING_MAX_STEP:.4e}
let tank = v(xpll.xosc.count)
let supply = -i(vip)
wrdata OUTPUT v(ref_clk) v(fb) tank supply v(xpll.vtune) v(ref_source) v(xpll.up) v(xpll.dn)"""
    else:
        analysis = f"""tran {step:.4e} {stop:.6e} 0 {step:.4e}
let tank = v(xpll.i_p) - v(xpll.i_n)
let supply = -i(vip)
wrdata OUTPUT v(ref_clk) v(fb) tank supply v(xpll.vtune) v(ref_source) v(xpll.up) v(xpll.dn) v(xpll.xqvco.ct)"""
    samplers = "\n".join(f"xsample{index} sample{index} ref_clk fb_phase{index} tie_high vdd_bench 0 sg13g2_dfrbpq_1"
                         for index in range(PHASES))
    return f"""floqtx loop run
.include "{setup['header']}"
.include "{setup['netlist']}"
.include "{setup['settling_top'] if settling else setup['top']}"
{setup['extra']}
{setup['standins'] if settling else ''}
.options method=trap
vip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a kit buffer
{reference}
rref ref_source ref_in 50
xrefbuf ref_clk ref_in vdd_bench 0 sg13g2_buf_4

* codes from tie cells
{chr(10).join(ties)}

xpll vdd 0 ref_clk {pin['en']} {' '.join(pin[f'b{index}'] for index in range(4))} {' '.join(pin[f'trim{index}'] for index in range(5))}
+ {pin['force']} {pin['force_sel0']} {pin['force_sel1']} {pin['dcc_on']} clk_i_p clk_i_n clk_q_p clk_q_n fb {' '.join(f'fb_phase{index}' for index in range(PHASES))} floqtx

* specified clock loads and the logic's phase samplers
xload1 clk_i_p 0 cap_cmim w=5.16u l=5.16u
xload2 clk_i_n 0 cap_cmim w=5.16u l=5.16u
xload3 clk_q_p 0 cap_cmim w=5.16u l=5.16u
xload4 clk_q_n 0 cap_cmim w=5.16u l=5.16u
{samplers}
{preset}
.control
set num_threads=1
{analysis}
.endc
.end
"""


COLUMNS = ["ref", "fb", "tank", "supply", "vtune", "source", "up", "down"]
TRANSISTOR_COLUMNS = COLUMNS + ["common"]


def tank_level(setup):
    """Common level of the i tank at the operating point, where both of its nodes sit.

    The tanks' centre tap, the varactor bias and the bank's off level at the operating point go into setup["rest"].
    """
    path = os.path.join(setup["folder"], "operating_point.sp")
    with open(path, "w") as handle:
        handle.write(deck(setup, 7, setup["trim_guess"], 1, 1, None, None, None))
    done = subprocess.run(["ngspice", "-b", path], cwd=setup["folder"], capture_output=True, text=True)
    with open(os.path.join(setup["folder"], "operating_point.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    levels = re.findall(r"(?m)^v\(xpll\.i_[pn]\)\s*=\s*(\S+)", done.stdout)
    rest = {name: re.findall(rf"(?m)^v\(xpll\.{node}\)\s*=\s*(\S+)", done.stdout)
            for name, node in (("common", r"xqvco\.ct"), ("vvar", "vvar"), ("bank", "vforce_mid"))}
    if done.returncode != 0 or len(levels) != 2 or any(len(found) != 1 for found in rest.values()):
        raise LoopError("the operating point of the loop deck failed; see operating_point.log")
    setup["rest"] = {name: float(found[0]) for name, found in rest.items()}
    return sum(float(level) for level in levels) / 2


def simulate(setup, name, text, settling=False):
    """Runs one deck and returns its table; its CPU and wall seconds go into setup["times"][name]."""
    folder = setup["folder"]
    path = os.path.join(folder, f"{name}.sp")
    output = os.path.join(folder, f"{name}.txt")
    log_path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text.replace("OUTPUT", output))
    with measure.SLOTS:
        done = measure.timed(name, ["ngspice", "-b", path], folder)
    setup.setdefault("times", {})[name] = measure.RUN_TIMES[name]
    log = done.stdout + done.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        lines = [line for line in log.splitlines() if re.search(r"rror|Timestep|aborted", line)]
        raise LoopError(f"ngspice failed in {name} (exit {done.returncode}): {lines[:3]}")
    return waves.read_table(output, COLUMNS if settling else TRANSISTOR_COLUMNS)


def frequency(table, start):
    time_points = [t for t in table["time"]]
    edges = [edge for edge in waves.rising_edges(time_points, table["tank"], 0.0, 0.05) if edge >= start]
    if len(edges) < 20:
        raise LoopError(f"the tank gave {len(edges)} cycles after {start:g} s; the oscillator did not run")
    return 1 / waves.mean_period(edges)


def characterise(setup, band, force_select, run, running=False):
    """Frequency and vtune with the pump forced to one vforce level, the reference held low.

    The tanks' common level over the counted time goes into setup["tank_common"][band].
    """
    stop, count_from = run
    name = f"band{band}_force{force_select}_{stop * 1e9:.0f}ns"
    table = simulate(setup, name, deck(setup, band, setup["trim_guess"], 1, force_select, None, None, stop,
                                       running=running))
    vtune = waves.average(table["time"], table["vtune"], count_from, stop)
    if not running:
        setup.setdefault("tank_common", {})[band] = waves.average(table["time"], table["common"], count_from, stop)
    return frequency(table, count_from), vtune


def pump_and_filter(setup, trim, vtune):
    """The filter, the force levels and the pump as the model takes them, measured at this corner."""
    keys = [(direction, code) for code in dict.fromkeys((0, 31, trim)) for direction in ("up", "down")]
    calls = [lambda: blocks.filter_values(setup), lambda: blocks.levels(setup)]
    calls += [lambda direction=direction, code=code: blocks.pump_dc(setup, code, direction, vtune) for direction, code in keys]
    elements, force_levels, *found = measure.run_together(calls, len(calls))
    currents = dict(zip(keys, found))
    icp0, icp31, _ = measure.pump_currents(currents["up", 0], currents["down", 0],
                                           currents["up", 31], currents["down", 31])
    # the pump's charge against the skew at the PFD pins at the preset code, with this bench's loads on ref and fb:
    # its slope is the current that the loop sees and its value at zero skew the offset, both of which the static
    # currents miss while the servo settles after each pulse
    slope, charge = blocks.pump_charge(setup, trim, vtune, (currents["up", trim] + currents["down", trim]) / 2,
                                       loads="samplers")
    return {"elements": elements, "levels": force_levels, "icp0": icp0, "icp31": icp31, "slope": slope, "charge": charge}


def model_setup(setup, pump, load, trim, overlap, band, counts, points):
    """The model's parameters and tuning table. c3 carries the running QVCO's load on vtune, as in the blocks command.

    The tuning comes from the forced runs, which ran on this deck at this step. Only the lock band acts.
    """
    elements = dict(pump["elements"])
    elements["c3"] += load
    scale = pump["slope"] / measure.icp_at(pump["icp0"], pump["icp31"], trim)
    mismatch = pump["charge"] / (pump["slope"] * overlap)
    params = {"f_ref": 1 / T_REF, "vdd": setup["vdd"], "vdd_nominal": setup["vdd"], "kvdd": 0.0,
              "icp0": pump["icp0"] * scale, "icp31": pump["icp31"] * scale, "cp_mismatch": mismatch,
              "pfd_reset": overlap, **elements, **pump["levels"], "force_r": FORCE_R_UNUSED}
    curve = numpy.polyfit(*zip(*points), 2)
    low, high = min(points)[0], max(points)[0]
    sampled = [(v, float(numpy.polyval(curve, v))) for v in numpy.linspace(low, high, TABLE_POINTS)]
    tuning, _ = measure.complete_table(counts, sorted(points)[1][0], band, sampled)
    return params, tuning


def compare(setup, model, band, trim, vtune, offset, points, errors):
    """The model's response to the same start, and the largest cycle-by-cycle difference over the initial error.

    The model's VCO runs offset (Hz) off the forced runs' curve, as the transistor run's VCO did.
    """
    params, tuning = model
    f0 = float(numpy.polyval(numpy.polyfit(*zip(*points), 2), vtune)) + offset
    response = model_run.step_response(params, tuning, band, trim, vtune, f0, errors[0], len(errors),
                                       os.path.join(setup["folder"], "model"))
    return response, measure.response_difference(errors, response)


def settled_mean(errors, tail, spread):
    """Mean of the last tail errors, which must lie within spread of each other."""
    last = list(errors[-tail:])
    if len(last) < tail or not all(math.isfinite(error) for error in last):
        raise LoopError(f"the model gave {len(errors)} cycles, not {tail} finite ones to settle on")
    if max(last) - min(last) > spread:
        raise LoopError(f"the model still moves {(max(last) - min(last)) * 1e12:.3f} ps over its last {tail} cycles")
    return sum(last) / tail


def settling_count(responses, settled, tail, limit):
    """Fewest cycles after which each response's last tail cycles, and every cycle it gives later, are within
    limit of settled."""
    if not responses or any(len(response) < tail for response in responses):
        raise LoopError(f"a model response has fewer than {tail} cycles")
    count = tail
    for response in responses:
        if not all(math.isfinite(error) for error in response):
            raise LoopError("a model response has a value that is not a number")
        outside = [cycle for cycle, error in enumerate(response, 1) if abs(error - settled) >= limit]
        if outside:
            count = max(count, outside[-1] + tail)
    if count > min(len(response) for response in responses):
        raise LoopError(f"the model's transient is not under {limit * 1e12:g} ps for {tail} cycles "
                        f"within its {min(len(response) for response in responses)} cycles")
    return count


def lock_errors(runs, tail):
    """The error of largest magnitude over each run's last tail cycles, and the worst of those, signs kept."""
    if not runs or any(len(run) < tail for run in runs):
        raise LoopError(f"a settling run has fewer than {tail} cycles")
    each = [waves.worst(run[-tail:]) for run in runs]
    return each, waves.worst(each)


def model_settling(setup, model, band, trim, vtune, offset, points):
    """The model's settled vtune and error from the preset, and the cycle count after which the model's response
    from the settling run's start stays within SETTLED_LIMIT of that error."""
    params, tuning = model
    curve = numpy.polyfit(*zip(*points), 2)
    folder = os.path.join(setup["folder"], "model")
    errors, figures = model_run.step_figures(params, tuning, band, trim, vtune,
                                             float(numpy.polyval(curve, vtune)) + offset, 0.0, MODEL_CYCLES,
                                             folder, tag="settled")
    if "vtune_v" not in figures or not math.isfinite(figures["vtune_v"]):
        raise LoopError("the model's settled run printed no vtune")
    settled_vtune = figures["vtune_v"]
    settled = settled_mean(errors, TAIL, SETTLED_SPREAD)
    f0 = float(numpy.polyval(curve, settled_vtune)) + offset
    response = model_run.step_response(params, tuning, band, trim, settled_vtune, f0, SETTLING_START, MODEL_CYCLES,
                                       folder, tag="settling")
    return settled_vtune, settled, settling_count([response], settled, TAIL, SETTLED_LIMIT)


def vco_offset(table, points, start, stop):
    """The tank's frequency over [start, stop] less the forced runs' curve at vtune averaged over the same time."""
    edges = [edge for edge in waves.rising_edges(table["time"], table["tank"], 0.0, 0.05) if start <= edge <= stop]
    curve = numpy.polyfit(*zip(*points), 2)
    vtune = waves.average(table["time"], table["vtune"], start, stop)
    return 1 / waves.mean_period(edges) - float(numpy.polyval(curve, vtune))


def phase_errors(table, cycles, half):
    ref_edges = waves.rising_edges(table["time"], table["ref"], half, 0.1)
    fb_edges = waves.rising_edges(table["time"], table["fb"], half, 0.1)
    if len(ref_edges) < cycles:
        raise LoopError(f"only {len(ref_edges)} reference edges")
    return ref_edges, fb_edges, waves.offsets(ref_edges[:cycles], fb_edges)


def settle(setup, band, trim, vtune, points, offset, load, cycles):
    """The settling run, cycles long, from vtune and C1 at vtune and a reference SETTLING_START ahead of the
    behavioural feedback. Returns its reference edges and errors, and the reference buffer's delay.

    A probe up to the first feedback edge gives that edge, and a reference edge after it gives the buffer's delay.
    """
    a2, a1, a0 = numpy.polyfit(*zip(*points), 2)
    top = os.path.join(setup["folder"], "floqtx_settling.sp")
    with open(top, "w") as handle:
        handle.write(top_netlist((a2, a1, a0 + offset), load))
    setup["settling_top"] = top
    half = setup["vdd"] / 2
    probe = simulate(setup, "settling_probe", deck(setup, band, trim, 0, 1, vtune, SETTLING_REF_PROBE, SETTLING_PROBE,
                                                   settling=True), settling=True)
    fb_edges = waves.rising_edges(probe["time"], probe["fb"], half, 0.1)
    if not fb_edges or fb_edges[0] > SETTLING_REF_PROBE - 0.5e-9:
        raise LoopError(f"no behavioural feedback edge before {SETTLING_REF_PROBE - 0.5e-9:g} s")
    ref_edges = waves.rising_edges(probe["time"], probe["ref"], half, 0.1)
    source = waves.rising_edges(probe["time"], probe["source"], half, 0.1)
    if not ref_edges or not source:
        raise LoopError("the reference buffer did not switch in the settling probe")
    buffer_delay = ref_edges[0] - source[0]

    ref_start = fb_edges[0] - SETTLING_START - buffer_delay - REF_EDGE / 2
    if ref_start < 0.1e-9:
        raise LoopError(f"the first behavioural feedback edge comes at {fb_edges[0]:.3e} s, too early for the reference")
    stop = ref_start + (cycles - 0.4) * T_REF
    table = simulate(setup, "settling", deck(setup, band, trim, 0, 1, vtune, ref_start, stop, settling=True), settling=True)
    ref_edges, _, errors = phase_errors(table, cycles, half)
    return (ref_edges[:cycles], errors), buffer_delay


def transistor_run(setup, band, trim, vtune, start_error=START_ERROR, cycles=CYCLES):
    """cycles reference cycles on transistors from start_error, after a start run that gives the buffer delay."""
    # the start run matches the loop run up to the first feedback edge; a late reference edge then gives the buffer delay
    start = simulate(setup, "start", deck(setup, band, trim, 0, 1, vtune, REF_PROBE, START_RUN, running=True))
    half = setup["vdd"] / 2
    fb_edges = waves.rising_edges(start["time"], start["fb"], half, 0.1)
    probe = waves.rising_edges(start["time"], start["ref"], half, 0.1)
    source = waves.rising_edges(start["time"], start["source"], half, 0.1)
    if not fb_edges or fb_edges[0] > REF_PROBE - 0.5e-9:
        raise LoopError(f"no feedback edge before {REF_PROBE - 0.5e-9:g} s")
    if not probe or not source:
        raise LoopError("the reference buffer did not switch")
    buffer_delay = probe[0] - source[0]
    ref_start = fb_edges[0] - start_error - buffer_delay - REF_EDGE / 2
    if ref_start < 0.1e-9:
        raise LoopError(f"the first feedback edge comes at {fb_edges[0]:.3e} s, too early to place the reference before it")

    stop = ref_start + (cycles + 0.6) * T_REF
    run = simulate(setup, "loop", deck(setup, band, trim, 0, 1, vtune, ref_start, stop, running=True))
    ref_edges, fb_edges, errors = phase_errors(run, cycles, half)
    tank_edges = waves.rising_edges(run["time"], run["tank"], 0.0, 0.05)
    counted = [edge for edge in fb_edges if edge >= ref_edges[0] - T_REF / 2]
    vco_cycles = waves.counts_between(counted, tank_edges)
    if len(vco_cycles) < cycles - 1:
        raise LoopError(f"{len(counted)} feedback edges in {cycles} reference cycles")
    return run, ref_edges, errors, vco_cycles, buffer_delay


def loop_setup():
    """signoff's setup with the IP's top level written into the run's folder."""
    setup = measure.signoff_setup("sg13g2_buf_4", LoopError)
    top = os.path.join(setup["folder"], "floqtx_top.sp")
    with open(top, "w") as handle:
        handle.write(top_netlist())
    setup.update(top=top, begun=time.time(),
                 standins=f'.include "{os.path.join(ROOT, "benches", "standins.sp")}"',
                 trim_guess=measure.trim_choice(220e6, blocks.TARGET_GAIN))
    return setup


def presets(setup):
    """The lock band by the logic's search, the forced runs' points, the lock point, the gain there and the trim code."""
    setup["tank_level"] = tank_level(setup)
    band, counts = measure.band_search(lambda band: characterise(setup, band, 1, SEARCH_RUN)[0], workers=WORKERS)
    forced = [lambda select=select: characterise(setup, band, select, LOCK_POINT_RUN, running=True)[::-1]
              for select in (0, 1, 2)]
    points = measure.run_together(forced, WORKERS)
    vtune, kvco = measure.lock_point(points)
    return band, counts, points, vtune, kvco, measure.trim_choice(kvco, blocks.TARGET_GAIN)


def main():
    setup = loop_setup()
    band, counts, points, vtune, kvco, trim = presets(setup)

    # the settling run takes the forced runs' curve, the pump, the QVCO's load on vtune and the PFD's overlap from
    # the PFD and pump deck of the blocks command, so it runs beside the transistor run
    def settling_side():
        load, pump, (ripple_overlap, _) = measure.run_together(
            [lambda: blocks.vtune_load(setup, band, vtune), lambda: pump_and_filter(setup, trim, vtune),
             lambda: blocks.ripple(setup, trim, vtune, loads="samplers", cycles=blocks.RIPPLE_CYCLES_AT_LOCK)],
            WORKERS)
        if not load > 0:
            raise LoopError(f"the QVCO's load on vtune measured {load:.3e} F")
        model = model_setup(setup, pump, load, trim, ripple_overlap, band, counts, points)
        settled_vtune, settled_error, cycles = model_settling(setup, model, band, trim, vtune, 0.0, points)
        settling, delay = settle(setup, band, trim, settled_vtune, points, 0.0, load, cycles)
        return load, pump, ripple_overlap, settled_vtune, settled_error, cycles, settling, delay

    transistor = measure.urgent(lambda: transistor_run(setup, band, trim, vtune))
    transistors, side = measure.run_together([transistor, settling_side], 2)
    load, pump, ripple_overlap, settled_vtune, settled_error, cycles, settling, settling_delay = side
    run, ref_edges, errors, vco_cycles, buffer_delay = transistors
    correction = measure.correction(errors, TAIL)
    window = (ref_edges[CYCLES - TAIL], ref_edges[CYCLES - 1])
    half = setup["vdd"] / 2
    power = setup["vdd"] * waves.average(run["time"], run["supply"], *window)
    offset = vco_offset(run, points, *window)
    offset_first = vco_offset(run, points, ref_edges[0], ref_edges[TAIL])
    overlap = measure.overlap(run["time"], run["up"], run["down"], half, window[0])
    model = model_setup(setup, pump, load, trim, overlap, band, counts, points)
    model_errors, model_error = compare(setup, model, band, trim, vtune, offset, points, errors)
    _, lock_error = lock_errors([settling[1]], TAIL)

    with open(os.path.join(setup["folder"], "phase_error.csv"), "w") as handle:
        handle.write("cycle,time_s,error_ps,model_error_ps\n")
        for cycle, (edge, error, model_value) in enumerate(zip(ref_edges, errors, model_errors), 1):
            handle.write(f"{cycle},{edge:.6e},{error * 1e12:.3f},{model_value * 1e12:.3f}\n")
    with open(os.path.join(setup["folder"], "settling.csv"), "w") as handle:
        handle.write("cycle,time_s,error_ps\n")
        for cycle, (edge, error) in enumerate(zip(*settling), 1):
            handle.write(f"{cycle},{edge:.6e},{error * 1e12:.3f}\n")

    for band_probed, f in sorted(counts.items()):
        print(f"f_band{band_probed}_ghz = {f / 1e9:.5f}")
    for v, f in points:
        print(f"# forced vtune {v:.4f} V gives {f / 1e9:.5f} GHz")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vtune_load_pf = {load * 1e12:.4f}")
    print(f"ref_buffer_delay_ps = {buffer_delay * 1e12:.2f}")
    print(f"settling_ref_buffer_delay_ps = {settling_delay * 1e12:.2f}")
    print("# transistor run, ten reference cycles")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"vco_cycles_per_fb_min = {min(vco_cycles)}")
    print(f"vco_cycles_per_fb_max = {max(vco_cycles)}")
    print(f"correction_ps = {correction * 1e12:.3f}")
    print(f"transistor_tail_error_ps = {abs(waves.worst(errors[CYCLES - TAIL:])) * 1e12:.3f}")
    print(f"vco_offset_mhz = {offset / 1e6:.3f}")
    print(f"vco_offset_first_mhz = {abs(offset_first) / 1e6:.3f}")
    print(f"vco_offset_first_signed_mhz = {offset_first / 1e6:.3f}")
    print(f"pfd_overlap_ps = {overlap * 1e12:.1f}")
    print(f"model_error_pct = {model_error * 100:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"transistor_cpu_minutes = {setup['times']['loop'][0] / 60:.2f}")
    print(f"transistor_wall_minutes = {setup['times']['loop'][1] / 60:.2f}")
    print(f"# settling run, {cycles} reference cycles, behavioural oscillator and dividers")
    print(f"settling_cycles = {cycles}")
    print(f"settling_pfd_overlap_ps = {ripple_overlap * 1e12:.1f}")
    print(f"settling_vtune_v = {settled_vtune:.5f}")
    print(f"model_settled_error_ps = {settled_error * 1e12:.3f}")
    print(f"settling_start_error_ps = {settling[1][0] * 1e12:.2f}")
    print(f"settling_cpu_minutes = {setup['times']['settling'][0] / 60:.2f}")
    print(f"settling_wall_minutes = {setup['times']['settling'][1] / 60:.2f}")
    print(f"lock_error_ps = {abs(lock_error) * 1e12:.3f}")
    print(f"lock_error_signed_ps = {lock_error * 1e12:.3f}")
    measure.print_run_times()
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - setup['begun']) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, waves.WaveError, measure.MeasureError, model_run.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
