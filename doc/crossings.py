#!/usr/bin/env python3
"""Writes doc/crossings.rst from the runs of make crossings and the rows of the sign-off configurations."""

import argparse
import csv
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = (
    ("slow_cold", "slow", "slow, -40 °C"),
    ("fast_hot", "fast", "fast, 125 °C, 1.14 V"),
)
BENCHES = ("bias", "force", "lpf", "tank", "div2", "iqbuf", "div16", "div16_illegal", "divider_chain", "div2_fmax",
           "vco_start", "vco_start_lock", "pump", "iq")
# run folders and labels of each bench, the divide-by-2's own bench beside floqtx's div2
CONFIGS = (
    ("signoff/floqtx.toml", {"vco_start": [("vco_start", None), ("vco_start_lock", "lock band")]}),
    ("signoff/div2.toml", {"div2": [("div2_fmax", None)]}),
)
# swept conditions that the crossings set themselves
CROSSING_KEYS = ("temp", "vdd")
NETLISTS = {"configured": "the deck's own elements", "layout": "extracted layout", "schematic": "schematic cells"}


class CrossingsError(Exception):
    pass


def rows(config, root=ROOT):
    specs = []
    with open(os.path.join(root, config), "rb") as handle:
        top = tomllib.load(handle)
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        with open(os.path.join(root, include), "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs + top.get("spec", [])


def points(spec):
    swept = [(key, value if isinstance(value, list) else [value])
             for key, value in spec.get("at", {}).items() if key not in CROSSING_KEYS]
    if not swept:
        return [None]
    if len(swept) > 1:
        raise CrossingsError(f"row {spec['name']} sweeps more than one condition")
    key, values = swept[0]
    return [f"{key}={value}" for value in values]


def exit_status(log):
    try:
        with open(log) as handle:
            lines = handle.read().strip().splitlines()
    except FileNotFoundError:
        return None
    if not lines or not lines[-1].startswith("exit status "):
        return None
    try:
        return int(lines[-1].split()[-1])
    except ValueError:
        return None


def values(path):
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path}: no row, where, value and netlist columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingsError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            if value != value:
                raise CrossingsError(f"{path}: {record['row']} at {record['where']} is nan")
            found.setdefault(record["row"], []).append((record["where"].split(), value, record["netlist"]))
    return found


def extracted_div2(run):
    try:
        with open(os.path.join(run, "netlists", "div2.spice")) as handle:
            return "extracted" in handle.readline()
    except FileNotFoundError:
        return False


def printed(out):
    """Figures of each point from the console lines of signoff sim, with the netlist its last line names."""
    found, netlist = [], "unknown"
    with open(out) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if line.startswith("Not a sign-off. "):
            netlist = {"schematic": "schematic", "extracted": "layout", "configured": "configured"}.get(
                line.split()[3].lower(), "unknown")
    for line in lines:
        head, colon, tail = line.partition(": ")
        if not colon or " " not in head or head.startswith("row "):
            continue
        figures = {}
        for item in tail.split(", "):
            name, _, text = item.partition("=")
            try:
                figures[name] = [float(number) for number in text.split("..")]
            except ValueError:
                continue
        found.append((head.split()[1:], figures, netlist))
    return found


def run_figures(crossings_dir, crossing, folder):
    """Rows and printed figures of one run, or None where the run failed or left no figures."""
    run = os.path.join(crossings_dir, crossing, folder)
    # signoff sim exits with 1 when a row is missed or not measured, and still writes every figure it has
    if exit_status(run + ".out") not in (0, 1):
        return None
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        return None
    return values(path), printed(run + ".out"), extracted_div2(run)


