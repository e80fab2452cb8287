#!/usr/bin/env python3
"""Logic bench: the real logic closed around the model in each case below, then the Icarus reset test.

Prints one line a case and the figures failures and unknown_outputs, and its cpu and wall minutes on stderr.
Exits non-zero when a compile or a simulation fails, so that a case that could not run is never read as passed.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop_gain  # noqa: E402
import run as model  # noqa: E402
import tables  # noqa: E402

F_REF = tables.NOMINAL["f_ref"]
N = 32
LOCK_LIMIT_US = 10.0
TRIM_TARGET = 929
BANDWIDTH_MHZ = (4.0, 6.0)
CAUSE_EDGE_BAND = 1
CAUSE_TRIM = 2
CAUSE_NO_LOCK = 3
CAUSE_LOSS_OF_LOCK = 4
CAUSE_STOPPED = 5
CAUSE_ILLEGAL = 6
CAUSE_REFERENCE = 7
CAUSE_RATE = 8
# the reference watchdog's flag: bit 7 of the trim result register
REFERENCE_FLAG = 0x80
# control cycles from dcc_on rising to dcc_ready
DCC_READY_CYCLES = 16
# lock low this long after the last reference edge before a gap: the watchdog's fb edges and its synchroniser
GAP_LOCK_NS = 40
# A divider stop drops lock six reference edges after the edge where it began: the gray count's last
# move lands in the next cycle, three cycles pass without a move, two synchroniser flops and the flag
# follow. That is 30 ns at 200 MHz.
STOP_LOCK_FALL_US = 0.030
# fb doubled drops lock at most five reference edges after the edge before the doubling, 25 ns: the
# first two whole cycles at 2x hold two fb edges each, and the two synchroniser flops and the flag follow
DOUBLE_LOCK_FALL_NS = 30
# A halved reference drops lock four halved periods after its last full-rate edge, 40 ns: each of the
# next two cycles holds two fb edges, seen through two synchroniser flops, and the fast flag follows.
HALVED_LOCK_FALL_NS = 40
# the time to cal_fail that a halved reference took before the gray count's length check
HALVED_CAL_FAIL_US = 188
# real clock-to-q: johnson bits 300 ps after the clock, 20 ps apart, the gray count 400 ps after fb
DIV_TCQ_PS = 300
DIV_SKEW_PS = 20
CLOCK_TO_Q = ["+step_ps=50", f"+div_tcq_ps={DIV_TCQ_PS}", f"+div_skew_ps={DIV_SKEW_PS}", "+gray_tcq_ps=400"]
STATE_PS = 4 / (N * 200e6) * 1e12
# the search alone, vtune forced throughout, so a coarse step is exact enough
SEARCH_ONLY = ["+step_ps=200", "+max_cycles=2000", "+search_only"]
STEP_WINDOWS = ["+open_loop"] + CLOCK_TO_Q
# long runs at twice the step
LONG_RUN = ["+step_ps=100"] + CLOCK_TO_Q[1:]
# reference jitter of 3 ps rms, fixed seed, so that an edge on a sampling boundary lands on either side
JITTER = ["+ref_jitter_ps=3", "+seed=7"]


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.failures = 0
        self.broken = 0

    def check(self, case, passed, detail):
        if not passed:
            self.failures += 1
        print(f"case {case}: {'pass' if passed else 'FAIL'} ({detail})")

    def run_error(self, case, error):
        self.failures += 1
        self.broken += 1
        print(f"case {case}: FAIL, the run did not complete ({error})")


def mid_frequency(rows, band):
    return next(frequency for b, vtune, frequency in rows if b == band and abs(vtune - tables.VTUNE_MID) < 1e-9)


def table_slope(rows, band, vtune):
    points = sorted((v, f) for b, v, f in rows if b == band)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return (f1 - f0) / (v1 - v0)
    raise ValueError(f"vtune {vtune} outside the table of band {band}")


def nearest_trim(gain):
    return min(range(32), key=lambda code: (abs((8 + code) * gain - TRIM_TARGET), code))


def icp(code):
    params = tables.NOMINAL
    return params["icp0"] + (params["icp31"] - params["icp0"]) * code / 31


def bandwidth_mhz(rows, figures):
    p = tables.NOMINAL
    kvco = table_slope(rows, int(figures["band"]), figures["vtune_v"])
    f_unity, _ = loop_gain.crossover(icp(int(figures["trim"])), kvco, N, p["r1"], p["c1"], p["c2"], p["r3"], p["c3"],
                                     1 / p["f_ref"])
    return f_unity / 1e6


def params_file(folder, name, **changes):
    path = os.path.join(folder, f"{name}_params.txt")
    tables.write_params(path, **changes)
    return path


def tuning_file(folder, name, rows):
    path = os.path.join(folder, f"{name}_tuning.txt")
    tables.write_tuning(path, rows)
    return path


def calibration_checks(bench, case, rows, figures, restarts=0):
    """Lock within the limit, the nearest band, the trim that the gain counts ask for, and a steady lock."""
    lock_time = figures["lock_time_us"]
    bench.check(f"{case} lock", math.isfinite(lock_time) and lock_time <= LOCK_LIMIT_US
                and figures["cal_fail"] == 0 and figures["lock_final"] == 1,
                f"lock_time_us {lock_time:.3f}, cal_fail {figures['cal_fail']:.0f}")
    nearest = min(range(16), key=lambda band: abs(mid_frequency(rows, band) - N * F_REF))
    bench.check(f"{case} band", figures["band"] == nearest, f"band {figures['band']:.0f}, nearest {nearest}")
    gain = int(figures["gain_counts"])
    span = interpolate(rows, nearest, tables.NOMINAL["vforce_hi"]) - interpolate(rows, nearest, tables.NOMINAL["vforce_lo"])
    expected_gain = span / (F_REF / 64)
    bench.check(f"{case} gain", abs(gain - expected_gain) <= 2,
                f"gain_counts {gain}, table {expected_gain:.1f}")
    bench.check(f"{case} trim", figures["trim"] == nearest_trim(gain),
                f"trim {figures['trim']:.0f}, nearest for the gain {nearest_trim(gain)}")
    try:
        bandwidth = bandwidth_mhz(rows, figures)
        bench.check(f"{case} bandwidth", BANDWIDTH_MHZ[0] <= bandwidth <= BANDWIDTH_MHZ[1],
                    f"{bandwidth:.2f} MHz at the lock point")
    except ValueError as error:
        bench.check(f"{case} bandwidth", False, f"no bandwidth: {error}")
    flag = int(figures.get("register5", REFERENCE_FLAG)) & REFERENCE_FLAG
    bench.check(f"{case} steady", figures["lock_falls"] == 0 and figures["restarts"] == restarts
                and figures["window_invalid"] == 0 and flag == 0
                and 511 <= figures.get("window_min", -1) <= figures.get("window_max", -1) <= 513,
                f"lock_falls {figures['lock_falls']:.0f}, restarts {figures['restarts']:.0f}, windows "
                f"{figures.get('window_min', -1):.0f} to {figures.get('window_max', -1):.0f}, reference flag {flag >> 7}")


def interpolate(rows, band, vtune):
    points = sorted((v, f) for b, v, f in rows if b == band)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)
    raise ValueError(f"vtune {vtune} outside the table of band {band}")


def case_normal(bench, folder):
    rows = tables.tuning_rows()
    figures = model.lock_time(params_file(folder, "normal"), tuning_file(folder, "normal", rows), folder,
                              ["+hold_cycles=640"] + CLOCK_TO_Q, tag="normal")
    calibration_checks(bench, "normal", rows, figures)


def case_gain_off(bench, folder):
    """Gain counts two off either way from the nominal VCO, through the VCO's own gain."""
    nominal = (interpolate(tables.tuning_rows(), 8, 0.79) - interpolate(tables.tuning_rows(), 8, 0.35)) / (F_REF / 64)
    for offset in (-2, 2):
        rows = tables.tuning_rows(kvco_scale=(nominal + offset) / nominal)
        name = f"gain_{'low' if offset < 0 else 'high'}"
        figures = model.lock_time(params_file(folder, name), tuning_file(folder, name, rows), folder,
                                  ["+hold_cycles=320"] + CLOCK_TO_Q, tag=name)
        calibration_checks(bench, name, rows, figures)


