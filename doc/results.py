#!/usr/bin/env python3
"""Writes the datasheet's table of rows from the values.csv of sign-off runs and the limits files.

Each row gets its worst figure at each corner (the largest for a row with a maximum, the smallest for one with
only a minimum, the span for a row with both), over its samples and its swept conditions.
"""

import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
# where each bench's figures come from
SOURCES = {
    "tank": "coil model and kit capacitors",
    "vco": "extracted ÷2, loop-loaded QVCO",
    "vco_start": "schematic QVCO",
    "iq": "extracted ÷2, QVCO with its loads, 8 mismatch samples",
    "pump": "schematic PFD and pump on the bias cell",
    "pump_trim": "schematic pump on the bias cell, every trim code",
    "blocks": "model, from blocks measured with the extracted ÷2",
    "loop": "extracted ÷2, ten reference cycles with every block on transistors",
    "logic": "logic bench around the model, Icarus",
    "flow": "routed logic, stock OpenROAD flow",
    "div2": "extracted ÷2",
    "divider_chain": "extracted ÷2 and schematic ÷16",
    "div16": "schematic",
    "div16_illegal": "schematic",
    "bias": "schematic",
    "force": "schematic",
    "iqbuf": "schematic",
    "dcc": "schematic I/Q buffers from a distorted tank pair",
    "lpf": "schematic",
}

# figures of a bench that come from another of its runs, or that need their meaning beside them
FIGURE_SOURCES = {
    "loop.lock_error_ps": "settling run from 20 ps early, behavioural oscillator and dividers, the other blocks on transistors",
    "blocks.loop_bandwidth_mhz": "model, the open-loop unity-gain frequency, from blocks measured with the extracted ÷2",
    "blocks.supply_jitter_pp_ps": "model, with the QVCO's pushing between two settled operating points, from blocks measured with the extracted ÷2",
    "blocks.supply_jitter_total_pp_ps": "model, with the QVCO's pushing between two settled operating points and the I/Q buffers' delay slope",
}

# rows whose printed figure meets the limit while the row fails where the figure's method does not reach:
# the status given here stands in place of met
STATUS = {
    "blocks.supply_jitter_pp_ps": "missed with the pushing at the ripple's frequencies, listed",
    "blocks.supply_jitter_total_pp_ps": "missed with the pushing at the ripple's frequencies, listed",
}


class ResultsError(Exception):
    pass


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def values(paths):
    found = {}
    for path in paths:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                if record["value"] == "":
                    continue
                corner = record["where"].split()[0]
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ResultsError(f"{path}: {record['row']} at {record['where']} is not a number") from None
                found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def worst(spec, numbers):
    if "max" in spec and "min" in spec:
        low, high = min(numbers), max(numbers)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{(max if 'max' in spec else min)(numbers):.4g}"


def met(spec, numbers):
    return all(spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf")) for value in numbers)


def table(specs, found, run):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + "\n     - ".join(["row", "limit", "unit", *CORNERS, "status", "source"])]
    for name, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        corners = found.get(name, {})
        cells = [worst(spec, corners[corner]) if corner in corners else "" for corner in CORNERS]
        every = [value for numbers in corners.values() for value in numbers]
        if not every:
            status = "not measured"
        elif not met(spec, every):
            status = "missed"
        else:
            status = STATUS.get(spec["figure"], "met")
        if spec.get("stretch"):
            status += " (stretch)"
        cells = [name, limit_text(spec), spec.get("unit", ""), *cells, status, FIGURE_SOURCES.get(spec["figure"], SOURCES.get(bench, "schematic"))]
        lines.append("   * - " + "\n     - ".join(cell if cell else " " for cell in cells))
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each configuration's run")
    parser.add_argument("--limits", nargs="+", required=True, help="limits and configuration files with the rows")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    specs = limits(arguments.limits)
    found = values(arguments.values)
    if unknown := sorted(set(found) - set(specs)):
        raise ResultsError(f"figures for rows that no file defines: {unknown}")
    with open(arguments.output, "w") as handle:
        handle.write(".. generated by doc/results.py from the values.csv of the run named below\n\n")
        handle.write(table(specs, found, arguments.run))


if __name__ == "__main__":
    try:
        main()
    except (ResultsError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
