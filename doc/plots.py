#!/usr/bin/env python3
"""Draws doc/plots/*.png from the printed results of two runs (make tuning, make loop); needs matplotlib."""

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
    arguments = parser.parse_args()
    os.makedirs(os.path.join(HERE, "plots"), exist_ok=True)
    if arguments.tuning:
        tuning(arguments.tuning, os.path.join(HERE, "plots", "tuning_tt.png"))
    if arguments.lock:
        lock(arguments.lock, os.path.join(HERE, "plots", "lock_tt.png"))


if __name__ == "__main__":
    main()