def case_band_sweep(bench, folder):
    """The target across all 16 bands in quarter-band steps, by moving the reference."""
    rows = tables.tuning_rows()
    centres = [mid_frequency(rows, band) for band in range(16)]
    targets = []
    for band in range(15):
        for quarter in range(4):
            targets.append(centres[band] * (centres[band + 1] / centres[band]) ** (quarter / 4))
    targets.append(centres[15])
    tuning = tuning_file(folder, "sweep", rows)
    worst = 0.0
    misses = []
    for index, target in enumerate(targets):
        f_ref = target / N
        figures = model.lock_time(params_file(folder, f"sweep{index}", f_ref=f_ref), tuning, folder,
                                  SEARCH_ONLY, tag=f"sweep{index}")
        band = int(figures["band"])
        above = max((b for b in range(16) if centres[b] >= target), default=0)
        below = min(above + 1, 15)
        step = abs(centres[above] - centres[below]) or abs(centres[14] - centres[15])
        allowed = step / 2 + f_ref / 32
        error = abs(centres[band] - target)
        worst = max(worst, error / allowed)
        flag = int(figures.get("register5", REFERENCE_FLAG)) & REFERENCE_FLAG
        if error > allowed or figures["cal_fail"] != 0 or flag:
            misses.append(f"{target / 1e6:.1f} MHz chose {band}, cal_fail {figures['cal_fail']:.0f}, "
                          f"reference flag {flag >> 7}")
    bench.check("band_sweep", not misses,
                f"{len(targets)} targets, worst {worst:.2f} of half a step plus a count" +
                (f", missed: {'; '.join(misses)}" if misses else ""))


