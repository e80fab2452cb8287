#!/usr/bin/env python3
"""Estimated area of each analog block from its devices, and of the IP from the blocks of cells/floqtx.sp.

A MOSFET takes its width a finger plus 0.6 um by its fingers at the gate length plus 0.46 um, plus 0.46 um.
A cap_cmim takes its plates plus 1 um a side, an rppd or rhigh its body plus 1 um a side, an npn13G2 12 um2 an
emitter. Standard cells take their LEF boxes. The sum is doubled for wiring, wells and spacing. The coils lie
outside the drawn area and are not counted, and the drawn divide-by-2 takes its layout box.
"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["qvco", "div2", "c2c", "div16", "pfd", "cp", "lpf", "bias", "iqbuf"]
# LEF boxes of the kit's standard cells used inside the blocks (um2)
STANDARD_CELLS = {"sg13g2_inv_1": 1.44 * 3.78, "sg13g2_nor3_1": 2.4 * 3.78}
WIRING = 2.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class AreaError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise AreaError(f"not a number: {text}")
    value = float(match[1])
    return value * (1e6 if match[2] == "meg" else UNITS.get(match[2], 1.0))


def logical_lines(path):
    """Lines of a netlist with the '+' continuations joined."""
    lines = []
    for line in open(path):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    found = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                found[name] = {"defaults": defaults, "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                found[name]["devices"].append(words[1:])
    return found


def value(text, parameters):
    text = text.strip("{}").lower()
    return number(parameters[text]) if text in parameters else number(text)


def device_area(model, settings, parameters):
    get = lambda key, default=None: value(settings[key], parameters) if key in settings else default
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = get("ng", 1.0)
        width, length = get("w") * 1e6 / fingers, get("l") * 1e6
        return (width + 0.6) * (fingers * (length + 0.46) + 0.46)
    if model == "cap_cmim":
        return (get("w") * 1e6 + 2) * (get("l") * 1e6 + 2)
    if model in ("rppd", "rhigh"):
        return (get("w") * 1e6 + 2) * (get("l") * 1e6 + 2)
    if model == "npn13g2":
        return 12.0 * get("nx", 1.0)
    if model in STANDARD_CELLS:
        return STANDARD_CELLS[model]
    if model in ("cparasitic", "coil"):
        return 0.0
    raise AreaError(f"no area rule for {model}")


def area(name, cells, parameters=None):
    """Device area of one subcircuit in um2, before the wiring factor."""
    cell = cells[name]
    parameters = {**cell["defaults"], **(parameters or {})}
    total = 0.0
    for words in cell["devices"]:
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1].lower()
        if model in cells:
            total += area(model, cells, {key: str(value(text, parameters)) for key, text in settings.items()})
        else:
            total += device_area(model, settings, parameters)
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--div2-um2", type=float, required=True, help="box of the drawn divide-by-2")
    arguments = parser.parse_args()
    paths = [os.path.join(ROOT, "cells", f"{block}.sp") for block in BLOCKS]
    cells = subcircuits(paths + [os.path.join(ROOT, "cells", "coil.sp")])
    blocks = {block: WIRING * area(block, cells) for block in BLOCKS}
    blocks["div2"] = arguments.div2_um2
    counts = {}
    for line in logical_lines(os.path.join(ROOT, "cells", "floqtx.sp")):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in blocks:
            counts[words[-1].lower()] = counts.get(words[-1].lower(), 0) + 1
    print("block,instances,um2_each,source")
    for block in BLOCKS:
        source = "drawn layout" if block == "div2" else "estimate from devices"
        print(f"{block},{counts.get(block, 0)},{blocks[block]:.0f},{source}")
    total = sum(blocks[block] * counts.get(block, 0) for block in BLOCKS)
    print(f"total,,{total:.0f},analog blocks without the coils")


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
