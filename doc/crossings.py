#!/usr/bin/env python3
"""Writes doc/crossings.rst from the runs of make crossings and the rows of the sign-off configurations."""

import argparse
import csv
import glob
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = (
    ("slow_cold", "slow", "slow, -40 °C"),
    ("fast_hot", "fast", "fast, 125 °C, 1.14 V"),
    ("ss_bcs_cold", "ss_bcs", "ss with bcs passives, -40 °C, 1.14 V"),
    ("ff_wcs_hot", "ff_wcs", "ff with wcs passives, 125 °C, 1.14 V"),
)
CI_CORNERS = ("tt", "slow", "fast")
# transistors against the opposite passive corner, which the locked limits do not hold, so they go into copies
MIXED_CORNERS = (
    {"name": "ss_bcs", "process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"coil_q": 12}},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"coil_q": 10}},
)
BENCHES = ("bias", "force", "lpf", "tank", "div2", "iqbuf", "div16", "div16_illegal", "divider_chain", "div2_fmax",
           "vco_start", "vco_start_lock", "pump", "iq", "vco")
# run folders and labels of each bench, the divide-by-2's own bench beside floqtx's div2
CONFIGS = (
    ("signoff/floqtx.toml", {"vco_start": [("vco_start", None), ("vco_start_lock", "lock band")]}),
    ("signoff/div2.toml", {"div2": [("div2_fmax", None)]}),
)
# the divider chain also runs at the QVCO's top at each crossing, with this margin
TOP_MARGIN = 1.05
TOP = "top"
TOP_LABEL = "fin at the QVCO's top plus 5 %"
TARGET_GHZ = 6.4
# swept conditions that the crossings set themselves
CROSSING_KEYS = ("temp", "vdd")
NETLISTS = {"configured": "the deck's own elements", "layout": "extracted layout", "schematic": "schematic cells"}


class CrossingsError(Exception):
    pass


def corner_text(corner):
    lines = ["", "[[corner]]"]
    for key, value in corner.items():
        if isinstance(value, dict):
            value = "{" + ", ".join(f"{name} = {number}" for name, number in value.items()) + "}"
        elif isinstance(value, str):
            value = f'"{value}"'
        lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write_config(config, folder, root=ROOT):
    """Copies a configuration and its limits into folder, the limits with the mixed corners added."""
    with open(os.path.join(root, config)) as handle:
        text = handle.read()
    top = tomllib.loads(text)
    include = top.get("include")
    if not isinstance(include, str):
        raise CrossingsError(f"{config} does not include one limits file")
    limits = os.path.join(folder, os.path.basename(include))
    with open(os.path.join(root, include)) as handle:
        limits_text = handle.read()
    if "[[corner]]" not in limits_text:
        raise CrossingsError(f"{include} has no corner")
    os.makedirs(os.path.join(root, folder), exist_ok=True)
    with open(os.path.join(root, limits), "w") as handle:
        handle.write(limits_text + "".join(corner_text(corner) for corner in MIXED_CORNERS))
    old = f'include = "{include}"'
    if old not in text:
        raise CrossingsError(f"{config} spells its include in another way")
    with open(os.path.join(root, folder, os.path.basename(config)), "w") as handle:
        handle.write(text.replace(old, f'include = "{limits}"', 1))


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


def previous_table(path):
    """Cells of an earlier doc/crossings.rst by row and column heading, and the tree it names."""
    with open(path) as handle:
        text = handle.read()
    records, record = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            record = [line[len("   * - "):]]
            records.append(record)
        elif line.startswith("     - ") and record is not None:
            record.append(line[len("     - "):])
        else:
            record = None
    if len(records) < 2:
        raise CrossingsError(f"{path} holds no table")
    header = records[0]
    cells = {row[0]: dict(zip(header, row)) for row in records[1:] if len(row) == len(header)}
    marker = "come from the table written on commit "
    if marker in text:
        tree = text.split(marker, 1)[1].split()[0].rstrip(".")
    elif "table written on " in text:
        tree = text.rsplit("table written on ", 1)[1].split()[1].rstrip(".")
    else:
        tree = None
    if not tree:
        raise CrossingsError(f"{path} names no tree")
    return cells, tree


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


def range_figures(run):
    """Figures that the range bench printed in one crossing's run of it, from its command log."""
    if exit_status(run + ".out") not in (0, 1):
        raise CrossingsError(f"{run}.out: the range bench failed or has not run")
    logs = glob.glob(os.path.join(run, "spec", "vco", "*", "command.log"))
    if len(logs) != 1:
        raise CrossingsError(f"{run}: {len(logs)} command logs of the range bench, not one")
    figures = {}
    with open(logs[0]) as handle:
        for line in handle:
            name, equals, text = line.partition(" = ")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                raise CrossingsError(f"{logs[0]}: {name.strip()} is not a number") from None
    return figures


def top_fin(crossing_run):
    """Input frequency in GHz for the divider chain, the QVCO's highest frequency there plus the margin."""
    figures = range_figures(os.path.join(crossing_run, "vco"))
    if "f_high_ghz" not in figures:
        raise CrossingsError(f"{crossing_run}: the range bench printed no f_high_ghz")
    return math.ceil(figures["f_high_ghz"] * TOP_MARGIN * 100 - 1e-6) / 100


def lock_band(crossing_run):
    """Band whose span at the ends of the control range is centred nearest the output frequency."""
    figures = range_figures(os.path.join(crossing_run, "vco"))
    centres = {}
    for name, value in figures.items():
        parts = name.split("_")
        if len(parts) == 4 and parts[0] == "f" and parts[1].startswith("band") and parts[1][4:].isdigit():
            centres.setdefault(int(parts[1][4:]), []).append(value)
    spans = {band: sum(values) / 2 for band, values in centres.items() if len(values) == 2}
    if not spans:
        raise CrossingsError(f"{crossing_run}: the range bench printed no band")
    return min(spans, key=lambda band: abs(spans[band] - TARGET_GHZ))


def chain_points(crossing, crossing_run, config=CONFIGS[0][0], root=ROOT):
    """Input frequencies of the divider chain at one crossing: its rows' points there and the QVCO's top."""
    corner = {folder: corner for folder, corner, _ in CROSSINGS}[crossing]
    found = []
    for spec in rows(config, root):
        if spec["figure"].split(".")[0] == "divider_chain" and corner in spec.get("corners", [corner]):
            found += [point.split("=")[1] for point in points(spec) if point]
    top = f"{top_fin(crossing_run):g}g"
    return [point for point in dict.fromkeys(found + [top])]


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


def lines_for(crossings_dir, configs=CONFIGS, benches=BENCHES, root=ROOT, previous=None):
    """Rows of the table; a crossing whose run is missing takes its cell from the previous table, if given."""
    table, sampled = [], set()
    earlier, _ = previous or ({}, None)
    for config, folders in configs:
        for spec in rows(config, root):
            bench = spec["figure"].split(".")[0]
            # a row held at every CI corner is held at the mixed corners too
            corners = spec.get("corners", [])
            required = [corner for _, corner, _ in CROSSINGS
                        if not corners or corner in corners or set(CI_CORNERS) <= set(corners)]
            if not required:
                continue
            runs = [(folder, label) for folder, label in folders.get(bench, [(bench, None)]) if folder in benches]
            swept = points(spec)
            # the chain's rows without corners of their own also run at the QVCO's top at each crossing
            if bench == "divider_chain" and "corners" not in spec:
                swept.append(TOP)
            for (folder, label), point in [(run, point) for run in runs for point in swept]:
                cells, verdicts, sources = [], [], set()
                text = TOP_LABEL if point == TOP else point and point.replace("=", " ")
                conditions = [text for text in (text, label) if text]
                name = spec["name"] + (f" ({', '.join(conditions)})" if conditions else "")
                for crossing, corner, heading in CROSSINGS:
                    if corner not in required:
                        cells.append("not required")
                        continue
                    carried = earlier.get(name, {}).get(f"figure at {heading}")
                    if carried and not os.path.exists(os.path.join(crossings_dir, crossing, folder + ".out")):
                        cells.append(carried.replace(" (earlier run)", "") + " (earlier run)")
                        try:
                            verdicts.append(carried != "failed" and holds(spec, float(carried.split()[0])))
                        except ValueError:
                            raise CrossingsError(f"the previous table's {name} reads {carried}") from None
                        sources.add(earlier[name].get("netlist", "no figure"))
                        continue
                    where_here, at = point, ""
                    if point == TOP:
                        try:
                            top = top_fin(os.path.join(crossings_dir, crossing))
                        except CrossingsError:
                            cells.append("failed")
                            verdicts.append(False)
                            continue
                        where_here, at = f"fin={top:g}g", f" at {top:g} GHz"
                    figures = run_figures(crossings_dir, crossing, folder)
                    found = [] if figures is None else [
                        (value, netlist) for where, value, netlist in figures[0].get(spec["name"], [])
                        if where_here is None or where_here in where]
                    note = ""
                    # signoff judges no sampled row under --samples 0, and no point of a swept row where one failed
                    if not found and figures is not None:
                        found = [(value, netlist) for where, printed_figures, netlist in figures[1]
                                 if where_here is None or where_here in where
                                 for value in printed_figures.get(spec["figure"].split(".")[1], [])]
                        note = " (console)"
                    if not found:
                        cells.append("failed" + at)
                        verdicts.append(False)
                        continue
                    numbers = [value for value, _ in found]
                    low, high = min(numbers), max(numbers)
                    cells.append((f"{low:.5g}" if f"{low:.5g}" == f"{high:.5g}" else f"{low:.5g} to {high:.5g}") + at + note)
                    verdicts.append(all(holds(spec, value) for value in numbers))
                    for _, netlist in found:
                        extracted = figures[2] and netlist == "schematic"
                        sources.add(NETLISTS.get(netlist, netlist) + (", extracted divide-by-2" if extracted else ""))
                verdict = "yes" if all(verdicts) else "no"
                if any(cell.startswith("failed") for cell in cells):
                    verdict = "no (failed run)"
                if spec.get("stretch"):
                    verdict += " (stretch)"
                table.append([name, limit_text(spec), *cells, verdict, "; ".join(sorted(sources)) or "no figure"])
                if spec.get("samples"):
                    sampled.add(spec["name"])
    return table, sorted(sampled)


def describe_tree():
    try:
        # stale stat data in the index reads as a dirty tree
        subprocess.run(["git", "update-index", "-q", "--refresh"], cwd=ROOT, capture_output=True)
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def document(table, sampled, tree, earlier_tree=None):
    header = ["row", "limit", *[f"figure at {label}" for _, _, label in CROSSINGS], "holds", "netlist"]
    text = [
        ".. Generated by doc/crossings.py from `make crossings`; edit the generator, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The specification's crossings are the slow process at -40 °C and the fast process at 125 °C and 1.14 V, "
        "outside the CI corners. Two more points put the transistors against the opposite passive corner: ss "
        "transistors with bcs resistors, capacitors and bipolars and a coil Q of 12 at -40 °C, and ff transistors "
        "with wcs passives and a coil Q of 10 at 125 °C, both at 1.14 V. These two are corners of their own in a "
        "copy of the limits under ``build/crossings/config``, which the Makefile writes, so the locked corners stay "
        "as they are.",
        "",
        "``make -j2 crossings`` runs each block's bench of ``signoff/floqtx.toml``, the range bench among them, and "
        "the divide-by-2's bench of ``signoff/div2.toml`` once at each point with ``signoff sim ... --samples 0``, so "
        "every figure is nominal and without mismatch. The cells are simulated from their schematics with the "
        "extracted divide-by-2, and the netlist column names what each row saw. The filter and tank benches have no "
        "supply and run at the fast process and 125 °C with no vdd set. The QVCO's start from rest runs at the "
        "deck's band 7 and again at the lock band (band 3 at slow, band 12 at fast, and at the mixed corners the "
        "band that the range bench centres nearest 6.4 GHz). The divider chain also runs at the QVCO's highest "
        "frequency from the range bench at the same point plus 5 %.",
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
    if earlier_tree and any("(earlier run)" in cell for cells in table for cell in cells):
        text[-1] += (f" Cells marked (earlier run) had no run in this pass and come from the table written on "
                     f"commit {earlier_tree}.")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the folder that make crossings fills")
    parser.add_argument("output", nargs="?")
    parser.add_argument("--config", action="append", default=[],
                        help="write a copy of this configuration with the mixed corners into runs, and nothing else")
    parser.add_argument("--previous", help="an earlier table, whose cells stand in for runs that are missing")
    parser.add_argument("--fin", action="store_true", help="print the divider chain's points at the crossing in runs")
    parser.add_argument("--lock-band", action="store_true", help="print the lock band at the crossing in runs")
    arguments = parser.parse_args()
    if arguments.fin or arguments.lock_band:
        crossing = os.path.basename(os.path.normpath(arguments.runs))
        try:
            if crossing not in [folder for folder, _, _ in CROSSINGS]:
                raise CrossingsError(f"{arguments.runs} is no crossing's folder")
            print(",".join(chain_points(crossing, arguments.runs)) if arguments.fin else lock_band(arguments.runs))
        except (OSError, CrossingsError, tomllib.TOMLDecodeError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.config:
        try:
            for config in arguments.config:
                write_config(config, arguments.runs)
        except (OSError, CrossingsError, tomllib.TOMLDecodeError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.output:
        parser.error("the output file is missing")
    try:
        previous = previous_table(arguments.previous) if arguments.previous else None
        table, sampled = lines_for(arguments.runs, previous=previous)
    except (OSError, CrossingsError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"crossings: no row has a run in {arguments.runs}", file=sys.stderr)
        return 1
    text = document(table, sampled, describe_tree(), previous and previous[1])
    with open(arguments.output, "w") as handle:
        handle.write(text)
    missed = [cells[0] for cells in table if cells[-2].startswith("no")]
    for name in missed:
        print(f"crossings: {name} does not hold", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