def case_beyond_range(bench, folder):
    rows = tables.tuning_rows()
    tuning = tuning_file(folder, "beyond", rows)
    step_top = mid_frequency(rows, 0) / mid_frequency(rows, 1)
    for name, target in (("beyond_top", mid_frequency(rows, 0) * step_top ** 1.5),
                         ("beyond_bottom", mid_frequency(rows, 15) / step_top ** 1.5)):
        figures = model.lock_time(params_file(folder, name, f_ref=target / N), tuning, folder,
                                  ["+step_ps=100", "+max_cycles=2000"], tag=name)
        bench.check(name, figures["cal_fail"] == 1 and figures["lock_final"] == 0 and figures["lock_rises"] == 0
                    and figures["cause"] == CAUSE_EDGE_BAND,
                    f"cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}, cause {figures['cause']:.0f}, "
                    f"band {figures['band']:.0f}")


def beside_fb_edge(offset_ps, tcq_ps=DIV_TCQ_PS, skew_ps=DIV_SKEW_PS):
    """Whether a reference edge offset_ps before fb (fb minus reference) samples 0111 or 1111.

    Johnson bit i switches tcq + i skew after its clock and fb is bit 3, so 0111 starts when bit 2 rises one
    clock before fb's and 1111 ends when bit 0 falls one clock after it."""
    return 3 * skew_ps - STATE_PS < offset_ps < STATE_PS + skew_ps


def case_phase_sweep(bench, folder):
    """At the lock frequency, the reference edge swept through the johnson and gray clock-to-q gap."""
    rows = tables.tuning_rows()
    params = params_file(folder, "phase")
    tuning = tuning_file(folder, "phase", rows)
    bad = []
    seen = []
    fast = 0
    offsets_ps = list(range(-800, 401, 50))
    for offset in offsets_ps:
        _, figures = model.step_figures(params, tuning, 8, 12, 0.65, N * F_REF, offset * 1e-12, 64 * 6, folder,
                                        STEP_WINDOWS + JITTER, tag=f"phase{offset}")
        seen += [figures[key] for key in ("window_min", "window_max") if key in figures]
        # beyond one johnson state the phase is not locked, and lock must stay low without chatter
        if beside_fb_edge(offset):
            lock_ok = figures["lock_final"] == 1 and figures["lock_falls"] == 0
        else:
            lock_ok = figures["lock_rises"] == 0
        fast += figures["fast_flags"]
        if not (figures["window_invalid"] == 0 and figures["fast_flags"] == 0
                and 511 <= figures.get("window_min", -1) <= figures.get("window_max", -1) <= 513 and lock_ok):
            bad.append(f"{offset} ps: windows {figures.get('window_min', -1):.0f} to {figures.get('window_max', -1):.0f}, "
                       f"invalid {figures['window_invalid']:.0f}, lock {figures['lock_final']:.0f}, "
                       f"falls {figures['lock_falls']:.0f}, fast flags {figures['fast_flags']:.0f}")
    inside = [offset for offset in offsets_ps if beside_fb_edge(offset)]
    bench.check("phase_sweep", not bad, f"{len(offsets_ps)} offsets from {offsets_ps[0]} to {offsets_ps[-1]} ps, "
                f"lock expected from {inside[0]} to {inside[-1]} ps" +
                f", windows {min(seen, default=-1):.0f} to {max(seen, default=-1):.0f}, fast flags {fast:.0f}" +
                (f", {'; '.join(bad)}" if bad else ", no lock change"))


def case_off_frequency(bench, folder):
    rows = tables.tuning_rows()
    params = params_file(folder, "offf")
    tuning = tuning_file(folder, "offf", rows)
    for offset in (-75e6, 75e6):
        f0 = N * F_REF + offset
        expected = 512 * f0 / (N * F_REF)
        _, figures = model.step_figures(params, tuning, 8, 12, 0.65, f0, 0.0, 64 * 5, folder, STEP_WINDOWS,
                                        tag=f"off{offset / 1e6:+.0f}")
        bench.check(f"off_frequency {offset / 1e6:+.0f} MHz",
                    figures["window_invalid"] == 0 and figures["windows"] >= 2
                    and abs(figures.get("window_min", -1) - expected) <= 1
                    and abs(figures.get("window_max", -1) - expected) <= 1
                    and figures["lock_rises"] == 0,
                    f"{figures['windows']:.0f} windows, invalid {figures['window_invalid']:.0f}, counts "
                    f"{figures.get('window_min', -1):.0f} to {figures.get('window_max', -1):.0f}, expected {expected:.1f}")


