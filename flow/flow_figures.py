"""Figures of the controller's flow"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: '{text}' is not finite")
    return value


def route_violations(report, log):
    """Count the violations in the detailed router's DRC report.

    The router writes an empty report when routing is clean, so the count is
    also taken from the router's last summary line in its log, and the two
    must agree.
    """
    count = 0
    open_violation = False
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_violation:
                raise FigureError(f"DRC report line {number}: violation without a bbox")
            count += 1
            open_violation = True
        elif line[0].isspace() and line.strip().startswith(("srcs:", "comment:")):
            if count == 0:
                raise FigureError(f"DRC report line {number}: detail before any violation")
        elif line[0].isspace() and line.strip().startswith("bbox"):
            if not open_violation:
                raise FigureError(f"DRC report line {number}: bbox outside a violation")
            open_violation = False
        else:
            raise FigureError(f"DRC report line {number}: not understood: {line.strip()}")
    if open_violation:
        raise FigureError("DRC report: last violation has no bbox")

    summaries = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not summaries:
        raise FigureError("route log: no 'Number of violations' line")
    if int(summaries[-1]) != count:
        raise FigureError(f"route log gives {summaries[-1]} violations, the DRC report {count}")
    return count


def corner_slacks(text):
    """Read the 'slack CORNER CHECK VALUE' lines of the timing script."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise FigureError(f"timing: not understood: {line.strip()}")
        key = (fields[1], fields[2])
        if key in slacks:
            raise FigureError(f"timing: {fields[1]} {fields[2]} given twice")
        slacks[key] = _number(fields[3], f"timing {fields[1]} {fields[2]}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FigureError("timing: no slack for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    """Worst slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def total_power_mw(text):
    """Total power in mW from OpenSTA's report_power, with every pin annotated from the VCD."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not unannotated:
        raise FigureError("power: no activity annotation summary")
    if int(annotated.group(1)) == 0 or int(unannotated.group(1)) != 0:
        raise FigureError(
            f"power: {unannotated.group(1)} pins without activity from the VCD, {annotated.group(1)} with")

    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FigureError("power: no report_power table")
    totals = [line for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise FigureError(f"power: {len(totals)} Total rows, expected 1")
    fields = totals[0].split()
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FigureError(f"power: Total row not understood: {totals[0].strip()}")
    parts = [_number(field, "power") for field in fields[1:5]]
    if parts[3] <= 0 or abs(parts[0] + parts[1] + parts[2] - parts[3]) > 1e-3 * parts[3]:
        raise FigureError(f"power: Total row does not add up: {totals[0].strip()}")
    return parts[3] * 1e3


def design_size(metrics):
    """Cell count and core area from the flow's final metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FigureError(f"metrics: {error}") from None
    sizes = {}
    for name, key in (("cell_count", "finish__design__instance__count"),
                      ("core_area_um2", "finish__design__core__area")):
        if key not in data:
            raise FigureError(f"metrics: no {key}")
        sizes[name] = _number(str(data[key]), key)
    return sizes


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--timing", required=True, help="log of the timing script")
    parser.add_argument("--power", required=True, help="log of the power script")
    parser.add_argument("--metrics", required=True, help="flow's final metrics (JSON)")
    arguments = parser.parse_args(argv)

    try:
        violations = route_violations(_read(arguments.drc), _read(arguments.route_log))
        slacks = corner_slacks(_read(arguments.timing))
        power = total_power_mw(_read(arguments.power))
        sizes = design_size(_read(arguments.metrics))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
        print(f"{check}_slack_ns = {worst_slack(slacks, check):.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"cell_count = {sizes['cell_count']:.0f}")
    print(f"core_area_um2 = {sizes['core_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
