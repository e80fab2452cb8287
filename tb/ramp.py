#!/usr/bin/env python3
"""Temperature ramp on the model: calibrate and lock on a cold tuning table, move to a hot one. Lock must hold and
the hot lock point must stay inside the usable vtune window (vforce_lo to vforce_hi).

The tables are the generated typical-corner tables moved by +15 MHz (cold) and -15 MHz (hot), the hot one with
5% less gain, which is the 30 MHz of lock-point drift that the fine-range budget leaves. They are estimates, not
measured tables. Prints one line a target and failures = N.
"""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import run as model  # noqa: E402
import tables  # noqa: E402

DRIFT_HZ = 30e6
RAMP_US = 20
N = 32
OPTIONS = ["+step_ps=50", "+div_tcq_ps=300", "+div_skew_ps=20", "+gray_tcq_ps=400"]


def shifted(rows, offset_hz, gain_scale):
    mid = {band: f for band, v, f in rows if abs(v - tables.VTUNE_MID) < 1e-9}
    return [(band, v, mid[band] + offset_hz + gain_scale * (f - mid[band])) for band, v, f in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "logic", "ramp"))
    args = parser.parse_args()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    rows = tables.tuning_rows()
    cold = shifted(rows, DRIFT_HZ / 2, 1.0)
    hot = shifted(rows, -DRIFT_HZ / 2, 0.95)
    cold_file = os.path.join(folder, "cold_tuning.txt")
    hot_file = os.path.join(folder, "hot_tuning.txt")
    tables.write_tuning(cold_file, cold)
    tables.write_tuning(hot_file, hot)

    # the nominal target, and one a little under half a band step above a band's centre, where the hot lock
    # point needs the most vtune
    centre = {band: f for band, v, f in cold if abs(v - tables.VTUNE_MID) < 1e-9}
    targets = {"nominal": N * tables.NOMINAL["f_ref"], "half_step": centre[8] + 0.45 * (centre[7] - centre[8])}
    failures = 0
    for name, target in targets.items():
        params = os.path.join(folder, f"{name}_params.txt")
        tables.write_params(params, f_ref=target / N)
        cycles = int((10 + RAMP_US + 3) * 1e-6 * target / N)
        try:
            figures = model.lock_time(params, cold_file, folder,
                                      OPTIONS + [f"+tuning_hot={hot_file}", f"+ramp_us={RAMP_US}",
                                                 f"+hold_cycles={cycles}", f"+max_cycles={cycles + 2400}"], tag=name)
        except model.ModelError as error:
            print(f"target {name}: FAIL, the run did not complete ({error})")
            failures += 1
            continue
        held = (figures["cal_fail"] == 0 and figures["lock_rises"] == 1 and figures["lock_falls"] == 0
                and figures["lock_final"] == 1 and "ramp_done_us" in figures
                and tables.NOMINAL["vforce_lo"] <= figures["vtune_v"] <= tables.NOMINAL["vforce_hi"])
        failures += not held
        print(f"target {name} {target / 1e6:.1f} MHz: {'pass' if held else 'FAIL'} (band {figures['band']:.0f}, "
              f"lock_time_us {figures['lock_time_us']:.2f}, vtune hot {figures['vtune_v']:.3f} V, windows "
              f"{figures.get('window_min', -1):.0f} to {figures.get('window_max', -1):.0f}, lock_falls {figures['lock_falls']:.0f})")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