def case_out_of_reach(bench, folder):
    """The chosen band runs out of vtune a few MHz short of the target: the loop slips and must never lock.

    Every band is held flat 13.5 MHz above its mid-vtune frequency and the target sits above band 8's
    ceiling, inside half a band step, so the search still chooses band 8. A short miss keeps the phase beside the fb edge for 8/miss
    us, which the lock rule's 256-cycle run rejects above 6.25 MHz. The 11.5 MHz miss once gave a false
    lock that held for 120 us."""
    rows = tables.capped_rows(tables.tuning_rows(), 13.5e6)
    tuning = tuning_file(folder, "reach", rows)
    ceiling = max(frequency for band, _, frequency in rows if band == 8)
    half_step = (mid_frequency(rows, 7) - mid_frequency(rows, 8)) / 2
    for name, miss in (("out_of_reach_8mhz", 8e6), ("out_of_reach_11mhz", 11.5e6)):
        target = ceiling + miss
        if not ceiling + miss < mid_frequency(rows, 8) + half_step:
            raise model.ModelError(f"the {name} target is not inside half a step of band 8")
        figures = model.lock_time(params_file(folder, name, f_ref=target / N), tuning, folder,
                                  ["+step_ps=100", "+max_cycles=24000", "+hold_cycles=24000"], tag=name)
        bench.check(name, figures["band"] == 8 and figures["cal_fail"] == 1 and figures["lock_final"] == 0
                    and figures["lock_rises"] == 0 and figures["restarts"] == 3 and figures["cause"] == CAUSE_NO_LOCK,
                    f"miss {miss / 1e6:.1f} MHz, band {figures['band']:.0f}, lock rises {figures['lock_rises']:.0f}, "
                    f"restarts {figures['restarts']:.0f}, cause {figures['cause']:.0f}, cal_fail {figures['cal_fail']:.0f}, "
                    f"lock {figures['lock_final']:.0f}")


def case_stopping_divider(bench, folder):
    rows = tables.tuning_rows()
    params = params_file(folder, "stops")
    tuning = tuning_file(folder, "stops", rows)
    # stops of 0.2 us every 3 us: each one costs lock or a window, and the third restart ends it
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=8000", "+hold_cycles=8000", "+stop_every_us=3", "+stop_for_us=0.2"]
                              + CLOCK_TO_Q, tag="stops")
    bench.check("stopping_divider", figures["cal_fail"] == 1 and figures["lock_final"] == 0
                and figures["restarts"] == 3 and figures["cause"] in (CAUSE_LOSS_OF_LOCK, CAUSE_STOPPED),
                f"cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}, restarts {figures['restarts']:.0f}, "
                f"cause {figures['cause']:.0f}")
    # a divider frozen on a legal code would read exactly on frequency without the gray check
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=8000", "+hold_cycles=8000", "+stop_at_us=9"] + CLOCK_TO_Q, tag="frozen")
    bench.check("frozen_divider", figures["cal_fail"] == 1 and figures["lock_final"] == 0
                and figures["restarts"] == 3 and figures["cause"] == CAUSE_STOPPED,
                f"cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}, restarts {figures['restarts']:.0f}, "
                f"cause {figures['cause']:.0f}, cal_fail at {figures['cal_fail_us']:.2f} us")
    # en high and no oscillation, so fb never moves and its side of the logic stays in reset
    figures = model.lock_time(params, tuning, folder, ["+max_cycles=8000", "+vco_dead"] + CLOCK_TO_Q, tag="dead")
    bench.check("dead_qvco", figures["cal_fail"] == 1 and figures["lock_rises"] == 0
                and figures["restarts"] == 3 and figures["cause"] == CAUSE_STOPPED,
                f"cal_fail {figures['cal_fail']:.0f}, lock rises {figures['lock_rises']:.0f}, "
                f"restarts {figures['restarts']:.0f}, cause {figures['cause']:.0f}, "
                f"cal_fail at {figures['cal_fail_us']:.2f} us")


