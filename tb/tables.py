#!/usr/bin/env python3
"""Tuning tables and parameter files for the model, shaped like the typical-corner QVCO."""

import argparse
import math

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


def write_tuning(path, rows):
    with open(path, "w") as handle:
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
    parser.add_argument("--params", required=True)
    args = parser.parse_args()
    write_tuning(args.tuning, tuning_rows())
    write_params(args.params)


if __name__ == "__main__":
    main()
