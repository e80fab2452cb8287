#!/usr/bin/env python3
"""Closed loop on transistors from a frequency step with no phase error, against the model from the same start.

vtune, C1 and the pump output start F_STEP / Kvco above the lock point, and the reference edge is placed on the
first feedback edge. Runs through signoff as a command bench of a copy of the configuration, which
`--config PATH` writes, so that CI never runs it (make freq-step).
"""

import argparse
import os
import sys
import time
import tomllib

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import run as model_run  # noqa: E402
import waves  # noqa: E402

ROOT = loop.ROOT
CONFIG = os.path.join("signoff", "floqtx.toml")
BENCH = "freq_step"
F_STEP = 5e6
# the transistor run peaks near cycle 7 and the model near cycle 10, so the run goes well past both
CYCLES = 20
MINUTES = 150


def write_config(path, config=CONFIG):
    """A copy of the configuration with this bench beside the loop bench, on the loop bench's cells."""
    with open(os.path.join(ROOT, config)) as handle:
        text = handle.read()
    benches = {bench["name"]: bench for bench in tomllib.loads(text).get("bench", [])}
    if "loop" not in benches or BENCH in benches:
        raise loop.LoopError(f"{config} has no loop bench, or already has {BENCH}")
    cells = ", ".join(f'"{cell}"' for cell in benches["loop"]["cell"])
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text.rstrip("\n") + f"""

[[bench]]
name = "{BENCH}"
command = "python3 benches/freq_step.py"
cell = [{cells}]
minutes = {MINUTES}
""")


def main():
    setup = loop.loop_setup()
    band, counts, points, vtune, kvco, trim = loop.presets(setup)
    start_vtune = vtune + F_STEP / kvco

    # the model's pump, filter and vtune load run beside the transistor run
    def model_side():
        return measure.run_together([lambda: blocks.vtune_load(setup, band, vtune),
                                     lambda: loop.pump_and_filter(setup, trim, vtune)], loop.WORKERS)

    transistor = measure.urgent(lambda: loop.transistor_run(setup, band, trim, start_vtune, 0.0, CYCLES))
    transistors, (load, pump) = measure.run_together([transistor, model_side], 2)
    run, ref_edges, errors, vco_cycles, buffer_delay = transistors
    if not load > 0:
        raise loop.LoopError(f"the QVCO's load on vtune measured {load:.3e} F")
    half = setup["vdd"] / 2
    window = (ref_edges[CYCLES - loop.TAIL], ref_edges[CYCLES - 1])
    offset = loop.vco_offset(run, points, *window)
    offset_first = loop.vco_offset(run, points, ref_edges[0], ref_edges[loop.TAIL])
    overlap = measure.overlap(run["time"], run["up"], run["down"], half, window[0])

    # the model from the same start, its VCO offset from the forced runs' curve as the transistor run's last cycles show
    params, tuning = loop.model_setup(setup, pump, load, trim, overlap, band, counts, points)
    f0 = float(numpy.polyval(numpy.polyfit(*zip(*points), 2), start_vtune)) + offset
    model_errors = model_run.step_response(params, tuning, band, trim, start_vtune, f0, errors[0], CYCLES,
                                                os.path.join(setup["folder"], "model"), tag="frequency_step")
    difference = measure.step_difference(errors, model_errors)
    peak, peak_cycle = measure.peak(errors)
    model_peak, model_peak_cycle = measure.peak(model_errors)

    with open(os.path.join(setup["folder"], "phase_error.csv"), "w") as handle:
        handle.write("cycle,time_s,error_ps,model_error_ps\n")
        for cycle, (edge, error, model_value) in enumerate(zip(ref_edges, errors, model_errors), 1):
            handle.write(f"{cycle},{edge:.6e},{error * 1e12:.3f},{model_value * 1e12:.3f}\n")

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"frequency_step_mhz = {F_STEP / 1e6:.2f}")
    print(f"vtune_start_v = {start_vtune:.4f}")
    print(f"vtune_load_pf = {load * 1e12:.4f}")
    print(f"ref_buffer_delay_ps = {buffer_delay * 1e12:.2f}")
    print(f"vco_cycles_per_fb_min = {min(vco_cycles)}")
    print(f"vco_cycles_per_fb_max = {max(vco_cycles)}")
    print(f"vco_offset_mhz = {offset / 1e6:.3f}")
    print(f"vco_offset_first_signed_mhz = {offset_first / 1e6:.3f}")
    print(f"pfd_overlap_ps = {overlap * 1e12:.1f}")
    for cycle, (error, model_value) in enumerate(zip(errors, model_errors), 1):
        print(f"# cycle {cycle:2d}: transistors {error * 1e12:+8.3f} ps, model {model_value * 1e12:+8.3f} ps")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"transistor_peak_error_ps = {peak * 1e12:.3f}")
    print(f"transistor_peak_cycle = {peak_cycle}")
    print(f"model_peak_error_ps = {model_peak * 1e12:.3f}")
    print(f"model_peak_cycle = {model_peak_cycle}")
    print(f"model_step_error_pct = {difference * 100:.2f}")
    print(f"transistor_cpu_minutes = {setup['times']['loop'][0] / 60:.2f}")
    print(f"transistor_wall_minutes = {setup['times']['loop'][1] / 60:.2f}")
    print(f"cpu_minutes = {measure.cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - setup['begun']) / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", help="write the configuration copy that holds this bench to CONFIG, and nothing else")
    arguments = parser.parse_args()
    try:
        if arguments.config:
            write_config(arguments.config)
        else:
            main()
    except (loop.LoopError, waves.WaveError, measure.MeasureError, model_run.ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
