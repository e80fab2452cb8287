#!/usr/bin/env python3
"""Python driver of the real-number SystemVerilog model (floqtx_model around the real logic)."""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("floqtx_model.sv", "div16_model.sv", "pfd_model.sv")]
PARAMETERS = ("f_ref", "vdd", "vdd_nominal", "kvdd", "icp0", "icp31", "cp_mismatch", "pfd_reset",
              "r1", "c1", "c2", "r3", "c3", "vforce_lo", "vforce_mid", "vforce_hi", "force_r")
LOCK_KEYS = ("lock_time_us", "band", "trim", "cal_fail", "gain_counts", "vtune_v")


class ModelError(Exception):
    pass


def rtl_sources():
    folder = os.path.join(ROOT, "rtl")
    return sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sv"))


def compile_model(folder):
    """Compiles the model and the logic into folder/model.vvp, once per folder."""
    image = os.path.join(folder, "model.vvp")
    if os.path.exists(image):
        return image
    os.makedirs(folder, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "floqtx_model", "-o", image + ".part"] + SOURCES + rtl_sources()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"(?im)^.*\berror\b", result.stderr):
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()}")
    os.replace(image + ".part", image)
    return image


def write_params(params, path):
    if isinstance(params, str):
        return params
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            value = float(params[name])
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            handle.write(f"{name} {value:.10g}\n")
    return path


def write_tuning(tuning, path):
    if isinstance(tuning, str):
        return tuning
    with open(path, "w") as handle:
        for band, vtune, frequency in tuning:
            handle.write(f"{int(band)} {float(vtune):.6g} {float(frequency):.10g}\n")
    return path


def parse(text):
    """name = value lines into a dict of numbers (nan stays nan)."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"the model printed {name} = {value}")
    return figures


def simulate(params, tuning, folder, plusargs, tag):
    """One model run; returns its output. Raises on a failed compile, assertion or run."""
    image = compile_model(folder)
    params_file = write_params(params, os.path.join(folder, f"{tag}_params.txt"))
    tuning_file = write_tuning(tuning, os.path.join(folder, f"{tag}_tuning.txt"))
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params_file)}",
               f"+tuning={os.path.abspath(tuning_file)}"] + plusargs
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{tag}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    failed = re.search(r"(?m)^(assertion failed: .*|FATAL.*|ERROR.*)$", text)
    if failed or result.returncode != 0:
        reason = failed.group(1) if failed else f"exit status {result.returncode}"
        raise ModelError(f"the model run {tag} failed: {reason}")
    if "model_done = 1" not in text:
        raise ModelError(f"the model run {tag} ended without its results")
    return text


def lock_time(params, tuning, folder, options=None, tag="reset"):
    """From reset through the logic to lock or cal_fail. lock_time_us is nan when lock never came."""
    text = simulate(params, tuning, folder, ["+mode=reset"] + list(options or []), tag)
    figures = parse(text)
    missing = [key for key in LOCK_KEYS if key not in figures]
    if missing:
        raise ModelError(f"the model run {tag} printed no {', '.join(missing)}")
    return figures


def step_response(params, tuning, band, trim, vtune, f0, start_error, cycles, folder, options=None, tag="step"):
    """Phase error (feedback minus reference, seconds) at each of the first `cycles` reference edges."""
    plusargs = ["+mode=step", f"+band={int(band)}", f"+trim={int(trim)}", f"+vtune={float(vtune):.9g}",
                f"+f0={float(f0):.12g}", f"+start_error={float(start_error):.9g}", f"+cycles={int(cycles)}"]
    text = simulate(params, tuning, folder, plusargs + list(options or []), tag)
    errors = {int(cycle): float(value) * 1e-12
              for cycle, value in re.findall(r"(?m)^cycle (\d+) error_ps (\S+)$", text)}
    if sorted(errors) != list(range(1, int(cycles) + 1)):
        raise ModelError(f"the model run {tag} printed {len(errors)} of {cycles} cycles")
    return [errors[cycle] for cycle in range(1, int(cycles) + 1)]


def step_figures(params, tuning, band, trim, vtune, f0, start_error, cycles, folder, options=None, tag="step"):
    """The step run's own figures (window counts, lock changes) with its errors."""
    errors = step_response(params, tuning, band, trim, vtune, f0, start_error, cycles, folder, options, tag)
    with open(os.path.join(folder, f"{tag}.log")) as handle:
        figures = parse(handle.read())
    return errors, figures
