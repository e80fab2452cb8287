#!/usr/bin/env python3
"""PFD and charge pump on the bias cell: pump currents over vout and trim, PFD overlap, the static phase error and the pump's noise.

ref and fb reach the PFD as in the top level: ref through 50 ohm and a kit buffer, fb through a copy of the
divide-by-16's output stages, each with its wire and the control block's input.

Run by signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
"""

import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import waves  # noqa: E402

T_REF = 5e-9
FIRST_EDGE = 1e-9
SOURCE_EDGE = 50e-12
# make pump-vout moves the lock point to the ends of the fine range
VTUNE_LOCK = float(os.environ.get("PUMP_VOUT", "0.57"))
LOCK_CODE = 11
CODES = (0, 11, 31)
VOUT_RANGE = (0.35, 0.85, 0.02)
# the second probe lies at least this far from the first, so that the secant is not lost in the solver's noise
MIN_PROBE_STEP = 3e-12
# charge counted over the third reference cycle, from mid-cycle to mid-cycle, after the pump's first-edge transient
WINDOW = (FIRST_EDGE + 1.5 * T_REF, FIRST_EDGE + 2.5 * T_REF)
# the net charge near lock is the small difference of two pulses of about 80 fC, and 200 steps a cycle leave 0.3 fC of step noise on it
STEPS_PER_CYCLE = 1000
# at the fast corner plain Newton and then both gmin steppings fail at most points of the current sweeps,
# so every deck goes straight to source stepping, which took those sweeps from 51 to 14 CPU seconds
CONVERGENCE = "option gminsteps=0"


class PumpError(Exception):
    pass


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def bias_part(setup):
    return f"""vdd vdd 0 {setup['vdd']}
xen_tie en vdd 0 sg13g2_tiehi
xbias vdd 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias

* the other consumers of the bias cell
xqvco_diode iqvco iqvco vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xdiv2_i_diode icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdiv2_q_diode icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u

* wiring to the pump
xwire_icp icp 0 cparasitic c=20f
xwire_lo vforce_lo 0 cparasitic c=50f
xwire_mid vforce_mid 0 cparasitic c=50f
xwire_hi vforce_hi 0 cparasitic c=50f

* force released
xforce_tie force vdd 0 sg13g2_tielo
xsel0_tie force_sel0 vdd 0 sg13g2_tielo
xsel1_tie force_sel1 vdd 0 sg13g2_tielo"""


def includes(setup):
    return f""".include "{setup['header']}"
.include "{setup['netlist']}"
{setup['extra']}"""


def currents_deck(setup, output, codes=CODES, sweep=VOUT_RANGE):
    """Static up and down currents into a source at vout, swept over sweep (start, stop, step), for each trim code."""
    vdd = setup["vdd"]
    start, stop, step = sweep
    sweeps = []
    for code in codes:
        for index, bit in enumerate(bits(code, 5)):
            sweeps.append(f"alter vbit{index} dc={vdd * (1 - bit)}")
        for side in ("up", "dn"):
            other = "dn" if side == "up" else "up"
            sweeps.append(f"alter vswitch_{side} dc={vdd}")
            sweeps.append(f"alter vswitch_{other} dc=0")
            sweeps.append(f"dc vout {start} {stop + step / 2} {step}")
            sweeps.append(f"wrdata {output}_{code}_{side}.txt i(vout)")
    trims = "\n".join(f"vbit{index} bit{index}_in 0 0\nxtrim{index} trim{index} bit{index}_in vdd 0 sg13g2_inv_1"
                      for index in range(5))
    sweeps = "\n".join(sweeps)
    return f"""pump currents on the bias cell
{includes(setup)}
{bias_part(setup)}

* switches held by kit inverters
vswitch_up up_in 0 0
vswitch_dn dn_in 0 0
xup_inv upb up_in vdd 0 sg13g2_inv_1
xup_buf up upb vdd 0 sg13g2_inv_1
xdnb_inv dnb dn_in vdd 0 sg13g2_inv_1
xdn_buf dn dnb vdd 0 sg13g2_inv_1

* trim code
{trims}

xcp vdd 0 up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out out cp
vout out 0 {VTUNE_LOCK}

.control
set num_threads=1
{CONVERGENCE}
{sweeps}
.endc
.end
"""


def inverter(name, output, node_in, n_width, p_width):
    return (f"x{name}_n {output} {node_in} 0 0 sg13_lv_nmos w={n_width}u l=0.13u\n"
            f"x{name}_p {output} {node_in} vdd vdd sg13_lv_pmos w={p_width}u l=0.13u")


