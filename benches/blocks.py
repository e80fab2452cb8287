#!/usr/bin/env python3
"""Every block at one corner, measured through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the model's rows."""

import math
import os
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import run as model_run  # noqa: E402
import vco_noise  # noqa: E402

# pump current times vco gain that gives 5 MHz and 66 degrees with the loop filter
TARGET_GAIN = 600e-6 * 220e6
TRIM_GUESS = 11
STEPS_PER_CYCLE = 50
# the tank starts at its running common level with the i pair 2*TANK_KICK apart, and counts once the tanks have
# pulled into quadrature, which rings the frequency by up to 5 MHz until about 5 ns; 3.5 ns holds the 20 cycles
# that a count needs down to 6 GHz
VCO_RUN = (8.5e-9, 5e-9)
TANK_KICK = 40e-3
# the running level comes from a run at band 7 started from TANK_GUESS, read over its last 2 ns, where the centre
# tap rings by about 1 mV
TANK_GUESS = 0.46
LEVEL_RUN = 5e-9
LEVEL_WINDOW = 2e-9
LEVEL_BAND = 7
# runs that go out together do so BENCH_WORKERS at a time, where the machine is shared
WORKERS = int(os.environ.get("BENCH_WORKERS", "3"))
TANK_STARTED = 0.1
RIPPLE_AMPLITUDE = 10e-3
SUPPLY_STEP = 0.05
RIPPLE_CYCLES = 16
# the tone over the last 8 of 10 cycles reads within 0.01 % of that over the last 8 of 16
RIPPLE_CYCLES_AT_LOCK = 10
FORCE_RUN = 1.5e-6
TANK_DRIVE = (0.6, 0.4)

# kick runs and the held points of .noise
# the kicked pair at 100 steps a cycle reads the sensitivity and the tank capacitance within 0.5 % of 200 steps,
# since both runs take the same steps and only their difference is read
KICK_STEPS = 100
TANK_NODES = "v(i_p) v(i_n) v(q_p) v(q_n) v(xqvco.gi_p) v(xqvco.gi_n) v(xqvco.gq_p) v(xqvco.gq_n)"
KICK_CHARGE = 16e-15
KICK_PULSE = (1e-12, 2e-12)
KICK_EVENTS = 6
KICK_FIRST = 3.5e-9
# the phase rings for about 1.5 ns after a kick while the amplitude and the i/q coupling settle
KICK_SETTLE = 1.4e-9
KICK_WINDOW = 0.4e-9
KICK_QUIET = 0.8e-9
KICK_LINEARITY = 0.1
HELD_POINTS = 16
# vtune held, then up, down and up by LOAD_STEP in LOAD_RAMP each; the varactor charge still rings for about
# 4 ns after the start kick, so the ramps begin at 5 ns
LOAD_HOLD = 5e-9
LOAD_RAMP = 1e-9
LOAD_STEP = 20e-3
LOAD_GUARD = 0.1e-9
LOAD_STEPS = 200
CORES = 2
# fb delay of the pump's second charge run, a few percent of the overlap
PUMP_PROBE = 10e-12


def head(setup, title):
    return f"""{title}
.include "{setup['header']}"
.include "{setup['netlist']}"
{setup['extra']}
.options method=trap
"""


def bias_block(vdd):
    """The bias cell on its own supply with its other outputs into diodes like their consumers'."""
    return f"""vsupply vdd 0 {vdd}
xtiehi tie_high vdd 0 sg13g2_tiehi
xtielo tie_low vdd 0 sg13g2_tielo
xbias vdd 0 tie_high iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
xqvco_diode iqvco iqvco vdd vdd sg13_lv_pmos w=9u l=0.26u ng=3
xdiv2_i_diode icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdiv2_q_diode icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u
"""


def pins(code, width):
    return " ".join("tie_high" if (code >> index) & 1 else "tie_low" for index in range(width))


def pump_block(trim, force, select, up, down, vco_load=True):
    """Pump with its codes from tie cells, the filter, and the disabled QVCO's varactors and wire on vtune."""
    load = "xvco_load vdd 0 vtune tie_low tie_low tie_low tie_low tie_low iqvco vvar vforce_mid vi_p vi_n vq_p vq_n qvco\n" if vco_load else ""
    return f"""xcp vdd 0 {up} {down} icp {pins(trim, 5)} {force} {pins(select, 2)}
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
xwvt vtune 0 cparasitic c=10f
""" + load


def levels(setup):
    text = head(setup, "force levels at the operating point") + bias_block(setup["vdd"]) \
        + pump_block(0, "tie_high", 1, "tie_low tie_high", "tie_low tie_high") + """.control
set num_threads=1
op
let vforce_lo = v(vforce_lo)
let vforce_mid = v(vforce_mid)
let vforce_hi = v(vforce_hi)
echo "vforce_lo = $&vforce_lo"
echo "vforce_mid = $&vforce_mid"
echo "vforce_hi = $&vforce_hi"
.endc
.end
"""
    return measure.run(setup, "levels", text, ["vforce_lo", "vforce_mid", "vforce_hi"])