def case_illegal_start(bench, folder):
    rows = tables.tuning_rows()
    params = params_file(folder, "illegal")
    tuning = tuning_file(folder, "illegal", rows)
    figures = model.lock_time(params, tuning, folder, ["+hold_cycles=320", "+div_start=0101"] + CLOCK_TO_Q,
                              tag="illegal_corrected")
    calibration_checks(bench, "illegal_start", rows, figures)
    # a first stage that corrects late: the search sees illegal codes and starts again
    figures = model.lock_time(params, tuning, folder,
                              ["+hold_cycles=320", "+div_start=0101", "+correct_at_us=1.5"] + CLOCK_TO_Q,
                              tag="illegal_late")
    bench.check("illegal_late_correction", figures["cause"] == CAUSE_ILLEGAL and figures["cal_fail"] == 0,
                f"cause {figures['cause']:.0f}, restarts {figures['restarts']:.0f}")
    calibration_checks(bench, "illegal_late_correction", rows, figures, restarts=1)


def reference_checks(bench, case, figures, gaps, locked_gaps):
    """Lock low within the watchdog's time in every gap that began locked, a restart of the watchdog's own
    cause that is not counted, its flag set, and lock again at the end."""
    bench.check(f"{case} gaps", figures.get("ref_gaps") == gaps and figures.get("gaps_locked") == locked_gaps
                and figures.get("gap_lock_ns", 1e9) <= GAP_LOCK_NS and figures.get("gap_lock_rises") == 0,
                f"{figures.get('ref_gaps', -1):.0f} gaps, {figures.get('gaps_locked', -1):.0f} of them locked, "
                f"lock high {figures.get('gap_lock_ns', -1):.0f} ns after the last edge, "
                f"{figures.get('gap_lock_rises', -1):.0f} rises in a gap")
    flag = int(figures.get("register5", 0)) & REFERENCE_FLAG
    bench.check(f"{case} restart", figures["cause"] == CAUSE_REFERENCE and figures["restarts"] == 0
                and figures["cal_fail"] == 0 and figures["lock_final"] == 1 and flag != 0
                and figures["lock_falls"] == locked_gaps,
                f"cause {figures['cause']:.0f}, restarts {figures['restarts']:.0f}, cal_fail {figures['cal_fail']:.0f}, "
                f"lock {figures['lock_final']:.0f}, falls {figures['lock_falls']:.0f}, flag {flag >> 7}")


def case_reference_stop(bench, folder):
    """The reference held low after lock, three times within fewer than 64 held windows, and in the search."""
    rows = tables.tuning_rows()
    params = params_file(folder, "refstop")
    tuning = tuning_file(folder, "refstop", rows)
    for gap_us in (2, 5):
        name = f"reference_stop_{gap_us}us"
        figures = model.lock_time(params, tuning, folder,
                                  ["+max_cycles=8000", "+hold_cycles=6000", "+ref_stop_from=lock", "+ref_stop_after_us=2",
                                   f"+ref_stop_for_us={gap_us}"] + CLOCK_TO_Q, tag=name)
        reference_checks(bench, name, figures, 1, 1)
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=20000", "+hold_cycles=18000", "+ref_stop_from=lock", "+ref_stop_after_us=2",
                               "+ref_stop_for_us=2", "+ref_stop_every_us=25", "+ref_stops=3"] + LONG_RUN,
                              tag="reference_gaps")
    reference_checks(bench, "reference_gaps", figures, 3, 3)
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=6000", "+hold_cycles=640", "+ref_stop_from=search", "+ref_stop_after_us=1",
                               "+ref_stop_for_us=1"] + CLOCK_TO_Q, tag="reference_search")
    reference_checks(bench, "reference_search", figures, 1, 0)
    nearest = min(range(16), key=lambda band: abs(mid_frequency(rows, band) - N * F_REF))
    bench.check("reference_search band", figures["band"] == nearest and figures["trim"] == nearest_trim(int(figures["gain_counts"])),
                f"band {figures['band']:.0f}, nearest {nearest}, trim {figures['trim']:.0f}")


def case_short_stop(bench, folder):
    """Divider stops too short for the half-window rule: inside band 7's search window, and across a
    lock window's end. Band 7 is 39 MHz above the target and band 8 28 MHz below it."""
    rows = tables.tuning_rows()
    params = params_file(folder, "short")
    tuning = tuning_file(folder, "short", rows)
    nearest = min(range(16), key=lambda band: abs(mid_frequency(rows, band) - N * F_REF))
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=6000", "+hold_cycles=640", "+stop_band=7", "+stop_delay_cycles=40",
                               "+stop_for_us=0.25"] + CLOCK_TO_Q, tag="short_stop_search")
    bench.check("short_stop_search", figures["band"] == nearest and figures["cal_fail"] == 0 and figures["lock_final"] == 1
                and figures["restarts"] == 1 and figures["cause"] == CAUSE_STOPPED,
                f"band {figures['band']:.0f}, nearest {nearest}, restarts {figures['restarts']:.0f}, "
                f"cause {figures['cause']:.0f}, lock {figures['lock_final']:.0f}")
    # 0.2 us from 20 cycles before the end of a 64-cycle window
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=8000", "+hold_cycles=6000", "+stop_locked", "+stop_delay_cycles=44",
                               "+stop_for_us=0.2"] + CLOCK_TO_Q, tag="short_stop_locked")
    fall = figures.get("stop_to_lock_fall_us", math.nan)
    bench.check("short_stop_locked", math.isfinite(fall) and fall <= STOP_LOCK_FALL_US and figures["cal_fail"] == 0
                and figures["lock_final"] == 1 and figures["restarts"] == 1 and figures["cause"] == CAUSE_STOPPED,
                f"lock fell {fall * 1e3:.1f} ns after the stop, restarts {figures['restarts']:.0f}, cause {figures['cause']:.0f}, "
                f"lock {figures['lock_final']:.0f}")