def drive(setup, delay, reference="buffer", loads="port"):
    """ref and fb into the PFD pins as the top level drives them, fb's source later than ref's by delay.

    Both reference paths are always there, the kit buffer and two sharp inverters of 1.5/3 and 3/6 um, and
    reference names the one on the PFD's ref pin. The other drives its own load, so that every deck holds the same
    devices in the same order and a mismatch sample draws the same values for both.
    loads="port" puts the wire and one kit inverter input of the control block on ref and on fb, and
    loads="samplers" the loop bench's loads, the four phase samplers' clocks on ref and the wire alone on fb.
    """
    if reference not in ("buffer", "sharp"):
        raise PumpError(f"no reference drive {reference!r}")
    if loads == "port":
        ref_load = "xwire_ref ref 0 cparasitic c=8f\nxref_port ref_port ref vdd 0 sg13g2_inv_1"
        fb_load = "xwire_fb fb 0 cparasitic c=8f\nxfb_port fb_port fb vdd 0 sg13g2_inv_1"
    elif loads == "samplers":
        ref_load = "xsampler_tie sampler_high vdd 0 sg13g2_tiehi\n" + "\n".join(
            f"xsampler{index} sample{index} ref sampler_high sampler_high vdd 0 sg13g2_dfrbpq_1" for index in range(4))
        fb_load = "xwire_fb fb 0 cparasitic c=8f"
    else:
        raise PumpError(f"no loads {loads!r}")
    vdd = setup["vdd"]
    high = T_REF / 2 - SOURCE_EDGE
    buffer_out, sharp_out = ("ref", "ref_spare") if reference == "buffer" else ("ref_spare", "ref")
    source = f"pulse(0 {vdd} {FIRST_EDGE:.4e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.4e} {T_REF:.4e})"
    return f"""* reference from 50 ohm through a kit buffer, and through two sharp inverters
vref ref_source 0 {source}
rref ref_source ref_in 50
xref_buffer {buffer_out} ref_in vdd 0 sg13g2_buf_4
vref_sharp ref_sharp_source 0 {source}
rref_sharp ref_sharp_source ref_sharp_in 50
{inverter("ref_first", "ref_mid", "ref_sharp_in", 1.5, 3)}
{inverter("ref_second", sharp_out, "ref_mid", 3, 6)}
{ref_load}
xwire_ref_spare ref_spare 0 cparasitic c=8f
xref_spare_port ref_spare_port ref_spare vdd 0 sg13g2_inv_1

* fb through a copy of the divide-by-16's three output stages, so its source is inverted
* the source stands for q of the last johnson stage, whose static inverter and fb inverters set fb's edge
vfb fb_source 0 pulse({vdd} 0 {FIRST_EDGE + delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.4e} {T_REF:.4e})
rfb fb_source fb_q 50
{inverter("fb_static", "fb_phase3", "fb_q", 0.7, 1.4)}
{inverter("fb_first", "fbb", "fb_phase3", 0.5, 1)}
{inverter("fb_second", "fb", "fbb", 1.5, 3)}

* fb_phase3 also drives the majority gate and the control block's sampling flop
xphase3_majority_p vdd fb_phase3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xphase3_majority_n 0 fb_phase3 0 0 sg13_lv_nmos w=0.8u l=0.13u
xphase3_port phase3_port fb_phase3 vdd 0 sg13g2_inv_1
{fb_load}"""


def offset_deck(setup, loads="port"):
    """The drive and the PFD alone at zero source delay: the skew at the PFD pins that the paths add, fb minus ref,
    with the kit buffer on the ref pin, and fb minus the spare sharp path's output."""
    half = setup["vdd"] / 2
    return f"""ref and fb paths into the pfd
{includes(setup)}
vdd vdd 0 {setup['vdd']}

{drive(setup, 0.0, loads=loads)}

xpfd vdd 0 ref fb up upb dn dnb pfd
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f

.control
set num_threads=1
option method=trap
tran 1p {FIRST_EDGE + 1.2 * T_REF:.4e} 0 {T_REF / STEPS_PER_CYCLE:.4e}
meas tran ref_edge when v(ref)={half} rise=2
meas tran spare_edge when v(ref_spare)={half} rise=2
meas tran fb_edge when v(fb)={half} rise=2
let skew_ps=(fb_edge-ref_edge)*1e12
let skew_spare_ps=(fb_edge-spare_edge)*1e12
echo "skew_ps = $&skew_ps"
echo "skew_spare_ps = $&skew_spare_ps"
.endc
.end
"""


