#!/usr/bin/env python3
"""Slack, route violations and power-down leakage of the routed sequencer, from the flow's reports."""

import json
import math
import re
import sys

SECTIONS = {
    "setup slow": ("max", "slow"),
    "hold fast": ("min", "fast"),
}
POWERDOWN_SECTIONS = ("state", "power")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Switch drivers of the analog top
# Pin order of the kit's inverter subcircuits, and the supply the sequencer shares with them
INVERTER_PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
DRIVER_SUPPLY = "VDDD"
DRIVER_GROUND = "VSS"


class ReportError(ValueError):
    pass


def split_sections(text, required=SECTIONS):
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
    for name in required:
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


def power_totals_w(lines):
    """Internal, switching and leakage power of the 'Total' row of report_power, in W."""
    header = [line.split() for line in lines if line.startswith("Group")]
    if not header or header[0][:5] != ["Group", "Internal", "Switching", "Leakage", "Total"]:
        raise ReportError("no report_power header")
    if not any("(Watts)" in line for line in lines):
        raise ReportError("report_power does not give its unit as Watts")
    totals = [line.split() for line in lines if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) != 6 or not totals[0][5].endswith("%"):
        raise ReportError("no single Total row of four powers and a share in report_power")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0][1:5])
    except ValueError as error:
        raise ReportError(f"Total row of report_power: {error}") from error
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-5):
        raise ReportError("the Total row of report_power does not add up")
    return internal, switching, leakage


def read_timing(path):
    with open(path) as handle:
        preamble, sections = split_sections(handle.read())
    check_time_unit(preamble)
    setup = worst_slack(sections["setup slow"], *SECTIONS["setup slow"])
    hold = worst_slack(sections["hold fast"], *SECTIONS["hold fast"])
    return setup, hold


def duty(text, where):
    if text not in ("0.000", "1.000"):
        raise ReportError(f"{where}: duty {text!r} is neither 0 nor 1")
    return int(float(text))


def read_state(lines):
    """Port values of the powered-down sequencer, after checking that every flop is in reset."""
    ports, registers, undetermined = {}, 0, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "port" and len(fields) == 4 and fields[2] in ("input", "output"):
            ports[fields[1]] = (fields[2], duty(fields[3], f"port {fields[1]}"))
        elif kind == "register" and len(fields) == 5:
            if duty(fields[4], f"register {fields[1]}") != 0:
                raise ReportError(f"register {fields[1]} is not held by {fields[3]}")
            registers += 1
        elif kind == "undetermined" and len(fields) == 4:
            continue
        elif kind == "undetermined_pins" and len(fields) == 2 and fields[1].isdigit():
            undetermined = int(fields[1])
        else:
            raise ReportError(f"unreadable state line {line!r}")
    if undetermined is None:
        raise ReportError("no count of undetermined pins")
    if undetermined:
        raise ReportError(f"{undetermined} pins are neither 0 nor 1 in power-down")
    if not registers:
        raise ReportError("no registers in the power-down state")
    inputs = {name: value for name, (direction, value) in ports.items() if direction == "input"}
    if not inputs:
        raise ReportError("no input ports in the power-down state")
    raised = [name for name, value in inputs.items() if value]
    if raised:
        raise ReportError(f"inputs high in power-down: {', '.join(raised)}")
    return {name: value for name, (direction, value) in ports.items() if direction == "output"}


def read_powerdown(path):
    """Liberty, sequencer outputs and sequencer leakage (W) of one power-down report."""
    with open(path) as handle:
        preamble, sections = split_sections(handle.read(), POWERDOWN_SECTIONS)
    liberty = [line.split(None, 1)[1].strip() for line in preamble if line.startswith("liberty ")]
    if len(liberty) != 1:
        raise ReportError(f"{path}: no single Liberty named")
    outputs = read_state(sections["state"])
    internal, switching, leakage = power_totals_w(sections["power"])
    if internal != 0 or switching != 0:
        raise ReportError(f"{path}: the powered-down sequencer still switches "
                          f"({internal:.3g} W internal, {switching:.3g} W switching)")
    if not math.isfinite(leakage) or leakage <= 0:
        raise ReportError(f"{path}: total leakage of {leakage} W")
    return liberty[0], outputs, leakage