def case_restart_count(bench, folder):
    """Three divider stops of 0.4 us, 40 us apart and each after more than 64 held windows: every one restarts, none
    is the third. A stop longer than a window is seen by the half-window rule as well."""
    rows = tables.tuning_rows()
    figures = model.lock_time(params_file(folder, "recover"), tuning_file(folder, "recover", rows), folder,
                              ["+max_cycles=26000", "+hold_cycles=26000", "+stop_every_us=40", "+stop_for_us=0.4"]
                              + LONG_RUN, tag="restart_count")
    bench.check("restart_count", figures["cal_fail"] == 0 and figures["lock_final"] == 1 and figures["lock_falls"] == 3
                and figures["restarts"] == 1 and figures["cause"] in (CAUSE_LOSS_OF_LOCK, CAUSE_STOPPED),
                f"lock falls {figures['lock_falls']:.0f}, restarts {figures['restarts']:.0f}, cause {figures['cause']:.0f}, "
                f"cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}")


def case_wrong_rate(bench, folder):
    """The reference halved 2 us after lock and for good, and a 100 MHz reference from reset: the Johnson count
    alone reads both as on frequency. fb at twice its rate for 1 us while locked, as a divide-by-2 that stops
    dividing, and fb stopped for 1 us while locked: one restart each."""
    rows = tables.tuning_rows()
    tuning = tuning_file(folder, "rate", rows)
    params = params_file(folder, "rate")
    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=20000", "+hold_cycles=20000", "+ref_halve_after_us=2"] + CLOCK_TO_Q,
                              tag="reference_halved")
    fall = figures.get("event_to_lock_fall_ns", math.nan)
    cal_fail = figures.get("event_to_cal_fail_us", math.nan)
    bench.check("reference_halved", math.isfinite(fall) and fall <= HALVED_LOCK_FALL_NS and figures["cal_fail"] == 1
                and figures["cause"] == CAUSE_RATE and figures["event_lock_rises"] == 0 and figures["lock_final"] == 0
                and cal_fail < HALVED_CAL_FAIL_US,
                f"lock fell {fall:.1f} ns after the last full-rate edge, cal_fail {figures['cal_fail']:.0f} "
                f"{cal_fail:.2f} us after it, cause {figures['cause']:.0f}, lock rises after it "
                f"{figures['event_lock_rises']:.0f}")

    figures = model.lock_time(params_file(folder, "rate_half", f_ref=F_REF / 2), tuning, folder,
                              ["+max_cycles=20000"] + CLOCK_TO_Q, tag="reference_half")
    bench.check("reference_100mhz", figures["cal_fail"] == 1 and figures["cause"] == CAUSE_RATE
                and figures["lock_rises"] == 0 and figures["cal_fail_us"] < HALVED_CAL_FAIL_US,
                f"cal_fail {figures['cal_fail']:.0f} at {figures['cal_fail_us']:.2f} us, cause {figures['cause']:.0f}, "
                f"restarts {figures['restarts']:.0f}, lock rises {figures['lock_rises']:.0f}")

    figures = model.lock_time(params, tuning, folder,
                              ["+max_cycles=8000", "+hold_cycles=4000", "+fb_double_after_us=2", "+fb_double_for_us=1"]
                              + CLOCK_TO_Q, tag="fb_doubled")
    fall = figures.get("event_to_lock_fall_ns", math.nan)
    bench.check("fb_doubled", math.isfinite(fall) and fall <= DOUBLE_LOCK_FALL_NS and figures["restarts"] == 1
                and figures["cause"] == CAUSE_RATE and figures["cal_fail"] == 0 and figures["lock_final"] == 1,
                f"lock fell {fall:.1f} ns after the doubling, restarts {figures['restarts']:.0f}, "
                f"cause {figures['cause']:.0f}, cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}")

    # on a reference edge, and just ahead of one, where the stop is seen a cycle later
    for offset in (0.0, 4.9):
        name = "fb_stopped" if offset == 0 else f"fb_stopped_{offset:g}ns"
        figures = model.lock_time(params, tuning, folder,
                                  ["+max_cycles=8000", "+hold_cycles=4000", "+stop_locked", "+stop_delay_cycles=20",
                                   f"+stop_offset_ns={offset}", "+stop_for_us=1"] + CLOCK_TO_Q, tag=name)
        fall = figures.get("stop_to_lock_fall_us", math.nan)
        bench.check(name, math.isfinite(fall) and fall <= STOP_LOCK_FALL_US and figures["restarts"] == 1
                    and figures["cause"] == CAUSE_STOPPED and figures["cal_fail"] == 0 and figures["lock_final"] == 1,
                    f"lock fell {fall * 1e3:.1f} ns after the stop, restarts {figures['restarts']:.0f}, "
                    f"cause {figures['cause']:.0f}, cal_fail {figures['cal_fail']:.0f}, lock {figures['lock_final']:.0f}")