def filter_values(setup):
    """Each element of three filter copies, driven at one node with the other two held."""
    text = head(setup, "loop filter elements") + """xin a1 a2 a3 0 lpf
va1 a1 0 dc 0.6 ac 1
va2 a2 0 dc 0.5 ac 0
va3 a3 0 dc 0.6 ac 0
xc1 b1 b2 b3 0 lpf
vb1 b1 0 dc 0.6 ac 0
vb2 b2 0 dc 0.6 ac 1
vb3 b3 0 dc 0.5 ac 0
xvt c1 c2 c3 0 lpf
vc1 c1 0 dc 0.6 ac 0
vc2 c2 0 dc 0.6 ac 0
vc3 c3 0 dc 0.6 ac 1
.control
set num_threads=1
op
let r1_kohm = 0.1 / abs(i(va2)) / 1e3
let r3_kohm = 0.1 / abs(i(vb3)) / 1e3
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
ac lin 1 1meg 1meg
let c2_pf = abs(imag(i(va1))) / (2*pi*1e6) / 1e-12
let c1_pf = abs(imag(i(vb2))) / (2*pi*1e6) / 1e-12
let c3_pf = abs(imag(i(vc3))) / (2*pi*1e6) / 1e-12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
.endc
.end
"""
    return measure.filter_elements(measure.run(setup, "filter", text, ["r1_kohm", "r3_kohm", "c1_pf", "c2_pf", "c3_pf"]))


def pump_dc(setup, trim, direction, vout):
    """Pump current with one switch pair on and the output held at the mid force level."""
    up = "tie_high tie_low" if direction == "up" else "tie_low tie_high"
    down = "tie_high tie_low" if direction == "down" else "tie_low tie_high"
    text = head(setup, f"pump {direction} current at trim {trim}") + bias_block(setup["vdd"]) + f"""xcp vdd 0 {up} {down} icp {pins(trim, 5)} tie_low {pins(1, 2)}
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
vout cpout 0 {vout:.5f}
.control
set num_threads=1
op
let current = abs(i(vout))
echo "current = $&current"
.endc
.end
"""
    return measure.run(setup, f"pump_{direction}_{trim}", text, ["current"])["current"]


def path_offset(setup, name, loads="port"):
    """Skew at the PFD pins that the ref and fb paths add, fb minus ref, at zero source delay."""
    return measure.run(setup, name, pump.offset_deck(setup, loads), ["skew_ps"])["skew_ps"] * 1e-12


def pump_line(setup, trim, vout, current, loads="port"):
    """The pump's charge a reference cycle against the skew at the PFD pins, from two runs of the pump bench's deck
    near zero skew: the slope, the charge at zero skew and the fb source delay at which the charge is zero.

    The slope is the current that the loop sees, below the static current where the servo settles after each pulse.
    """
    offset = path_offset(setup, "charge_offset", loads)
    delays = (-offset, PUMP_PROBE - offset)
    calls = [lambda name=name, delay=delay: measure.run(setup, name, pump.charge_deck(setup, delay, False, trim, vout, loads=loads),
                                                        ["charge_fc", "skew_ps"])
             for name, delay in zip((f"charge_{trim}_zero", f"charge_{trim}_probe"), delays)]
    points = [(found["skew_ps"] * 1e-12, found["charge_fc"] * 1e-15) for found in measure.run_together(calls, 2)]
    try:
        lock_skew, slope = pump.secant(*points)
    except pump.PumpError as error:
        raise measure.MeasureError(str(error)) from None
    if not 0.5 * current < slope < 1.5 * current:
        raise measure.MeasureError(f"the pump's charge slope {slope * 1e6:.1f} uA is far from its static {current * 1e6:.1f} uA")
    return slope, pump.zero_skew_charge(points, slope), pump.source_delay(delays[0], points[0][0], lock_skew)


def pump_charge(setup, trim, vout, current, loads="port"):
    """The charge slope and the charge at zero skew of pump_line."""
    return pump_line(setup, trim, vout, current, loads)[:2]


