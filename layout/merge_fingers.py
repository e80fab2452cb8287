#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

usage: merge_fingers.py EXTRACTED MERGED

Fingers that share model, gate, bulk, length and the same pair of source and drain nets become one device of
the mean finger's w, ad, as, pd and ps with m counting the fingers. The kit's model multiplies by m, while a
wide device or one with ng fingers models differently (the divide-by-2 divided to 11.4 GHz in place of 9.1 GHz
with ng). Source and drain are matched in either order, a reversed finger adding its ad to the merged as.
Every other line, wiring capacitance among them, is kept as it is.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """name, nets (d g s b), model and parameters of one MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, separator, text = field.partition("=")
        if not separator:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        parameters[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line}")
    if "ng" in parameters or "m" in parameters:
        raise NetlistError(f"device already merged: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist lines with every group of parallel fingers replaced by one device."""
    groups = {}
    order = []
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        reversed_finger = drain != group["drain"]
        group["count"] += 1
        group["w"] += value(parameters["w"])
        group["ad"] += value(parameters["as" if reversed_finger else "ad"])
        group["as"] += value(parameters["ad" if reversed_finger else "as"])
        group["pd"] += value(parameters["ps" if reversed_finger else "pd"])
        group["ps"] += value(parameters["pd" if reversed_finger else "ps"])

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, others = item
        group = groups[item]
        extra = "".join(f" {k}={v}" for k, v in others)
        mean = {k: group[k] / group["count"] for k in SUMMED}
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model}"
                      f" w={mean['w']:.6g} ad={mean['ad']:.6g} as={mean['as']:.6g}"
                      f" pd={mean['pd']:.6g} ps={mean['ps']:.6g} m={group['count']}{extra}")
    return merged


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    with open(argv[1]) as extracted:
        lines = extracted.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"error: {argv[1]} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = f"* {argv[1]} with its parallel fingers merged by layout/merge_fingers.py"
    with open(argv[2], "w") as output:
        output.write("\n".join([header] + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
