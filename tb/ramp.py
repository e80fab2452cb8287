#!/usr/bin/env python3
"""Temperature ramp on the model: calibrate and lock on the QVCO's tuning table measured at -40 C, move to the one
measured at 125 C. Lock must hold and the hot lock point must stay inside the usable vtune window (vforce_lo to
vforce_hi).

The tables are tb/tuning/CORNER_cold.txt and CORNER_hot.txt from the range bench (make ramp-tables). The loop's
parameters are the nominal ones of tables.py at every corner. Prints one line a corner and target and failures = N.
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

TABLES = os.path.join(HERE, "tuning")
RAMP_US = 20
N = 32
OPTIONS = ["+step_ps=50", "+div_tcq_ps=300", "+div_skew_ps=20", "+gray_tcq_ps=400"]


def targets(cold):
    """The nominal target, and one a little under half a band step above the centre of the band just below it,
    where the hot lock point needs the most vtune."""
    nominal = N * tables.NOMINAL["f_ref"]
    centre = {band: tables.frequency_at(cold, band, tables.VTUNE_MID) for band in range(16)}
    below = [band for band in range(1, 16) if centre[band] <= nominal]
    if not below:
        raise ValueError(f"no band of bands 1 to 15 lies below {nominal / 1e6:.0f} MHz")
    below = min(below, key=lambda band: nominal - centre[band])
    return {"nominal": nominal, "half_step": centre[below] + 0.45 * (centre[below - 1] - centre[below])}


def ramp(corner, folder):
    """Every target of one corner; returns the number that failed."""
    cold_file = os.path.join(folder, f"{corner}_cold_tuning.txt")
    hot_file = os.path.join(folder, f"{corner}_hot_tuning.txt")
    cold = tables.read_tuning(os.path.join(TABLES, f"{corner}_cold.txt"))
    tables.write_tuning(cold_file, cold)
    tables.write_tuning(hot_file, tables.read_tuning(os.path.join(TABLES, f"{corner}_hot.txt")))

    failures = 0
    for name, target in targets(cold).items():
        tag = f"{corner}_{name}"
        params = os.path.join(folder, f"{tag}_params.txt")
        tables.write_params(params, f_ref=target / N)
        cycles = int((10 + RAMP_US + 3) * 1e-6 * target / N)
        try:
            figures = model.lock_time(params, cold_file, folder,
                                      OPTIONS + [f"+tuning_hot={hot_file}", f"+ramp_us={RAMP_US}",
                                                 f"+hold_cycles={cycles}", f"+max_cycles={cycles + 2400}"], tag=tag)
        except model.ModelError as error:
            print(f"corner {corner} target {name}: FAIL, the run did not complete ({error})")
            failures += 1
            continue
        held = (figures["cal_fail"] == 0 and figures["lock_rises"] == 1 and figures["lock_falls"] == 0
                and figures["lock_final"] == 1 and "ramp_done_us" in figures
                and tables.NOMINAL["vforce_lo"] <= figures["vtune_v"] <= tables.NOMINAL["vforce_hi"])
        failures += not held
        print(f"corner {corner} target {name} {target / 1e6:.1f} MHz: {'pass' if held else 'FAIL'} (band {figures['band']:.0f}, "
              f"lock_time_us {figures['lock_time_us']:.2f}, vtune hot {figures['vtune_v']:.3f} V, windows "
              f"{figures.get('window_min', -1):.0f} to {figures.get('window_max', -1):.0f}, lock_falls {figures['lock_falls']:.0f})")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "logic", "ramp"))
    parser.add_argument("--corners", nargs="+", default=["tt"])
    args = parser.parse_args()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    failures = 0
    for corner in args.corners:
        try:
            failures += ramp(corner, folder)
        except (OSError, ValueError) as error:
            print(f"corner {corner}: FAIL ({error})")
            failures += 1
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