def pump_noise(setup, trim, vout):
    """Output current noise of the pump with up and down both on, as at lock, the output held at the lock point."""
    text = head(setup, "pump noise with both switches on") + bias_block(setup["vdd"]) + f"""xcp vdd 0 tie_high tie_low tie_high tie_low icp {pins(trim, 5)} tie_low {pins(1, 2)}
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
vout cpout 0 dc {vout:.5f} ac 1
* the current into the held output read as a voltage, for .noise
hsense sense 0 vout 1
.control
set num_threads=1
noise v(sense) vout dec 10 {budget.LOW:.3e} {budget.HIGH:.3e}
setplot noise1
wrdata OUTPUT onoise_spectrum
.endc
.end
"""
    measure.run(setup, "pump_noise", text)
    try:
        data = numpy.loadtxt(os.path.join(setup["folder"], "pump_noise.txt"), ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"no pump noise table: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise measure.MeasureError("the pump noise table is too short")
    return data[:, 0], data[:, 1] ** 2


def force_settling(setup, force_levels):
    """vtune and the C1 node forced from the high level to the low one through the pump's switches."""
    high = force_levels["vforce_hi"]
    text = head(setup, "force settling from vforce_hi to vforce_lo") + bias_block(setup["vdd"]) \
        + pump_block(0, "tie_high", 0, "tie_low tie_high", "tie_low tie_high") + f"""
.ic v(vtune)={high:.5f} v(c1)={high:.5f} v(cpout)={high:.5f}
.control
set num_threads=1
tran 1n {FORCE_RUN:.3e} 0 2n
wrdata OUTPUT v(vtune) v(c1)
.endc
.end
"""
    measure.run(setup, "force", text)
    time, (vtune, c1) = measure.read_columns(os.path.join(setup["folder"], "force.txt"), 2)
    tau = measure.settling(time, vtune, force_levels["vforce_lo"], 10e-9)
    return tau, time, vtune


def ripple(setup, trim, vstart, delay=None, loads="port", cycles=RIPPLE_CYCLES):
    """PFD, pump and filter with the top level's drive, fb's source later than ref's by delay (by default the delay
    that brings the two edges together at the PFD pins): up/down overlap and the vtune tone at the reference."""
    vdd = setup["vdd"]
    if delay is None:
        delay = -path_offset(setup, "ripple_offset", loads)
    period = 1 / measure.F_REF
    text = head(setup, "pfd, pump and filter near lock") + bias_block(vdd) + f"""
{pump.drive(setup, delay, loads=loads)}

xpfd vdd 0 ref fb up upb dn dnb pfd
xwup up 0 cparasitic c=3f
xwupb upb 0 cparasitic c=3f
xwdn dn 0 cparasitic c=3f
xwdnb dnb 0 cparasitic c=3f
""" + pump_block(trim, "tie_low", 1, "up upb", "dn dnb", vco_load=False) + f"""
.ic v(vtune)={vstart:.5f} v(c1)={vstart:.5f} v(cpout)={vstart:.5f}
.control
set num_threads=1
tran 4p {pump.FIRST_EDGE + cycles * period:.4e} 0 4p
wrdata OUTPUT v(up) v(dn) v(vtune)
.endc
.end
"""
    measure.run(setup, "ripple", text)
    time, (up, down, vtune) = measure.read_columns(os.path.join(setup["folder"], "ripple.txt"), 3)
    start = pump.FIRST_EDGE + (cycles - 8) * period
    return measure.overlap(time, up, down, vdd / 2, start), measure.tone(time, vtune, measure.F_REF, start)


def ripple_at_lock(setup, trim, vtune, current):
    """The pump's line, then the ripple run at the source delay where the net charge is zero, as in the locked loop."""
    slope, charge, delay = pump_line(setup, trim, vtune, current)
    return (slope, charge), ripple(setup, trim, vtune, delay, cycles=RIPPLE_CYCLES_AT_LOCK)


def buffer_slope(setup):
    """Delay from the tank's rising crossing to clk_i_p at two buffer supplies, one driven tank for both.

    The duty-cycle corrector is held, since it settles over tens of ns and the run is 30 cycles long.
    """
    freq = measure.F_TARGET
    step = 1 / freq / 200
    vcm, amp = TANK_DRIVE
    supplies = [setup["vdd"] - SUPPLY_STEP, setup["vdd"] + SUPPLY_STEP]
    lines = [head(setup, "i/q buffer delay against supply"),
             f"vsource_i_p drive_i_p 0 sin({vcm} {amp} {freq} 0 0 0)",
             f"vsource_i_n drive_i_n 0 sin({vcm} {amp} {freq} 0 0 180)",
             f"vsource_q_p drive_q_p 0 sin({vcm} {amp} {freq} 0 0 -90)",
             f"vsource_q_n drive_q_n 0 sin({vcm} {amp} {freq} 0 0 90)"]
    for index, supply in enumerate(supplies):
        lines += [f"vbuffer{index} vbuf{index} 0 {supply:.4f}"]
        lines += [f"rtank{index}_{node} drive_{node} {node}{index} 200" for node in ("i_p", "i_n", "q_p", "q_n")]
        lines += [f"xheld{index} held{index} vbuf{index} 0 sg13g2_tielo"]
        lines += [f"xbuffer{index} vbuf{index} 0 i_p{index} i_n{index} q_p{index} q_n{index} held{index} clk{index}_i_p clk{index}_i_n clk{index}_q_p clk{index}_q_n iqbuf"]
        lines += [f"xload{index}_{node} clk{index}_{node} 0 cap_cmim w=5.16u l=5.16u" for node in ("i_p", "i_n", "q_p", "q_n")]
    lines += [".control", "set num_threads=1", f"tran {step:.4e} {30 / freq:.4e} 0 {step:.4e}",
              "wrdata OUTPUT v(i_p0)-v(i_n0) v(clk0_i_p) v(i_p1)-v(i_n1) v(clk1_i_p)", ".endc", ".end", ""]
    measure.run(setup, "buffers", "\n".join(lines))
    time, (drive0, out0, drive1, out1) = measure.read_columns(os.path.join(setup["folder"], "buffers.txt"), 4)
    start = 15 / freq
    delays = [measure.edge_delay(time, drive0, out0, supplies[0] / 2, start),
              measure.edge_delay(time, drive1, out1, supplies[1] / 2, start)]
    # a delay near a whole period can be timed from the next edge at one supply, so the difference is wrapped
    period = 1 / freq
    change = (delays[1] - delays[0] + period / 2) % period - period / 2
    return change / (supplies[1] - supplies[0]), delays


def qvco_loads(dividers=True):
    """The QVCO's loads in the loop: both /2 cells with the slices that follow them, the I/Q buffers and wiring."""
    lines = ["", "* dividers with the slices that follow them, and the output buffers into 40 fF" if dividers
             else "* output buffers into 40 fF"]
    if dividers:
        lines += ["xdivi vdd 0 i_p i_n icml_i div_p div_n div2", "xslicei vdd 0 div_p div_n slicei_out c2c",
                  "xdivq vdd 0 q_p q_n icml_q divq_p divq_n div2", "xsliceq vdd 0 divq_p divq_n sliceq_out c2c"]
    lines += ["xiqbuf vdd 0 i_p i_n q_p q_n tie_high clk_i_p clk_i_n clk_q_p clk_q_n iqbuf"]
    lines += [f"xload{index} clk_{node} 0 cap_cmim w=5.16u l=5.16u" for index, node in enumerate(("i_p", "i_n", "q_p", "q_n"), 1)]
    lines += ["", "* wiring estimates"] + [f"xw{node.replace('_', '')} {node} 0 cparasitic c=6f" for node in ("i_p", "i_n", "q_p", "q_n")]
    if dividers:
        lines += [f"xw{name} {node} 0 cparasitic c=4f" for name, node in
                  (("dp", "div_p"), ("dn", "div_n"), ("qdp", "divq_p"), ("qdn", "divq_n"))]
    return "\n".join(lines + [""])


def settled_start(level):
    """.ic lines that start both tanks at their running common level, the i pair apart by 2*TANK_KICK.

    The tanks' common level falls by about 0.15 V from the operating point once they swing, and from the operating
    point that fall drags the varactor and bank bias nodes through their coupling caps, which then creep back over
    tens of ns. Started at the running level, the operating point sets those nodes where the running tank keeps them.
    """
    return (f".ic v(i_p)={level + TANK_KICK:.5f} v(i_n)={level - TANK_KICK:.5f}"
            f" v(q_p)={level:.5f} v(q_n)={level:.5f}")


def vco_deck(setup, band, select, vdd, stop, level):
    """The QVCO with its real loads (both /2 cells, their slices, the I/Q buffers), vtune forced by the pump,
    started at the tanks' running level."""
    step = 1 / (measure.F_TARGET * STEPS_PER_CYCLE)
    return head(setup, f"loop-loaded qvco at band {band}") + f"""vsupply vdd 0 {vdd:.4f}
xtiehi tie_high vdd 0 sg13g2_tiehi
xtielo tie_low vdd 0 sg13g2_tielo
xbias vdd 0 tie_high iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
xcp vdd 0 tie_low tie_high tie_low tie_high icp {pins(setup['trim_guess'], 5)} tie_high {pins(select, 2)}
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
xwvt vtune 0 cparasitic c=10f
xqvco vdd 0 vtune {pins(band, 4)} tie_high iqvco vvar vforce_mid i_p i_n q_p q_n qvco
""" + qvco_loads() + f"""
{settled_start(level)}
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata OUTPUT v(i_p)-v(i_n) v(vtune) v(xqvco.ct)
.endc
.end
"""


def tank_level(setup, vdd):
    """Running common level of the tanks at band 7 and vforce_mid, the centre tap's mean at the end of a run started
    from TANK_GUESS, kept for each supply. The tap follows the swing within a few ns, and a start 0.15 V off leaves
    its reading about 1 mV off."""
    name = f"vco_level_{vdd:.3f}v"
    measure.run(setup, name, vco_deck(setup, LEVEL_BAND, 1, vdd, LEVEL_RUN, TANK_GUESS))
    time, (tank, _, tap) = measure.read_columns(os.path.join(setup["folder"], f"{name}.txt"), 3)
    last = time >= LEVEL_RUN - LEVEL_WINDOW
    if numpy.max(numpy.abs(tank[last])) < TANK_STARTED:
        raise measure.MeasureError(f"the tank at band {LEVEL_BAND} swings under {TANK_STARTED} V at {vdd:.3f} V; the oscillator did not start")
    level = float(numpy.mean(tap[last]))
    setup.setdefault("tank_levels", {})[round(vdd, 4)] = level
    return level


def held_qvco(setup, band, vtune, dividers, control=None):
    """The QVCO at a held vtune with its loads, biased by the bias cell as in the loop.

    The kick runs leave out the dividers, whose extracted netlists cost more than the QVCO and the buffers for about
    1 % of the tank's capacitance, and the bias cell's divider outputs then go into diodes like the dividers' inputs.
    vtune comes from a source, so the filter's noise, which the budget counts on its own, stays out of .noise.
    """
    diodes = "" if dividers else """xdiv2_i_diode icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdiv2_q_diode icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u
"""
    return f"""vsupply vdd 0 {setup['vdd']:.4f}
xtiehi tie_high vdd 0 sg13g2_tiehi
xtielo tie_low vdd 0 sg13g2_tielo
xbias vdd 0 tie_high iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
{diodes}vtune vtune 0 {control or f"{vtune:.5f}"}
xwvt vtune 0 cparasitic c=10f
xqvco vdd 0 vtune {pins(band, 4)} tie_high iqvco vvar vforce_mid i_p i_n q_p q_n qvco
""" + qvco_loads(dividers)


def kick_times(period):
    """Centre of each i kick, later by 1/(2 KICK_EVENTS) of a cycle at every kick so that the kicks cover half a cycle,
    then one at the last kick's phase, and the run's end. The sensitivity of a differential tank changes sign over
    half a cycle, so half a cycle gives the whole curve."""
    cycles = round((KICK_SETTLE + KICK_WINDOW) / period)
    spacing = (cycles + 1 / (2 * KICK_EVENTS)) * period
    times = [KICK_FIRST + index * spacing for index in range(KICK_EVENTS)]
    times.append(times[-1] + cycles * period)
    return times, times[-1] + spacing


def kick_pulses(times, charges, delay):
    """One pwl current of short trapezoids, each of its charge, centred at times plus delay."""
    edge, flat = KICK_PULSE
    points = ["0 0"]
    for time, charge in zip(times, charges):
        centre, current = time + delay, charge / (edge + flat)
        points += [f"{centre - flat / 2 - edge:.6e} 0", f"{centre - flat / 2:.6e} {current:.6e}",
                   f"{centre + flat / 2:.6e} {current:.6e}", f"{centre + flat / 2 + edge:.6e} 0"]
    return "pwl(" + "\n+ ".join(points) + ")"


def kick_run(setup, band, vtune, level, name, kicks, stop, period):
    """The QVCO at vtune, started at the tanks' running level, then kicked in i and a quarter cycle later in q.

    kicks holds (time, charge) pairs. The tanks and gate windings are written from 1 ns before the first kick.
    """
    step = 1 / (measure.F_TARGET * KICK_STEPS)
    times, charges = zip(*kicks)
    text = head(setup, f"qvco kicks at band {band}") + held_qvco(setup, band, vtune, dividers=False) + f"""
{settled_start(level)}
ikick_i i_n i_p {kick_pulses(times, charges, 0.0)}
ikick_q q_n q_p {kick_pulses(times, charges, period / 4)}
.control
set num_threads=1
tran {step:.4e} {stop:.4e} {KICK_FIRST - 1e-9:.4e} {step:.4e}
wrdata OUTPUT {TANK_NODES}
.endc
.end
"""
    measure.run(setup, name, text)
    return measure.read_columns(os.path.join(setup["folder"], f"{name}.txt"), 8)


def held_noise(setup, band, vtune, points, ratio):
    """Noise current at the carrier into the i tank, with both tanks and gate windings held at each point of the cycle.

    The currents into the held nodes add up as (i_p - i_n + ratio (gi_p - gi_n)) / 2, one differential current
    into the i tank, the gate winding's weighted by its share of the swing.
    """
    holds = ["i_p", "i_n", "q_p", "q_n", "xqvco.gi_p", "xqvco.gi_n", "xqvco.gq_p", "xqvco.gq_n"]
    names = ["vhold_" + node.replace("xqvco.", "") for node in holds]
    lines = [head(setup, f"qvco noise at held points, band {band}") + held_qvco(setup, band, vtune, dividers=True),
             "* tanks and gate windings held at the first point"]
    lines += [f"{name} {node} 0 dc {points[0][index]:.5f}" + (" ac 1" if index == 0 else "")
              for index, (name, node) in enumerate(zip(names, holds))]
    lines += ["hsense_p sense_p 0 vhold_i_p 0.5", "hsense_n sense_n sense_p vhold_i_n -0.5",
              f"hsense_gp sense_gp sense_n vhold_gi_p {ratio / 2:.5f}", f"hsense_gn sense sense_gp vhold_gi_n {-ratio / 2:.5f}",
              ".control", "set num_threads=1"]
    for point, values in enumerate(points):
        lines += [f"alter {name} dc = {value:.5f}" for name, value in zip(names, values)]
        lines += [f"noise v(sense) vhold_i_p lin 1 {measure.F_TARGET:.4e} {measure.F_TARGET:.4e}",
                  f'echo "density_{point} = $&onoise_spectrum"', "destroy all"]
    lines += [".endc", ".end", ""]
    wanted = [f"density_{point}" for point in range(len(points))]
    found = measure.run(setup, "held_noise", "\n".join(lines), wanted)
    return [found[name] ** 2 for name in wanted]


def load_run(setup, band, vtune, level=None):
    """Capacitance that the running QVCO and the vtune wire put on vtune, from the held source's current while vtune
    ramps a few mV around the lock point, with the run's time and tank nodes.

    The varactors' charge follows the tank swing, so this load differs from the one at the operating point.
    The dividers are left out as in the kick runs. With level the tanks start there, otherwise from a kick off the
    operating point.
    """
    corners = [0.0, LOAD_HOLD] + [LOAD_HOLD + LOAD_RAMP * index for index in (1, 2, 3)]
    levels = [vtune, vtune, vtune + LOAD_STEP, vtune, vtune + LOAD_STEP]
    control = "pwl(" + " ".join(f"{time:.4e} {level:.5f}" for time, level in zip(corners, levels)) + ")"
    stop = corners[-1] + 2 * LOAD_GUARD
    start = "istart i_n i_p pwl(0 0 0.2n 0 0.205n 20m 0.215n 20m 0.22n 0)" if level is None else settled_start(level)
    # the varactors' ripple current is hundreds of times the load's, so the cycles are cut at LOAD_STEPS points
    step = 1 / (measure.F_TARGET * LOAD_STEPS)
    text = head(setup, f"qvco load on vtune at band {band}") + held_qvco(setup, band, vtune, False, control) + f"""
{start}
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let load = -i(vtune)
wrdata OUTPUT v(i_p)-v(i_n) load {TANK_NODES}
.endc
.end
"""
    measure.run(setup, "vtune_load", text)
    time, (tank, current, *nodes) = measure.read_columns(os.path.join(setup["folder"], "vtune_load.txt"), 10)
    edges = measure.crossings(time, tank, 0.0, LOAD_HOLD)
    windows = [(begin + LOAD_GUARD, begin + LOAD_RAMP - LOAD_GUARD, sign) for begin, sign in zip(corners[1:4], (1, -1, 1))]
    return measure.ramp_capacitance(time, current, edges, windows, LOAD_STEP / LOAD_RAMP), time, nodes


def vtune_load(setup, band, vtune):
    """The capacitance of load_run, from a kick off the operating point."""
    return load_run(setup, band, vtune)[0]


def vco_frequency(setup, band, select, vdd=None, run=VCO_RUN):
    """Loop-loaded VCO frequency and vtune with the pump forcing one level; a point already run in this command is reused."""
    vdd = setup["vdd"] if vdd is None else vdd
    stop, count_from = run
    name = f"vco_band{band}_force{select}_{vdd:.3f}v_{stop * 1e9:g}ns"
    if name in setup.setdefault("vco_runs", {}):
        return setup["vco_runs"][name]
    measure.run(setup, name, vco_deck(setup, band, select, vdd, stop, setup["tank_levels"][round(vdd, 4)]))
    time, (tank, vtune, _) = measure.read_columns(os.path.join(setup["folder"], f"{name}.txt"), 3)
    keep = time >= count_from
    if numpy.max(numpy.abs(tank[keep])) < TANK_STARTED:
        raise measure.MeasureError(f"the tank at band {band} swings under {TANK_STARTED} V after {count_from:g} s; the oscillator did not start")
    setup["vco_runs"][name] = measure.frequency(time, tank, count_from), float(numpy.mean(vtune[keep]))
    return setup["vco_runs"][name]


def vco_sensitivity(setup, band, vtune, level):
    """Impulse sensitivity of the QVCO from two runs kicked with opposite charges, its noise at held points, and
    the load that it puts on vtune.

    The vtune load run holds vtune until LOAD_HOLD, and its last cycles there give the period that spaces the kicks
    and the quiet cycle for the held points.
    Returns the effective Gamma and the mean noise density over the cycle of one core, and the figures behind them.
    """
    load, time, nodes = load_run(setup, band, vtune, level)
    drain = nodes[0] - nodes[1]
    edges = vco_noise.crossings(time, drain, nodes[2] - nodes[3])
    lag = vco_noise.quadrature(edges, LOAD_HOLD - KICK_QUIET, LOAD_HOLD)
    if not 0.15 < lag < 0.35:
        raise measure.MeasureError(f"q follows i by {lag:.3f} of a cycle, so the QVCO runs in its reversed mode")
    _, period = vco_noise.kick_phase(edges, LOAD_HOLD)

    # bias points over the last whole cycle, and the gate winding's share
    quiet = (time >= LOAD_HOLD - KICK_QUIET) & (time < LOAD_HOLD)
    swing = (numpy.max(drain[quiet]) - numpy.min(drain[quiet])) / 2
    ratio = vco_noise.in_phase_ratio(time, nodes[4] - nodes[5], drain, LOAD_HOLD - KICK_QUIET, LOAD_HOLD, 1 / period)
    origin = edges[0.0][edges[0.0] < LOAD_HOLD - period][-1]
    points = vco_noise.samples(time, nodes, origin, period, HELD_POINTS)

    # both kicked runs, the last kick at half the charge, beside the noise at the held points
    times, stop = kick_times(period)
    charges = [KICK_CHARGE] * KICK_EVENTS + [KICK_CHARGE / 2]
    runs = [lambda sign=sign, name=name: kick_run(setup, band, vtune, level, name,
                                                  [(time, sign * charge) for time, charge in zip(times, charges)], stop, period)
            for sign, name in ((1, "kicks_plus"), (-1, "kicks_minus"))]
    (time, plus), (time_minus, minus), densities = measure.run_together(
        runs + [lambda: held_noise(setup, band, vtune, points, ratio)], 3)
    edges = vco_noise.crossings(time, plus[0] - plus[1], plus[2] - plus[3])
    pairs = vco_noise.matched(edges, vco_noise.crossings(time_minus, minus[0] - minus[1], minus[2] - minus[3]), period)
    phases, shifts = [], []
    for kick in times:
        phases.append(vco_noise.kick_phase(edges, kick)[0])
        shifts.append(vco_noise.phase_step(pairs, kick, KICK_SETTLE, KICK_WINDOW, period))
    *phases, half_phase = phases
    *shifts, half_shift = shifts
    linearity = vco_noise.linearity(phases, shifts, half_phase, half_shift, 2)

    # tank charge from the step of each full i kick
    edge, flat = KICK_PULSE
    capacitance = float(numpy.median([vco_noise.step_capacitance(time, plus[0] - plus[1], kick - flat / 2 - edge,
                                                                 kick + flat / 2 + edge, KICK_CHARGE) for kick in times[:-1]]))
    q_max = capacitance * swing
    # a kick into each tank moves the phase as two kicks into one would
    gammas, _ = budget.impulse_sensitivity(numpy.array(shifts) / 2, KICK_CHARGE, q_max)
    at = 2 * math.pi * numpy.arange(HELD_POINTS) / HELD_POINTS
    curve = vco_noise.fourier(phases, gammas, at)

    gamma_effective, density = budget.cyclostationary(curve, densities)
    return {"gamma_effective": gamma_effective, "density": density, "gamma_rms": math.sqrt(numpy.mean(curve ** 2)),
            "q_max": q_max,
            "capacitance": capacitance, "swing": swing, "linearity": linearity, "ratio": ratio, "load": load}


def main():
    setup = measure.signoff_setup("sg13g2_buf_4")
    setup.update(trim_guess=TRIM_GUESS, begun=time.time())

    # filter, force levels, pump, force settling and the tank's operating points side by side
    supplies = [setup["vdd"] - SUPPLY_STEP, setup["vdd"]]

    def pump_side():
        force_levels = levels(setup)
        vmid = force_levels["vforce_mid"]
        calls = [lambda trim=trim, direction=direction: pump_dc(setup, trim, direction, vmid)
                 for trim in (0, 31) for direction in ("up", "down")]
        *found, (tau, _, _) = measure.run_together(calls + [lambda: force_settling(setup, force_levels)], WORKERS)
        keys = [(trim, direction) for trim in (0, 31) for direction in ("up", "down")]
        return force_levels, dict(zip(keys, found)), tau

    first = [lambda: filter_values(setup), pump_side] + [lambda vdd=vdd: tank_level(setup, vdd) for vdd in supplies]
    elements, (force_levels, currents, tau), *_ = measure.run_together(first, len(first))
    vmid = force_levels["vforce_mid"]
    icp0, icp31, _ = measure.pump_currents(currents[0, "up"], currents[0, "down"], currents[31, "up"], currents[31, "down"])
    forced_capacitance = elements["c1"] + elements["c2"] + elements["c3"]
    force_r = tau / forced_capacitance

    # vco near the lock point and its pushing
    # one step at a time, as the logic searches, which takes the fewest runs
    band, counts = measure.band_search(lambda band: vco_frequency(setup, band, 1)[0])
    runs = [lambda select=select: vco_frequency(setup, band, select)[::-1] for select in (0, 1, 2)]
    *points, (low_vtune, low_f) = measure.run_together(runs + [lambda: vco_frequency(setup, band, 1, supplies[0])[::-1]], WORKERS)
    vtune, kvco = measure.lock_point(points)
    # the force ladder moves vtune a little with the supply, which the loop would take out, so that part is removed
    pushed = [low_f - kvco * (low_vtune - points[1][0]), points[1][1]]
    kvdd = measure.slope(supplies, pushed)

    # the qvco's kick runs and held points beside the buffers, the pfd's overlap and the vtune ripple,
    # at the trim that the nominal pump table gives for this gain
    trim_nominal = measure.trim_choice(kvco, TARGET_GAIN)
    line = measure.icp_at(icp0, icp31, trim_nominal)
    # the kick runs and the held points take the longest, so they go first for a free slot
    level = setup["tank_levels"][round(setup["vdd"], 4)]
    later = [measure.urgent(lambda: vco_sensitivity(setup, band, vtune, level)), lambda: buffer_slope(setup),
             lambda: ripple_at_lock(setup, trim_nominal, vtune, line)]
    vco, (slope, delays), ((charge_slope, charge), (overlap, filter_tone)) = measure.run_together(later, len(later))
    load = vco["load"]

    # the model's c3 carries the running QVCO's load, which the ripple run, with the filter alone, lacks
    loaded = dict(elements, c3=elements["c3"] + load)
    tone = filter_tone * loop_gain.load_ratio(measure.F_REF, load, *(elements[name] for name in ("r1", "c1", "c2", "r3", "c3")))

    # the model's pump takes the charge slope as its current and the charge at zero delay as its mismatch
    scale = charge_slope / line
    mismatch = charge / (charge_slope * overlap)

    # the model's calibration around the real logic gives the lock time and the trim code
    params = {"f_ref": measure.F_REF, "vdd": setup["vdd"], "vdd_nominal": setup["vdd"], "kvdd": kvdd,
              "icp0": icp0 * scale, "icp31": icp31 * scale, "cp_mismatch": mismatch, "pfd_reset": overlap,
              **loaded, **force_levels, "force_r": force_r}
    tuning, estimated = measure.complete_table(counts, vmid, band, points)
    calibration = model_run.lock_time(params, tuning, os.path.join(setup["folder"], "model"))
    locked = not calibration["cal_fail"] and calibration["lock_time_us"] > 0

    # loop after the trim
    trim = int(calibration["trim"]) if locked else trim_nominal
    up, down, (noise_frequencies, noise_psd) = measure.run_together(
        [lambda: pump_dc(setup, trim, "up", vtune), lambda: pump_dc(setup, trim, "down", vtune),
         lambda: pump_noise(setup, trim, vtune)], WORKERS)
    icp = scale * (up + down) / 2
    parts = (loaded["r1"], loaded["c1"], loaded["c2"], loaded["r3"], loaded["c3"])
    f_unity, margin = loop_gain.crossover(icp, kvco, measure.DIVIDE, *parts, 1 / measure.F_REF)
    spur = measure.spur_dbc(kvco, tone)
    gain = lambda f: loop_gain.open_loop(f, icp, kvco, measure.DIVIDE, *parts, 1 / measure.F_REF)
    vco_pp, total_pp = measure.supply_jitter(kvdd, slope, RIPPLE_AMPLITUDE, gain)

    # noise budget, estimates from .noise and the measured loop
    on_time = overlap * measure.F_REF
    pump_psd = lambda f: float(numpy.interp(f, noise_frequencies, noise_psd)) * on_time
    offsets = budget.offsets()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    vco_terms = (vco["gamma_effective"], CORES * vco["density"], vco["q_max"])
    vco_free = budget.vco_noise(offsets, *vco_terms, lambda f: 0.0)
    sources = {"vco": budget.vco_noise(offsets, *vco_terms, gain),
               "pump": budget.pump_noise(offsets, pump_psd, icp, measure.DIVIDE, gain),
               "filter": budget.filter_noise(offsets, loaded, kvco, temperature, gain)}
    each, total = budget.shares(sources, measure.F_TARGET, offsets)
    budget.write_spectra(os.path.join(setup["folder"], "phase_noise.csv"), offsets, sources, {"vco_free": vco_free})

    for probed, f in sorted(counts.items()):
        print(f"# band {probed} at vforce_mid over {VCO_RUN[1] * 1e9:g} to {VCO_RUN[0] * 1e9:g} ns: {f / 1e9:.5f} GHz")
    for v, f in points:
        print(f"# band {band} at vtune {v:.4f} V: {f / 1e9:.5f} GHz")
    print(f"r1_kohm = {elements['r1'] / 1e3:.3f}")
    print(f"c1_pf = {elements['c1'] * 1e12:.3f}")
    print(f"c2_pf = {elements['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {elements['r3'] / 1e3:.3f}")
    print(f"c3_pf = {elements['c3'] * 1e12:.4f}")
    print(f"vtune_load_pf = {load * 1e12:.4f}")
    print(f"c3_loop_pf = {loaded['c3'] * 1e12:.4f}")
    for key, value in force_levels.items():
        print(f"{key} = {value:.4f}")
    print(f"icp0_ua = {icp0 * 1e6:.2f}")
    print(f"icp31_ua = {icp31 * 1e6:.2f}")
    print(f"charge_slope_ua = {charge_slope * 1e6:.1f}")
    print(f"charge_at_zero_delay_fc = {charge * 1e15:.3f}")
    print(f"cp_mismatch_pct = {mismatch * 100:.2f}")
    print(f"force_tau_ns = {tau * 1e9:.1f}")
    print(f"force_r_kohm = {force_r / 1e3:.3f}")
    print(f"band = {band}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvdd_mhz_per_v = {kvdd / 1e6:.2f}")
    print(f"buffer_slope_ps_per_v = {slope * 1e12:.1f}")
    print(f"trim = {trim}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"pfd_overlap_ps = {overlap * 1e12:.1f}")
    print(f"vtune_ripple_filter_mv = {filter_tone * 1e3:.4f}")
    print(f"vtune_ripple_mv = {tone * 1e3:.4f}")
    print(f"loop_bandwidth_mhz = {f_unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"supply_jitter_pp_ps = {vco_pp * 1e12:.3f}")
    print(f"supply_jitter_total_pp_ps = {total_pp * 1e12:.3f}")
    print(f"pump_noise_at_1mhz_pa = {math.sqrt(pump_psd(1e6) / on_time) * 1e12:.3f}")
    for name, value in each.items():
        print(f"jitter_{name}_estimate_ps = {value * 1e12:.4f}")
    print(f"vco_free_noise_1mhz_dbc = {budget.dbc(budget.vco_noise([1e6], *vco_terms, lambda f: 0.0))[0]:.2f}")
    print(f"isf_rms = {vco['gamma_rms']:.4f}")
    print(f"isf_effective_rms = {vco['gamma_effective']:.4f}")
    print(f"isf_linearity_pct = {vco['linearity'] * 100:.2f}")
    print(f"kick_charge_fc = {KICK_CHARGE * 1e15:.1f}")
    print(f"tank_charge_fc = {vco['q_max'] * 1e15:.1f}")
    print(f"tank_capacitance_ff = {vco['capacitance'] * 1e15:.1f}")
    print(f"tank_swing_v = {vco['swing']:.4f}")
    print(f"gate_winding_ratio = {vco['ratio']:.4f}")
    print(f"tank_noise_pa = {math.sqrt(vco['density']) * 1e12:.3f}")
    print("# the jitter and its shares are estimates: ngspice has no periodic noise analysis and its devices are silent"
          " in transient, so the VCO share comes from the sensitivity of noiseless kicked runs and .noise at held bias points")
    print("# the VCO share leaves out flicker noise turned into 1/f^3 phase noise and tail noise that enters through the common mode")
    if vco["linearity"] <= KICK_LINEARITY:
        print(f"jitter_rms_ps = {total * 1e12:.4f}")
    else:
        print(f"# jitter_rms_ps is not printed: the half kick is {vco['linearity'] * 100:.1f} % off the full kicks, over the"
              f" {KICK_LINEARITY * 100:.0f} % that keeps the sensitivity linear")
    measure.print_run_times()
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - setup['begun']) / 60:.2f}")
    sys.stdout.flush()

    print(f"# bands off the search path, estimated in the model's table: {estimated}")
    print(f"model_band = {calibration['band']:.0f}")
    print(f"model_trim = {calibration['trim']:.0f}")
    print(f"trim_nominal_table = {trim_nominal}")
    print(f"model_gain_counts = {calibration['gain_counts']:.0f}")
    print(f"model_cal_fail = {calibration['cal_fail']:.0f}")
    if locked:
        print(f"lock_time_us = {calibration['lock_time_us']:.3f}")
    else:
        print("# the model did not lock, so lock_time_us is not printed")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_run.ModelError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