def charge_deck(setup, delay, overlap, code=LOCK_CODE, vout=VTUNE_LOCK, reference="buffer", loads="port"):
    """PFD, pump and filter at vout with the top level's drive, fb's source later than ref's by delay.

    Prints the net charge over the window and the skew at the PFD pins, fb minus ref at mid-supply.
    """
    vdd = setup["vdd"]
    ties = "\n".join(f"xtrim{index} trim{index} vdd 0 {'sg13g2_tiehi' if bit else 'sg13g2_tielo'}"
                     for index, bit in enumerate(bits(code, 5)))
    step = T_REF / STEPS_PER_CYCLE
    start, stop = WINDOW
    half = vdd / 2
    edge = round((start - FIRST_EDGE) / T_REF + 0.5) + 1
    measures = [f"meas tran charge_out integ i(vsense_out) from={start:.4e} to={stop:.4e}",
                f"meas tran charge_c1 integ i(vsense_c1) from={start:.4e} to={stop:.4e}",
                "let charge_fc=(charge_out+charge_c1)*1e15",
                'echo "charge_fc = $&charge_fc"',
                f"meas tran ref_edge when v(ref)={half} rise={edge}",
                f"meas tran fb_edge when v(fb)={half} rise={edge}",
                "let skew_ps=(fb_edge-ref_edge)*1e12",
                'echo "skew_ps = $&skew_ps"']
    if overlap:
        for signal in ("up", "dn"):
            measures.append(f"meas tran {signal}_rise when v({signal})={half} rise={edge}")
            measures.append(f"meas tran {signal}_fall when v({signal})={half} fall={edge}")
        measures.append("let overlap_ps=(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12")
        measures.append('echo "pfd_overlap_ps = $&overlap_ps"')
    measures = "\n".join(measures)
    return f"""pfd, pump and filter near lock
{includes(setup)}
{bias_part(setup)}

{drive(setup, delay, reference, loads)}

* trim code of the lock
{ties}

xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out c1 cp

* the pump's charge is read by the current of these two zero-volt sources
vsense_out out filter_in 0
vsense_c1 c1 filter_c1 0
xlpf filter_in filter_c1 vtune 0 lpf

* wiring estimates
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f
xwire_out filter_in 0 cparasitic c=10f

.ic v(out)={vout} v(filter_in)={vout} v(c1)={vout} v(filter_c1)={vout} v(vtune)={vout}

.control
set num_threads=1
{CONVERGENCE}
option method=trap
tran 1p {stop:.4e} 0 {step:.4e}
{measures}
.endc
.end
"""


def noise_deck(setup, code=LOCK_CODE, vout=VTUNE_LOCK):
    """Output current noise at 1 MHz with up and down both on, as in the overlap at lock, the output held at vout."""
    ties = "\n".join(f"xtrim{index} trim{index} vdd 0 {'sg13g2_tiehi' if bit else 'sg13g2_tielo'}"
                     for index, bit in enumerate(bits(code, 5)))
    return f"""pump noise with both switches on
{includes(setup)}
{bias_part(setup)}

* both switch pairs on
xup_tie up vdd 0 sg13g2_tiehi
xupb_tie upb vdd 0 sg13g2_tielo
xdn_tie dn vdd 0 sg13g2_tiehi
xdnb_tie dnb vdd 0 sg13g2_tielo

* trim code of the lock
{ties}

xcp vdd 0 up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out c1 cp
xlpf out c1 vtune 0 lpf
vout out 0 dc {vout} ac 1

* the current into the held output read as a voltage, for .noise
hsense sense 0 vout 1

.control
set num_threads=1
{CONVERGENCE}
noise v(sense) vout lin 1 1e6 1e6
setplot noise1
let noise_pa=onoise_spectrum*1e12
echo "noise_pa = $&noise_pa"
.endc
.end
"""


# the operating point before a transient failed under source stepping alone at one slow mismatch sample, where
# ngspice's own order (gmin stepping first) finds it; such a deck is run again in that order, and says so
OP_FAILED = re.compile(r"source stepping failed|Transient op failed|Transient solution failed")
OWN_ORDER = "* ngspice's own operating-point order, since source stepping alone found no operating point"