def case_reference_late(bench, folder):
    """The reference starting 5 us after reset's release: every output known, and lock from its first edge."""
    rows = tables.tuning_rows()
    figures = model.lock_time(params_file(folder, "late"), tuning_file(folder, "late", rows), folder,
                              ["+hold_cycles=640", "+ref_late_us=5"] + CLOCK_TO_Q, tag="reference_late")
    bench.check("reference_late unknown", figures["unknown_bits"] == 0 and figures["first_ref_edge_us"] >= 5,
                f"first edge {figures['first_ref_edge_us']:.3f} us after release, unknown output bits "
                f"{figures['unknown_bits']:.0f}")
    calibration_checks(bench, "reference_late", rows, dict(figures, lock_time_us=figures["lock_from_first_edge_us"]))


def case_trim_ends(bench, folder):
    """The VCO gain at half the table (code 31) and at 2.8 times it (code 0), both still 4 to 6 MHz, and at 0.35
    times it, where code 31 leaves the loop under 4 MHz."""
    for name, scale in (("trim_top", 0.5), ("trim_bottom", 2.8)):
        rows = tables.tuning_rows(kvco_scale=scale)
        figures = model.lock_time(params_file(folder, name), tuning_file(folder, name, rows), folder,
                                  ["+hold_cycles=320"] + CLOCK_TO_Q, tag=name)
        code = 31 if scale < 1 else 0
        bench.check(f"{name} code", figures["trim"] == code, f"trim {figures['trim']:.0f}, end {code}")
        calibration_checks(bench, name, rows, figures)
    rows = tables.tuning_rows(kvco_scale=0.35)
    figures = model.lock_time(params_file(folder, "trim_short"), tuning_file(folder, "trim_short", rows), folder,
                              ["+max_cycles=3000"] + CLOCK_TO_Q, tag="trim_short")
    figures["vtune_v"] = tables.VTUNE_MID
    try:
        bandwidth = bandwidth_mhz(rows, figures)
    except ValueError:
        bandwidth = math.nan
    bench.check("trim_short", figures["cal_fail"] == 1 and figures["cause"] == CAUSE_TRIM and figures["trim"] == 31
                and figures["lock_rises"] == 0 and bandwidth < BANDWIDTH_MHZ[0],
                f"cal_fail {figures['cal_fail']:.0f}, cause {figures['cause']:.0f}, trim {figures['trim']:.0f}, "
                f"{bandwidth:.2f} MHz at code 31 and mid vtune")


def dcc_run(folder, params, tuning, options, tag):
    """The model inside tb/dcc_test.sv, which writes the control register after lock and prints dcc_ figures."""
    image = os.path.join(folder, "dcc_test.vvp")
    sources = [os.path.join(HERE, "dcc_test.sv")] + model.SOURCES + model.rtl_sources()
    result = subprocess.run(["iverilog", "-g2012", "-s", "dcc_test", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"(?im)^.*\berror\b", result.stderr):
        raise model.ModelError(f"iverilog failed on the corrector test:\n{result.stderr.strip()}")
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params)}", f"+tuning={os.path.abspath(tuning)}",
               "+mode=reset"] + options
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{tag}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    failed = re.search(r"(?m)^(assertion failed: .*|FATAL.*|ERROR.*)$", text)
    if failed or result.returncode != 0:
        raise model.ModelError(f"the model run {tag} failed: {failed.group(1) if failed else result.returncode}")
    if "model_done = 1" not in text:
        raise model.ModelError(f"the model run {tag} ended without its results")
    return model.parse(text)


