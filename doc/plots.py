#!/usr/bin/env python3
"""Draws doc/plots/*.png from the printed results of runs (make tuning, the vco and loop benches); needs matplotlib."""

import argparse
import csv
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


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


def lock(table, output):
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 45:
        raise SystemExit(f"{table}: {len(rows)} cycles, expected 45")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot([int(row["cycle"]) for row in rows], [float(row["error_ps"]) for row in rows], marker=".")
    axes.axvspan(40, 45, color="0.9", zorder=0)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("fb minus ref at the PFD (ps)")
    axes.set_title("Lock from a 50 ps error, tt, schematic (loop bench, signoff run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", help="printed output of make tuning")
    parser.add_argument("--lock", help="phase_error.csv of a loop bench run")
    parser.add_argument("--ranges", help="the vco bench's folder of a signoff run, with one folder a corner")
    arguments = parser.parse_args()
    os.makedirs(os.path.join(HERE, "plots"), exist_ok=True)
    if arguments.tuning:
        tuning(arguments.tuning, os.path.join(HERE, "plots", "tuning_tt.png"))
    if arguments.ranges:
        ranges(arguments.ranges, os.path.join(HERE, "plots", "tuning_corners.png"))
    if arguments.lock:
        lock(arguments.lock, os.path.join(HERE, "plots", "lock_tt.png"))


if __name__ == "__main__":
    main()
