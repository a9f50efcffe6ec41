#!/usr/bin/env python3
"""Slack, route violations and leakage of the routed sequencer, from the flow's reports."""

import json
import math
import re
import sys

SECTIONS = {
    "setup slow": ("max", "slow"),
    "hold fast": ("min", "fast"),
    "power typical": None,
}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    pass


def split_sections(text):
    """Lines before the first '== NAME' line, and {NAME: lines} for each section."""
    preamble, sections, current = [], {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = current = []
        elif current is None:
            preamble.append(line)
        else:
            current.append(line)
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"no section '{name}'")
    return preamble, sections


def check_time_unit(preamble):
    units = dict(line.split(None, 1) for line in preamble if len(line.split()) == 2)
    if units.get("time") != "1ns":
        raise ReportError(f"time unit is {units.get('time')!r}, not 1ns")


def worst_slack(lines, path_type, corner):
    """Smallest slack of the paths in one report_checks section, in ns.

    Every path must name the expected path type and corner, so that a report of the wrong
    check or corner fails rather than giving a figure.
    """
    paths = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append({"type": None, "corner": None, "slacks": []})
        elif not paths:
            continue
        elif line.startswith("Path Type:"):
            paths[-1]["type"] = line.split(":", 1)[1].strip()
        elif line.startswith("Corner:"):
            paths[-1]["corner"] = line.split(":", 1)[1].strip()
        else:
            match = SLACK.match(line)
            if match:
                paths[-1]["slacks"].append(float(match.group(1)))
    if not paths:
        raise ReportError(f"no {path_type} paths at the {corner} corner")
    for number, path in enumerate(paths, 1):
        if path["type"] != path_type or path["corner"] != corner:
            raise ReportError(f"path {number} is of type {path['type']} at corner {path['corner']}, "
                              f"expected {path_type} at {corner}")
        if len(path["slacks"]) != 1:
            raise ReportError(f"path {number} at the {corner} corner has {len(path['slacks'])} slack lines")
    return min(path["slacks"][0] for path in paths)


def total_leakage_nw(lines):
    """Leakage of the 'Total' row of report_power, in nW."""
    header = [line.split() for line in lines if line.startswith("Group")]
    if not header or header[0][:5] != ["Group", "Internal", "Switching", "Leakage", "Total"]:
        raise ReportError("no report_power header")
    if not any("(Watts)" in line for line in lines):
        raise ReportError("report_power does not give its unit as Watts")
    totals = [line.split() for line in lines if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise ReportError("no single Total row in report_power")
    leakage = float(totals[0][3]) * 1e9
    if not math.isfinite(leakage) or leakage <= 0:
        raise ReportError(f"total leakage of {leakage} nW")
    return leakage


def read_timing_and_power(path):
    with open(path) as handle:
        preamble, sections = split_sections(handle.read())
    check_time_unit(preamble)
    setup = worst_slack(sections["setup slow"], *SECTIONS["setup slow"])
    hold = worst_slack(sections["hold fast"], *SECTIONS["hold fast"])
    leakage = total_leakage_nw(sections["power typical"])
    return setup, hold, leakage


def read_route_violations(path):
    with open(path) as handle:
        try:
            metrics = json.load(handle)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from error
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{path}: no count under {ROUTE_KEY}")
    return count


def main(arguments):
    if len(arguments) != 2:
        raise ReportError("usage: flow_figures.py FIGURES_LOG ROUTE_JSON")
    setup, hold, leakage = read_timing_and_power(arguments[0])
    violations = read_route_violations(arguments[1])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"leakage_nw = {leakage:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
