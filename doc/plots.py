#!/usr/bin/env python3
"""Draws doc/plots/*.png from the results of runs (make tuning, the vco, loop and blocks benches); needs matplotlib."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import budget  # noqa: E402

CARRIER = 6.4e9
SOURCES = {"vco": "VCO", "pump": "pump", "filter": "filter", "total": "total"}


def tuning(log, output):
    points = {}
    for band, vtune, rest in re.findall(r"(?m)^vco_start tt band=([\d.]+) vt=([\d.]+): (.*)$", open(log).read()):
        frequency = re.search(r"\bf_ghz=([\d.]+)", rest)
        if not frequency:
            raise SystemExit(f"{log}: no f_ghz for band {band} at {vtune} V")
        points.setdefault(int(float(band)), []).append((float(vtune), float(frequency[1])))
    if len(points) != 16:
        raise SystemExit(f"{log}: {len(points)} bands, expected 16")
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for band, curve in sorted(points.items()):
        curve.sort()
        axes.plot([v for v, _ in curve], [f for _, f in curve], marker="o", markersize=3, label=str(band))
    axes.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("QVCO tuning, tt, schematic (benches/vco.sp, make tuning)", fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(output)


def ranges(folder, output):
    """Each band between the ends of the usable vtune at three corners, from the vco bench's command logs."""
    figure, axes = plt.subplots(1, 3, figsize=(8, 3.6), dpi=100, sharey=True)
    supplies = {"slow": 1.14, "tt": 1.2, "fast": 1.26}
    for axis, corner in zip(axes, ("slow", "tt", "fast")):
        path = os.path.join(folder, corner, "command.log")
        text = open(path).read()
        bands = {}
        for band, end, value in re.findall(r"(?m)^f_band(\d+)_(low|high)_ghz = ([\d.]+)$", text):
            bands.setdefault(int(band), {})[end] = float(value)
        if len(bands) != 16 or any(len(ends) != 2 for ends in bands.values()):
            raise SystemExit(f"{path}: not every band has both ends")
        for band, ends in sorted(bands.items()):
            axis.plot([0.35, supplies[corner] - 0.35], [ends["low"], ends["high"]], marker="o", markersize=2, linewidth=1)
        axis.axhline(6.4, color="0.5", linewidth=0.8)
        axis.set_title(f"{corner}, {supplies[corner]} V", fontsize=9)
        axis.set_xlabel("vtune (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("QVCO bands at both ends of the usable vtune, loop-loaded, extracted ÷2 (vco bench, signoff run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output):
    """The settling run with the transistor run's ten cycles and the model's, from a loop bench folder."""
    with open(os.path.join(folder, "settling.csv")) as handle:
        settling = list(csv.DictReader(handle))
    with open(os.path.join(folder, "phase_error.csv")) as handle:
        transistor = list(csv.DictReader(handle))
    if len(settling) < 10 or len(transistor) < 10:
        raise SystemExit(f"{folder}: {len(settling)} settling and {len(transistor)} transistor cycles, expected 10 or more")
    cycles = [int(row["cycle"]) for row in settling]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(cycles, [float(row["error_ps"]) for row in settling], marker=".",
              label="settling run, reference 20 ps early, behavioural oscillator and dividers")
    axes.plot([int(row["cycle"]) for row in transistor], [float(row["error_ps"]) for row in transistor], marker="o",
              markersize=3, label="transistor run")
    axes.plot([int(row["cycle"]) for row in transistor], [float(row["model_error_ps"]) for row in transistor],
              linestyle="--", label="model")
    axes.axvspan(cycles[-1] - 5, cycles[-1], color="0.9", zorder=0)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("fb minus ref at the PFD (ps)")
    axes.set_title("Lock at tt from 50 ps on transistors and 20 ps in the settling run\n"
                   "schematic blocks with the extracted ÷2 (loop bench, signoff run)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(tables, output):
    """Phase noise by source from the phase_noise.csv of the blocks command at the corner with the most jitter."""
    try:
        table, _ = budget.worst(tables, CARRIER)
        frequencies, spectra = budget.read_spectra(table)
    except budget.BudgetError as error:
        raise SystemExit(str(error)) from None
    if missing := [name for name in [*SOURCES, "vco_free"] if name not in spectra]:
        raise SystemExit(f"{table}: no {', '.join(missing)}")
    corner = os.path.basename(os.path.dirname(os.path.abspath(table)))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in SOURCES.items():
        share = budget.jitter(frequencies, spectra[name], CARRIER) * 1e12
        style = {"linewidth": 4, "color": "0.75", "zorder": 1} if name == "total" else {"linewidth": 1.2}
        axes.semilogx(frequencies, budget.dbc(spectra[name]), label=f"{label}, {share:.3f} ps", **style)
    axes.semilogx(frequencies, budget.dbc(spectra["vco_free"]), linestyle="--", color="0.5", label="VCO free running")
    axes.set_ylim(bottom=float(min(budget.dbc(spectra["total"]))) - 50)
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner}, an estimate (blocks command)", fontsize=9)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", help="printed output of make tuning")
    parser.add_argument("--lock", help="the loop bench's folder of a signoff run at tt")
    parser.add_argument("--ranges", help="the vco bench's folder of a signoff run, with one folder a corner")
    parser.add_argument("--phase-noise", nargs="+", help="phase_noise.csv of the blocks command, one for each corner")
    arguments = parser.parse_args()
    os.makedirs(os.path.join(HERE, "plots"), exist_ok=True)
    if arguments.tuning:
        tuning(arguments.tuning, os.path.join(HERE, "plots", "tuning_tt.png"))
    if arguments.ranges:
        ranges(arguments.ranges, os.path.join(HERE, "plots", "tuning_corners.png"))
    if arguments.lock:
        lock(arguments.lock, os.path.join(HERE, "plots", "lock_tt.png"))
    if arguments.phase_noise:
        phase_noise(arguments.phase_noise, os.path.join(HERE, "plots", "phase_noise.png"))


if __name__ == "__main__":
    main()
