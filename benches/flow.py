#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, with figures read from the flow's own reports."""

import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RUN = os.path.join("ihp-sg13g2", "floqtx_logic", "base")
CORNERS = ("slow", "fast")
# OpenSTA reports 1e30 where no path is timed
NO_PATH = 1e6


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"{what}: {text} is no timed path")
    return value


def corner_slacks(text):
    """Worst (setup, hold) slack in ns for each corner, from the sections 'finish report_worst_slack CORNER'."""
    lines = [line.strip() for line in text.splitlines()]
    found = {}
    for index, line in enumerate(lines):
        title = re.fullmatch(r"finish report_worst_slack (\w+)", line)
        if not title:
            continue
        corner = title.group(1)
        if corner in found:
            raise FlowError(f"corner {corner} is reported twice")
        sides = {}
        for body in lines[index + 1:]:
            if body.startswith("=="):
                break
            if not body or body.startswith("--"):
                continue
            value = re.fullmatch(r"worst slack (max|min) (\S+)", body)
            if not value:
                raise FlowError(f"corner {corner}: unread line '{body}'")
            side = value.group(1)
            if side in sides:
                raise FlowError(f"corner {corner}: worst slack {side} given twice")
            sides[side] = number(value.group(2), f"{corner} worst slack {side}")
        for side in ("max", "min"):
            if side not in sides:
                raise FlowError(f"corner {corner}: no worst slack {side}")
        found[corner] = (sides["max"], sides["min"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"no worst slack for corner {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def count(metrics, key):
    value = metric(metrics, key)
    if value != int(value) or value < 0:
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return int(value)


def route_violations(metrics):
    return count(metrics, "detailedroute__route__drc_errors")


def design_size(metrics):
    """Core area in um2 and standard-cell count of the finished layout."""
    area = metric(metrics, "finish__design__core__area")
    cells = count(metrics, "finish__design__instance__count__stdcell")
    if area <= 0 or cells == 0:
        raise FlowError(f"empty design: core area {area}, {cells} cells")
    return area, cells


def read_json(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from None


def main():
    start = time.monotonic()
    result = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh"), WORK])
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        raise FlowError(f"the flow script exited with {result.returncode}")

    logs = os.path.join(WORK, "logs", RUN)
    reports = os.path.join(WORK, "reports", RUN)
    violations = route_violations(read_json(os.path.join(logs, "5_2_route.json")))
    slacks = corner_slacks(read_text(os.path.join(reports, "6_finish.rpt")))
    area, cells = design_size(read_json(os.path.join(logs, "6_report.json")))

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
