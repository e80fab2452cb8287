#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, with figures read from the flow's own reports."""

import json
import math
import os
import re
import resource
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


def section(text, title):
    """Body lines of the one section 'finish TITLE', up to the next ruled line."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line == f"finish {title}"]
    if not starts:
        raise FlowError(f"no section '{title}'")
    if len(starts) > 1:
        raise FlowError(f"section '{title}' is reported {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("=="):
            break
        if line and not line.startswith("--"):
            body.append(line)
    return body


def phase_spread(text, corner):
    """Spread in ps of the four fb_phase arrivals at their first flops, each counted from its flop's clock.

    Rises and falls are pooled, and the worse of the late (max) and early (min) timing is returned.
    """
    offsets = {"max": {}, "min": {}}
    for line in section(text, f"fb_phase arrival {corner}"):
        found = re.fullmatch(r"fb_phase\[(\d)\] (max|min) rise (\S+) fall (\S+) clock (\S+) at \S+", line)
        if not found:
            raise FlowError(f"fb_phase at {corner}: unread line '{line}'")
        bit, side = int(found.group(1)), found.group(2)
        if bit in offsets[side]:
            raise FlowError(f"fb_phase[{bit}] at {corner}: {side} given twice")
        what = f"fb_phase[{bit}] {side} at {corner}"
        clock = number(found.group(5), f"{what} clock")
        offsets[side][bit] = [number(found.group(group), what) - clock for group in (3, 4)]
    spreads = []
    for side, bits in offsets.items():
        missing = sorted(set(range(4)) - set(bits))
        if missing or len(bits) != 4:
            raise FlowError(f"fb_phase at {corner}: no {side} arrival for bits {missing}")
        pooled = [value for values in bits.values() for value in values]
        spreads.append(max(pooled) - min(pooled))
    return 1000 * max(spreads)


def antenna_violations(text):
    body = section(text, "check_antennas")
    found = re.fullmatch(r"antenna violating nets (\d+)", body[0]) if len(body) == 1 else None
    if not found:
        raise FlowError(f"antenna check: unread lines {body}")
    return int(found.group(1))


def unconstrained_endpoints(text):
    body = section(text, "check_setup -unconstrained_endpoints")
    found = re.fullmatch(r"unconstrained endpoints (\d+)", body[0]) if body else None
    if not found:
        raise FlowError(f"unconstrained endpoints: unread lines {body}")
    count = int(found.group(1))
    if len(body) - 1 != count:
        raise FlowError(f"unconstrained endpoints: {count} given, {len(body) - 1} listed")
    return count, body[1:]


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
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (children.ru_utime + children.ru_stime) / 60
    if result.returncode != 0:
        raise FlowError(f"the flow script exited with {result.returncode}")

    logs = os.path.join(WORK, "logs", RUN)
    reports = os.path.join(WORK, "reports", RUN)
    violations = route_violations(read_json(os.path.join(logs, "5_2_route.json")))
    finish = read_text(os.path.join(reports, "6_finish.rpt"))
    slacks = corner_slacks(finish)
    spreads = {corner: phase_spread(finish, corner) for corner in CORNERS}
    antennas = antenna_violations(finish)
    unconstrained, endpoints = unconstrained_endpoints(finish)
    area, cells = design_size(read_json(os.path.join(logs, "6_report.json")))

    for endpoint in endpoints:
        print(f"flow: unconstrained endpoint {endpoint}", file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    for corner in CORNERS:
        print(f"fb_phase_spread_{corner}_ps = {spreads[corner]:.1f}")
    print(f"antenna_violations = {antennas}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"flow_cpu_minutes = {cpu_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