def liberty_group(text, start):
    """Body of the group whose opening brace is at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise ReportError("unbalanced braces in the Liberty")


def read_liberty(path, cells):
    """Corner name, VPWR voltage and {cell: {when: leakage in W}} of some cells of a Liberty."""
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)
    first_cell = re.search(r"\bcell\s*\(", text)
    header = text[:first_cell.start()] if first_cell else text

    conditions = re.findall(r'default_operating_conditions\s*:\s*"?(\w+)"?\s*;', header)
    match = re.fullmatch(r"([a-z]{2})_(n?\d+C)_\d+v\d+", conditions[0]) if len(conditions) == 1 else None
    if not match:
        raise ReportError(f"{path}: no default operating conditions of the form tt_025C_1v80")
    corner = f"{match.group(1)}_{match.group(2)}"

    units = re.findall(r'leakage_power_unit\s*:\s*"(\d+(?:\.\d*)?)\s*([munpf])W"\s*;', header)
    if len(units) != 1:
        raise ReportError(f"{path}: no single leakage_power_unit")
    unit = float(units[0][0]) * POWER_PREFIXES[units[0][1]]

    supplies = re.findall(rf'voltage_map\s*\(\s*"?VPWR"?\s*,\s*({NUMBER})\s*\)\s*;', header)
    if len(supplies) != 1 or float(supplies[0]) <= 0:
        raise ReportError(f"{path}: no single positive VPWR in voltage_map")

    leakage = {}
    for cell in cells:
        found = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text))
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} cells named {cell}")
        groups = leakage[cell] = {}
        body = liberty_group(text, found[0].end())
        for group in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body):
            values = re.findall(rf"\bvalue\s*:\s*({NUMBER})\s*;", group.group(1))
            whens = re.findall(r'\bwhen\s*:\s*"([^"]*)"\s*;', group.group(1))
            if len(values) != 1 or len(whens) != 1 or whens[0] in groups:
                raise ReportError(f"{path}: unreadable leakage_power group of {cell}")
            groups[whens[0]] = float(values[0]) * unit
    return corner, float(supplies[0]), leakage


def spice_lines(path):
    """Statements of a SPICE file, with continuation lines joined and comments dropped."""
    statements = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                statements.append(line)
    return statements


def read_drivers(path):
    """Inverters of the analog top on the sequencer's supply, as (name, cell, input, output)."""
    drivers = []
    for line in spice_lines(path):
        fields = line.split()
        cell = fields[-1].lower()
        if not fields[0].lower().startswith("x") or not cell.startswith("sky130_fd_sc_hd__"):
            continue
        name, nodes = fields[0], fields[1:-1]
        if not re.fullmatch(r"sky130_fd_sc_hd__inv_\d+", cell) or len(nodes) != len(INVERTER_PINS):
            raise ReportError(f"{path}: no leakage rule for {name} ({cell})")
        pins = dict(zip(INVERTER_PINS, (node.upper() for node in nodes)))
        if (pins["VPWR"], pins["VPB"], pins["VGND"], pins["VNB"]) != (DRIVER_SUPPLY, DRIVER_SUPPLY,
                                                                     DRIVER_GROUND, DRIVER_GROUND):
            raise ReportError(f"{path}: {name} is not between {DRIVER_SUPPLY} and {DRIVER_GROUND}")
        drivers.append((name, cell, pins["A"], pins["Y"]))
    if not drivers:
        raise ReportError(f"{path}: no switch-driver inverters")
    return drivers


def driver_inputs(drivers, outputs):
    """Input value of each inverter, from the sequencer's outputs through the chains."""
    nets = {name.upper(): value for name, value in outputs.items()}
    inputs = {}
    while len(inputs) < len(drivers):
        progress = False
        for name, _, input_net, output_net in drivers:
            if name not in inputs and input_net in nets:
                inputs[name] = nets[input_net]
                nets[output_net] = 1 - nets[input_net]
                progress = True
        if not progress:
            unresolved = [name for name, *_ in drivers if name not in inputs]
            raise ReportError(f"inverters with no known input: {', '.join(unresolved)}")
    return inputs


def powerdown_leakage_na(report, drivers):
    """Corner and VDDD leakage of the sequencer and its switch drivers, in nA."""
    liberty, outputs, total = read_powerdown(report)
    inputs = driver_inputs(drivers, outputs)
    corner, supply, leakage = read_liberty(liberty, sorted({cell for _, cell, *_ in drivers}))
    for name, cell, *_ in drivers:
        state = "A" if inputs[name] else "!A"
        if state not in leakage[cell]:
            raise ReportError(f"{liberty}: no leakage_power of {cell} when {state}")
        total += leakage[cell][state]
    return corner, total / supply * 1e9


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
    if len(arguments) < 4:
        raise ReportError("usage: flow_figures.py FIGURES_LOG ROUTE_JSON ANALOG_TOP POWERDOWN_LOG...")
    setup, hold = read_timing(arguments[0])
    violations = read_route_violations(arguments[1])
    drivers = read_drivers(arguments[2])
    leakage = {}
    for report in arguments[3:]:
        corner, current = powerdown_leakage_na(report, drivers)
        if corner in leakage:
            raise ReportError(f"two power-down reports at {corner}")
        leakage[corner] = current
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    # Names in lower case, as signoff records them
    for corner, current in leakage.items():
        print(f"powerdown_leakage_{corner.lower()}_na = {current:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