def dcc_checks(bench, figures):
    """dcc_on and dcc_ready after lock, held, released and with the oscillator off. A missing figure fails."""
    value = {name: figures.get(f"dcc_{name}", math.nan) for name in (
        "locked_on", "locked_ready", "hold_on_high", "hold_ready_high", "release_on_cycles", "release_on_drops",
        "release_ready_cycles", "release_ready_drops", "off_en_cycles", "off_on_high", "off_ready_high",
        "on_without_en", "done")}
    locked = (math.isfinite(figures.get("lock_time_us", math.nan)) and value["done"] == 1
              and value["locked_on"] == 1 and value["locked_ready"] == 1)
    bench.check("dcc_locked", locked, f"lock_time_us {figures.get('lock_time_us', math.nan):.3f}, "
                f"dcc_on {value['locked_on']:.0f}, dcc_ready {value['locked_ready']:.0f}")
    bench.check("dcc_hold", locked and value["hold_on_high"] == 0 and value["hold_ready_high"] == 0,
                f"both high before the write: {'yes' if locked else 'no'}, then "
                f"dcc_on high in {value['hold_on_high']:.0f} and dcc_ready in "
                f"{value['hold_ready_high']:.0f} cycles after it")
    bench.check("dcc_release", value["release_on_cycles"] == 0 and value["release_on_drops"] == 0
                and value["release_ready_cycles"] == DCC_READY_CYCLES and value["release_ready_drops"] == 0,
                f"from the write of dcc_hold=0, dcc_on high after {value['release_on_cycles']:.0f} cycles and dcc_ready "
                f"after {value['release_ready_cycles']:.0f}, {DCC_READY_CYCLES} expected, drops "
                f"{value['release_on_drops']:.0f} and {value['release_ready_drops']:.0f}")
    bench.check("dcc_off", value["off_en_cycles"] >= 0 and value["off_on_high"] == 0 and value["off_ready_high"] == 0
                and value["on_without_en"] == 0,
                f"en fell in cycle {value['off_en_cycles']:.0f} after the write of enable=0, then dcc_on high in "
                f"{value['off_on_high']:.0f} and dcc_ready in {value['off_ready_high']:.0f} cycles, "
                f"dcc_on high without en {value['on_without_en']:.0f} times in the run")


def case_dcc(bench, folder):
    """The corrector's mode through the control register after lock."""
    rows = tables.tuning_rows()
    figures = dcc_run(folder, params_file(folder, "dcc"), tuning_file(folder, "dcc", rows),
                      ["+hold_cycles=1000"] + CLOCK_TO_Q, "dcc")
    dcc_checks(bench, figures)


def reset_test(bench, folder):
    image = os.path.join(folder, "reset_test.vvp")
    sources = [os.path.join(HERE, "reset_test.sv")] + model.rtl_sources()
    result = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise model.ModelError(f"iverilog failed on the reset test:\n{result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    found = re.search(r"(?m)^unknown_outputs = (\d+)$", result.stdout)
    if result.returncode != 0 or not found:
        raise model.ModelError(f"the reset test did not finish:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown_") and not line.startswith("unknown_outputs"):
            print(f"reset test: {line.replace(' = ', ' ')}")
    return int(found.group(1))


CASES = {
    "normal": case_normal,
    "gain_off": case_gain_off,
    "band_sweep": case_band_sweep,
    "beyond_range": case_beyond_range,
    "phase_sweep": case_phase_sweep,
    "off_frequency": case_off_frequency,
    "out_of_reach": case_out_of_reach,
    "stopping_divider": case_stopping_divider,
    "illegal_start": case_illegal_start,
    "reference_stop": case_reference_stop,
    "short_stop": case_short_stop,
    "restart_count": case_restart_count,
    "wrong_rate": case_wrong_rate,
    "reference_late": case_reference_late,
    "trim_ends": case_trim_ends,
    "dcc": case_dcc,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic", "bench")))
    parser.add_argument("--only", nargs="*", choices=sorted(CASES), help="run some cases while working")
    args = parser.parse_args()
    begun = time.time()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    bench = Bench(folder)

    try:
        model.compile_model(folder)
    except model.ModelError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name in args.only or CASES:
        try:
            CASES[name](bench, folder)
        except (model.ModelError, subprocess.TimeoutExpired, KeyError) as error:
            bench.run_error(name, error)

    unknown = None
    try:
        unknown = reset_test(bench, folder)
    except (model.ModelError, subprocess.TimeoutExpired) as error:
        bench.broken += 1
        print(f"Error: {error}", file=sys.stderr)

    print(f"failures = {bench.failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    # times go to stderr, which keeps the records in doc/records the same from run to run
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(use.ru_utime + use.ru_stime for use in usage) / 60:.2f}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - begun) / 60:.2f}", file=sys.stderr)
    return 1 if bench.broken else 0


if __name__ == "__main__":
    sys.exit(main())