def run(setup, name, text):
    folder = setup["folder"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if OP_FAILED.search(log) and CONVERGENCE in text:
        print(f"# {name}: source stepping found no operating point, run again in ngspice's own order")
        with open(os.path.join(folder, f"{name}_source_stepping.log"), "w") as handle:
            handle.write(log)
        return run(setup, name, text.replace(CONVERGENCE, OWN_ORDER))
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|meas\S* failed|failed!", log)
    if done.returncode != 0 or failed:
        lines = [line for line in log.splitlines() if re.search(r"rror|Timestep|aborted|failed", line)]
        raise PumpError(f"ngspice failed in {name}: {lines[:3]}")
    return log


def printed(log, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise PumpError(f"{name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise PumpError(f"{name} is not a number: {values[0]!r}") from None


def figures(log):
    """Charge (C), pin skew (s) and, where printed, the PFD overlap (ps) of one charge run."""
    found = {"charge": printed(log, "charge_fc") * 1e-15, "skew": printed(log, "skew_ps") * 1e-12}
    if "pfd_overlap_ps" in log:
        found["overlap"] = printed(log, "pfd_overlap_ps")
    return found


def first_probe(charge, current):
    """fb delay of the second run: the delay that would cancel charge (C) at current (A), and at least MIN_PROBE_STEP."""
    if current <= 0:
        raise PumpError(f"pump current must be positive, got {current:g}")
    delay = -charge / current
    if abs(delay) < MIN_PROBE_STEP:
        delay = MIN_PROBE_STEP if charge <= 0 else -MIN_PROBE_STEP
    return delay


def secant(first, second):
    """Zero of the net charge on the line through two (delay, charge) points, and the line's slope.

    The charge must rise with the delay, since a later fb lengthens the up pulse.
    """
    (d0, q0), (d1, q1) = first, second
    if d1 == d0:
        raise PumpError(f"two runs at the same delay {d0:g}")
    slope = (q1 - q0) / (d1 - d0)
    if slope <= 0:
        raise PumpError(f"net charge does not rise with the fb delay: {q0:g} at {d0:g}, {q1:g} at {d1:g}")
    return d0 - q0 / slope, slope


def zero_skew_charge(points, slope):
    """Net charge at zero skew on the line of the given slope through the (skew, charge) point nearest zero skew."""
    if not points:
        raise PumpError("no charge run")
    if slope <= 0:
        raise PumpError(f"the charge slope must be positive, got {slope:g}")
    skew, charge = min(points, key=lambda point: abs(point[0]))
    return charge - slope * skew


def source_delay(run_delay, run_skew, skew):
    """fb source delay that gives skew at the PFD pins, from one run's source delay and pin skew.

    The two paths add a fixed offset, so the pin skew moves one for one with the source delay.
    """
    return skew - (run_skew - run_delay)


def mismatch_pct(up, down):
    if up <= 0 or down <= 0:
        raise PumpError(f"pump currents must both be positive, got up {up:g} and down {down:g}")
    return 200 * (up - down) / (up + down)


def worst_mismatch(sweeps):
    """Largest mismatch magnitude over every code and vout, as (signed percent, code, vout).

    sweeps maps code to (vout list, up list, down list).
    """
    worst = None
    for code, (vout, up, down) in sweeps.items():
        if not (len(vout) == len(up) == len(down)) or not vout:
            raise PumpError(f"code {code}: sweeps of unequal or zero length")
        for v, i_up, i_down in zip(vout, up, down):
            value = mismatch_pct(i_up, i_down)
            if worst is None or abs(value) > abs(worst[0]):
                worst = (value, code, v)
    if worst is None:
        raise PumpError("no sweep")
    return worst


def at_vout(vout, current, level):
    index = min(range(len(vout)), key=lambda i: abs(vout[i] - level))
    if abs(vout[index] - level) > 1e-3:
        raise PumpError(f"the sweep has no point at {level} V")
    return current[index]


def read_sweeps(output, codes):
    """code: (vout list, up list, down list) in uA from the currents deck's tables."""
    sweeps = {}
    for code in codes:
        tables = {side: waves.read_table(f"{output}_{code}_{side}.txt", ["current"]) for side in ("up", "dn")}
        vout = tables["up"]["time"]
        if tables["dn"]["time"] != vout:
            raise PumpError(f"code {code}: up and down sweeps differ in vout")
        up = [current * 1e6 for current in tables["up"]["current"]]
        down = [-current * 1e6 for current in tables["dn"]["current"]]
        sweeps[code] = (vout, up, down)
    return sweeps


def main():
    started = time.time()
    setup = measure.signoff_setup("sg13g2_nor3_1", PumpError)

    # a mismatch sample feeds only the static phase error, the one row with samples, so it reads the currents at the
    # lock point and one step above it (a table needs two rows), and runs no noise and, unless PUMP_SHARP_SAMPLES is
    # set, no sharp reference
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    with_sharp = not sample or bool(os.environ.get("PUMP_SHARP_SAMPLES"))
    output = os.path.join(setup["folder"], "currents")
    codes = (LOCK_CODE,) if sample else CODES
    sweep = (VTUNE_LOCK, VTUNE_LOCK + VOUT_RANGE[2], VOUT_RANGE[2]) if sample else VOUT_RANGE
    run(setup, "currents", currents_deck(setup, output, codes, sweep))
    sweeps = read_sweeps(output, codes)
    log = run(setup, "offset", offset_deck(setup))
    offsets = {"buffer": printed(log, "skew_ps") * 1e-12, "sharp": printed(log, "skew_spare_ps") * 1e-12}

    # net charge against the skew at the PFD pins: a run at zero skew, a probe where the static current would
    # cancel its charge, and the secant through both, whose zero lies within a few ps of the probe
    first = figures(run(setup, "charge_0", charge_deck(setup, -offsets["buffer"], True)))
    vout, up, down = sweeps[LOCK_CODE]
    i_lock = (at_vout(vout, up, VTUNE_LOCK) + at_vout(vout, down, VTUNE_LOCK)) / 2
    step = first_probe(first["charge"], i_lock * 1e-6)
    second = figures(run(setup, "charge_1", charge_deck(setup, step - offsets["buffer"], False)))
    points = [(first["skew"], first["charge"]), (second["skew"], second["charge"])]
    error, slope = secant(*points)
    zero_charge = zero_skew_charge(points, slope)

    # the sharp reference runs at the probe's skew and is corrected on the same slope
    if with_sharp:
        sharp = figures(run(setup, "charge_sharp", charge_deck(setup, step - offsets["sharp"], False, reference="sharp")))
    if sample:
        print("# mismatch sample: currents at the lock point alone and no noise")
    else:
        noise = printed(run(setup, "noise", noise_deck(setup)), "noise_pa")
        for code in CODES:
            vout, up, down = sweeps[code]
            i_up, i_down = at_vout(vout, up, VTUNE_LOCK), at_vout(vout, down, VTUNE_LOCK)
            print(f"i_up_code{code}_ua = {i_up:.2f}")
            print(f"i_dn_code{code}_ua = {i_down:.2f}")
            print(f"mismatch_code{code}_pct = {mismatch_pct(i_up, i_down):.3f}")
        value, code, level = worst_mismatch(sweeps)
        print(f"# worst mismatch at code {code} and vout {level:.2f} V")
        print(f"pump_mismatch_worst_pct = {abs(value):.3f}")
        print(f"pump_mismatch_worst_signed_pct = {value:.3f}")
    print(f"pfd_overlap_ps = {first['overlap']:.2f}")
    for skew, charge in points:
        print(f"# skew {skew * 1e12:+.3f} ps at the pins gives {charge * 1e15:+.4f} fC a cycle")
    if with_sharp:
        print(f"# sharp reference: skew {sharp['skew'] * 1e12:+.3f} ps gives {sharp['charge'] * 1e15:+.4f} fC a cycle")
    print(f"path_offset_ps = {offsets['buffer'] * 1e12:.3f}")
    print(f"charge_at_zero_delay_fc = {abs(zero_charge) * 1e15:.3f}")
    print(f"charge_at_zero_delay_signed_fc = {zero_charge * 1e15:.3f}")
    print(f"charge_slope_ua = {slope * 1e6:.1f}")
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"static_phase_error_signed_ps = {error * 1e12:.3f}")
    if with_sharp:
        error_sharp = sharp["skew"] - sharp["charge"] / slope
        print(f"charge_at_zero_delay_sharp_ref_signed_fc = {zero_skew_charge([(sharp['skew'], sharp['charge'])], slope) * 1e15:.3f}")
        print(f"static_phase_error_sharp_ref_signed_ps = {error_sharp * 1e12:.3f}")
    if not sample:
        print(f"pump_noise_1mhz_pa = {noise:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (PumpError, waves.WaveError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