def holds(spec, value):
    if "max" in spec and "min" not in spec and value < 0:
        return False
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def lines_for(crossings_dir, configs=CONFIGS, benches=BENCHES, root=ROOT):
    table, sampled = [], set()
    for config, folders in configs:
        for spec in rows(config, root):
            bench = spec["figure"].split(".")[0]
            required = [corner for _, corner, _ in CROSSINGS if corner in spec.get("corners", [corner])]
            if not required:
                continue
            runs = [(folder, label) for folder, label in folders.get(bench, [(bench, None)]) if folder in benches]
            for (folder, label), point in [(run, point) for run in runs for point in points(spec)]:
                cells, verdicts, sources = [], [], set()
                for crossing, corner, _ in CROSSINGS:
                    if corner not in required:
                        cells.append("not required")
                        continue
                    figures = run_figures(crossings_dir, crossing, folder)
                    found = [] if figures is None else [
                        (value, netlist) for where, value, netlist in figures[0].get(spec["name"], [])
                        if point is None or point in where]
                    note = ""
                    # signoff judges no sampled row under --samples 0, and no point of a swept row where one failed
                    if not found and figures is not None:
                        found = [(value, netlist) for where, printed_figures, netlist in figures[1]
                                 if point is None or point in where
                                 for value in printed_figures.get(spec["figure"].split(".")[1], [])]
                        note = " (console)"
                    if not found:
                        cells.append("failed")
                        verdicts.append(False)
                        continue
                    numbers = [value for value, _ in found]
                    low, high = min(numbers), max(numbers)
                    cells.append((f"{low:.5g}" if f"{low:.5g}" == f"{high:.5g}" else f"{low:.5g} to {high:.5g}") + note)
                    verdicts.append(all(holds(spec, value) for value in numbers))
                    for _, netlist in found:
                        extracted = figures[2] and netlist == "schematic"
                        sources.add(NETLISTS.get(netlist, netlist) + (", extracted divide-by-2" if extracted else ""))
                conditions = [text for text in (point and point.replace("=", " "), label) if text]
                name = spec["name"] + (f" ({', '.join(conditions)})" if conditions else "")
                verdict = "yes" if all(verdicts) else "no"
                if "failed" in cells:
                    verdict = "no (failed run)"
                if spec.get("stretch"):
                    verdict += " (stretch)"
                table.append([name, limit_text(spec), *cells, verdict, "; ".join(sorted(sources)) or "no figure"])
                if spec.get("samples"):
                    sampled.add(spec["name"])
    return table, sorted(sampled)


def describe_tree():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def document(table, sampled, tree):
    header = ["row", "limit", *[f"figure at {label}" for _, _, label in CROSSINGS], "holds", "netlist"]
    text = [
        ".. Generated by doc/crossings.py from `make crossings`; edit the generator, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The specification's crossings are the slow process at -40 °C and the fast process at 125 °C and 1.14 V, "
        "outside the CI corners. ``make -j2 crossings`` runs each block's bench of ``signoff/floqtx.toml`` and the "
        "divide-by-2's bench of ``signoff/div2.toml`` once at each crossing with ``signoff sim ... --samples 0``, "
        "so every figure is nominal and without mismatch. The filter and tank benches have no supply and run at the "
        "fast process and 125 °C with no vdd set. The QVCO's start from rest runs at the deck's band 7 and again at "
        "each process's lock band (band 3 at slow, band 12 at fast).",
        "",
        "A run that failed or printed no figure for a row shows as failed. Signoff judges no row over mismatch "
        "samples under ``--samples 0``, and no point of a swept row where another point failed, so those figures "
        "are read from the console of ``signoff sim`` and marked (console).",
    ]
    if sampled:
        text[-1] += (f" The rows {' and '.join(sampled)} are specified over mismatch samples, and their figures "
                     "here are the nominal run alone.")
    text += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header, *table]:
        text.append("   * - " + "\n     - ".join(cells))
    text.append("")
    source = f"commit {tree}" if tree else "a tree that git could not describe"
    text.append(f"Figures from the runs in ``build/crossings`` of ``make crossings``, table written on {source}.")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the folder that make crossings fills")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        table, sampled = lines_for(arguments.runs)
    except (OSError, CrossingsError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"crossings: no row has a run in {arguments.runs}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(document(table, sampled, describe_tree()))
    missed = [cells[0] for cells in table if cells[-2].startswith("no")]
    for name in missed:
        print(f"crossings: {name} does not hold", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
