#!/usr/bin/env python3
"""Tuning tables and parameter files for the model: the typical-corner shape, and tables measured by the range bench."""

import argparse
import math
import re

# typical corner: band 0 at 6.93 GHz, 16 bands down to 5.92 GHz, 343 MHz/V at 6.4 GHz
TOP_BAND_HZ = 6.93e9
BOTTOM_BAND_HZ = 5.92e9
KVCO_HZ_PER_V = 343e6
VTUNE_MID = 0.57
VTUNE_POINTS = (0.15, 0.35, 0.46, 0.57, 0.68, 0.79, 1.0)

NOMINAL = {
    "f_ref": 200e6,
    "vdd": 1.2,
    "vdd_nominal": 1.2,
    "kvdd": 10e6,
    "icp0": 160e-6,
    "icp31": 780e-6,
    "cp_mismatch": 0.02,
    "pfd_reset": 200e-12,
    "r1": 8e3,
    "c1": 30e-12,
    "c2": 0.2e-12,
    "r3": 1e3,
    "c3": 0.6e-12,
    "vforce_lo": 0.35,
    "vforce_mid": 0.57,
    "vforce_hi": 0.79,
    "force_r": 2e3,
}


def band_centre(band, shift=1.0):
    ratio = (BOTTOM_BAND_HZ / TOP_BAND_HZ) ** (band / 15)
    return TOP_BAND_HZ * ratio * shift


def tuning_rows(kvco_scale=1.0, shift=1.0, vtune_shift=0.0):
    """Rows (band, vtune, frequency), the gain falling off towards both ends of vtune as a varactor's does."""
    rows = []
    for band in range(16):
        centre = band_centre(band, shift)
        gain = KVCO_HZ_PER_V * kvco_scale * (centre / 6.4e9) ** 3
        for vtune in VTUNE_POINTS:
            rows.append((band, vtune, centre + gain * 0.9 * math.tanh((vtune - VTUNE_MID - vtune_shift) / 0.9)))
    return rows


def capped_rows(rows, headroom):
    """Each band held at headroom above its mid-vtune frequency, as a vco whose varactor runs out of range."""
    mid = {band: frequency for band, vtune, frequency in rows if abs(vtune - VTUNE_MID) < 1e-9}
    if len(mid) != len({band for band, _, _ in rows}):
        raise ValueError("a band has no point at the mid vtune")
    return [(band, vtune, min(frequency, mid[band] + headroom)) for band, vtune, frequency in rows]


def measured_rows(text):
    """Rows (band, vtune, frequency) from the range bench's output with its mid point (--at vtune_mid).

    Every band needs its three frequencies, rising with vtune.
    """
    figures = {}
    for name, value in re.findall(r"(?m)^(vtune_\w+_v|f_band\d+_\w+_ghz) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"the range bench printed {name} = {value}") from None
    ends = ("low", "mid", "high")
    missing = [f"vtune_{end}_v" for end in ends if f"vtune_{end}_v" not in figures]
    missing += [f"f_band{band}_{end}_ghz" for band in range(16) for end in ends if f"f_band{band}_{end}_ghz" not in figures]
    if missing:
        raise ValueError(f"the range bench's output has no {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    voltages = [figures[f"vtune_{end}_v"] for end in ends]
    if not 0 < voltages[0] < voltages[1] < voltages[2]:
        raise ValueError(f"control voltages out of order: {voltages}")
    rows = []
    for band in range(16):
        frequencies = [figures[f"f_band{band}_{end}_ghz"] * 1e9 for end in ends]
        if not 0 < frequencies[0] < frequencies[1] < frequencies[2]:
            raise ValueError(f"band {band} does not rise with vtune: {frequencies}")
        rows += [(band, vtune, frequency) for vtune, frequency in zip(voltages, frequencies)]
    return rows


def read_tuning(path):
    """Rows (band, vtune, frequency) of a tuning table; lines starting with # are notes."""
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"garbled tuning line in {path}: {line.strip()}")
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if {band for band, _, _ in rows} != set(range(16)):
        raise ValueError(f"{path} does not hold all 16 bands")
    return rows


def frequency_at(rows, band, vtune):
    """Frequency of a band at vtune, by straight lines between its points."""
    points = sorted((v, f) for b, v, f in rows if b == band)
    if len(points) < 2 or not points[0][0] <= vtune <= points[-1][0]:
        raise ValueError(f"vtune {vtune} outside the points of band {band}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)


def write_tuning(path, rows, notes=()):
    with open(path, "w") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        for band, vtune, frequency in rows:
            handle.write(f"{band} {vtune:.4f} {frequency:.6e}\n")


def write_params(path, **changes):
    values = dict(NOMINAL, **changes)
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", required=True)
    parser.add_argument("--params")
    parser.add_argument("--measured", help="the range bench's output with its mid point, for a measured table")
    parser.add_argument("--run", help="the run that made the --measured output, named in the table")
    args = parser.parse_args()
    if args.measured:
        if not args.run:
            parser.error("--measured needs --run")
        with open(args.measured) as handle:
            rows = measured_rows(handle.read())
        write_tuning(args.tuning, rows, [f"QVCO tuning measured by {args.run}",
                                         "generated by tb/tables.py --measured (make ramp-tables), not to be edited"])
        return
    if not args.params:
        parser.error("--params is required for the typical tables")
    write_tuning(args.tuning, tuning_rows())
    write_params(args.params)


if __name__ == "__main__":
    main()
