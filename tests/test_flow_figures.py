import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases"
GOOD_LOG = (CASES / "flow_figures_good.log").read_text()
GOOD_ROUTE = json.loads((CASES / "flow_route_good.json").read_text())
ANALOG_TOP = Path(__file__).resolve().parents[1] / "netlist" / "zapcap_analog.spice"
SINGLE_DRIVER = CASES / "flow_drivers_single.spice"
LIBERTY = (CASES / "flow_powerdown.lib").read_text()
POWERDOWN_LOG = (CASES / "flow_powerdown_good.log").read_text()

# Power-down known answer
# The captured report gives 4.877715e-10 W for the sequencer. The test Liberty has inv_1 at
# 0.1 nW with A high and 0.01 nW with A low, and VPWR at 1.6 V.
SEQUENCER_NW = 0.4877715
ANALOG_TOP_NA = (SEQUENCER_NW + 3 * 0.1 + 4 * 0.01) / 1.6
SINGLE_DRIVER_NA = (SEQUENCER_NW + 0.01) / 1.6


def figures(tmp_path, text=GOOD_LOG):
    path = tmp_path / "figures.log"
    path.write_text(text)
    return flow_figures.read_timing(path)


def powerdown_report(tmp_path, text=POWERDOWN_LOG, liberty=LIBERTY, name="powerdown.log"):
    liberty_path = tmp_path / "powerdown.lib"
    liberty_path.write_text(liberty)
    path = tmp_path / name
    path.write_text(text.replace("liberty flow_powerdown.lib", f"liberty {liberty_path}"))
    return path


def powerdown(tmp_path, text=POWERDOWN_LOG, liberty=LIBERTY, netlist=ANALOG_TOP):
    drivers = flow_figures.read_drivers(netlist)
    return flow_figures.powerdown_leakage_na(powerdown_report(tmp_path, text, liberty), drivers)


def violations(tmp_path, metrics):
    path = tmp_path / "route.json"
    path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return flow_figures.read_route_violations(path)


def section(text, name):
    start = text.index(f"== {name}\n")
    end = text.find("\n== ", start + 1)
    return start, len(text) if end < 0 else end + 1


def test_known_answer(tmp_path):
    # Slow setup is an input path against a 20% external delay, and fast hold is the margin
    # the flow repaired to.
    setup, hold = figures(tmp_path)
    assert setup == pytest.approx(24410.0703, abs=1e-4)
    assert hold == pytest.approx(0.1017, abs=1e-4)
    assert violations(tmp_path, GOOD_ROUTE) == 0


def test_worst_setup_in_either_order(tmp_path):
    start, end = section(GOOD_LOG, "setup slow")
    body = GOOD_LOG[start:end]
    header, first, second = body.split("Startpoint:")
    swapped = header + "Startpoint:" + second.rstrip("\n") + "\n\nStartpoint:" + first.rstrip("\n") + "\n\n"
    assert swapped != body
    setup, _ = figures(tmp_path, GOOD_LOG[:start] + swapped + GOOD_LOG[end:])
    assert setup == pytest.approx(24410.0703, abs=1e-4)


def test_violated_slack_is_negative(tmp_path):
    text = GOOD_LOG.replace("24410.0703   slack (MET)", "-0.0500   slack (VIOLATED)")
    setup, _ = figures(tmp_path, text)
    assert setup == pytest.approx(-0.05)


def test_hold_at_the_slow_corner_fails(tmp_path):
    start, end = section(GOOD_LOG, "hold fast")
    text = GOOD_LOG[:start] + GOOD_LOG[start:end].replace("Corner: fast", "Corner: slow") + GOOD_LOG[end:]
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, text)


def test_swapped_setup_and_hold_fails(tmp_path):
    text = GOOD_LOG.replace("== setup slow", "== swap").replace("== hold fast", "== setup slow")
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, text.replace("== swap", "== hold fast"))


def test_time_in_picoseconds_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, GOOD_LOG.replace(" time 1ns", " time 1ps"))


@pytest.mark.parametrize("cut", ["== hold fast", "slack (MET)"])
def test_truncated_log_fails(tmp_path, cut):
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, GOOD_LOG[:GOOD_LOG.rindex(cut)])


def test_final_count_not_an_iteration(tmp_path):
    metrics = dict(GOOD_ROUTE, **{"detailedroute__route__drc_errors": 3})
    assert violations(tmp_path, metrics) == 3


@pytest.mark.parametrize("metrics", [
    {key: value for key, value in GOOD_ROUTE.items() if key != "detailedroute__route__drc_errors"},
    dict(GOOD_ROUTE, **{"detailedroute__route__drc_errors": "0"}),
    json.dumps(GOOD_ROUTE)[:-20],
    "",
])
def test_bad_route_metrics_fail(tmp_path, metrics):
    with pytest.raises(flow_figures.ReportError):
        violations(tmp_path, metrics)


# Power-down leakage
def test_powerdown_known_answer(tmp_path):
    corner, current = powerdown(tmp_path)
    assert corner == "ss_100C"
    assert current == pytest.approx(ANALOG_TOP_NA, rel=1e-6)


def test_driver_state_follows_the_sequencer(tmp_path):
    # One inverter alone tells its input states apart, where a pair leaks the same either way.
    _, low = powerdown(tmp_path, netlist=SINGLE_DRIVER)
    assert low == pytest.approx(SINGLE_DRIVER_NA, rel=1e-6)
    raised = POWERDOWN_LOG.replace("port pd_b output 0.000", "port pd_b output 1.000")
    _, high = powerdown(tmp_path, raised, netlist=SINGLE_DRIVER)
    assert high == pytest.approx((SEQUENCER_NW + 0.1) / 1.6, rel=1e-6)


def test_liberty_unit_in_picowatts(tmp_path):
    _, current = powerdown(tmp_path, liberty=LIBERTY.replace('"1nW"', '"1pW"'))
    assert current == pytest.approx((SEQUENCER_NW + 3 * 0.1e-3 + 4 * 0.01e-3) / 1.6, rel=1e-6)


def test_analog_top_has_seven_drivers():
    drivers = flow_figures.read_drivers(ANALOG_TOP)
    assert len(drivers) == 7
    inputs = flow_figures.driver_inputs(drivers, {"pd_b": 0, "park_b": 0, "settle_b": 0, "ready": 0})
    assert sorted(inputs.values()) == [0, 0, 0, 0, 1, 1, 1]
    assert inputs["xpd_inv"] == 0 and inputs["xpd_buf"] == 1
    assert inputs["xsettle_buf"] == 1 and inputs["xsettle_well"] == 0


@pytest.mark.parametrize("cut", ["== state", "== power"])
def test_powerdown_missing_section_fails(tmp_path, cut):
    start = POWERDOWN_LOG.index(cut)
    end = POWERDOWN_LOG.find("\n== ", start + 1)
    text = POWERDOWN_LOG[:start] + (POWERDOWN_LOG[end + 1:] if end > 0 else "")
    with pytest.raises(flow_figures.ReportError, match="no section"):
        powerdown(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("undetermined_pins 0", "undetermined_pins none"),
    ("port en input 0.000", "port en input"),
    ("port en input 0.000", "port en input 0.0O0"),
    ("Total                0.000000e+00", "Total                0.0000x0e+00"),
    ("4.877715e-10 4.877715e-10", "4.877715e-10"),
    ("liberty flow_powerdown.lib", "library flow_powerdown.lib"),
])
def test_powerdown_garbled_line_fails(tmp_path, old, new):
    assert old in POWERDOWN_LOG
    with pytest.raises(flow_figures.ReportError):
        powerdown(tmp_path, POWERDOWN_LOG.replace(old, new, 1))


@pytest.mark.parametrize("old, new, reason", [
    ("undetermined_pins 0", "undetermined enable_sync[0]$_DFF_PN0__1/HI 0.500 input\nundetermined_pins 1",
     "neither 0 nor 1"),
    ("port en input 0.000", "port en input 1.000", "inputs high"),
    ("port clk input 0.000", "port clk input 0.500", "neither 0 nor 1"),
    ("state[1]$_DFF_PN0_/RESET_B 0.000", "state[1]$_DFF_PN0_/RESET_B 1.000", "not held"),
    ("Total                0.000000e+00 0.000000e+00 4.877715e-10 4.877715e-10",
     "Total                0.000000e+00 3.249720e-07 4.877715e-10 3.254598e-07", "still switches"),
    ("Total                0.000000e+00 0.000000e+00 4.877715e-10 4.877715e-10",
     "Total                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00", "total leakage"),
])
def test_powerdown_state_not_held_fails(tmp_path, old, new, reason):
    assert old in POWERDOWN_LOG
    with pytest.raises(flow_figures.ReportError, match=reason):
        powerdown(tmp_path, POWERDOWN_LOG.replace(old, new, 1))


def test_powerdown_without_registers_fails(tmp_path):
    text = "\n".join(line for line in POWERDOWN_LOG.splitlines() if not line.startswith("register "))
    with pytest.raises(flow_figures.ReportError):
        powerdown(tmp_path, text)


LOW_INPUT_GROUP = """        leakage_power () {
            value : 0.0100000000;
            when : "!A";
        }
"""


@pytest.mark.parametrize("old, new, reason", [
    (LOW_INPUT_GROUP, "", "when !A"),
    ('            when : "!A";\n        }\n        cell_leakage_power : 0.055', "        }\n        cell_leakage_power : 0.055",
     "unreadable"),
    ("value : 0.0100000000;", "value : 0.01OO;", "unreadable"),
    ('voltage_map("VPWR", 1.6000000000);', "", "VPWR"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1 nanowatt";', "leakage_power_unit"),
    ('cell ("sky130_fd_sc_hd__inv_1")', 'cell ("sky130_fd_sc_hd__inv_4")', "0 cells"),
    ('default_operating_conditions : "ss_100C_1v60";', "", "operating conditions"),
])
def test_bad_liberty_fails(tmp_path, old, new, reason):
    assert old in LIBERTY
    with pytest.raises(flow_figures.ReportError, match=reason):
        powerdown(tmp_path, liberty=LIBERTY.replace(old, new, 1))


@pytest.mark.parametrize("netlist", [
    "xpd_inv PD VSS VSS VDDD VDDD PD_DRIVE sky130_fd_sc_hd__inv_1\n",
    "xpd_inv PD_B VSS VSS VDDA VDDA PD sky130_fd_sc_hd__inv_1\n",
    "xpd_nand PD_B PARK_B VSS VSS VDDD VDDD PD sky130_fd_sc_hd__nand2_1\n",
    "* no drivers\n",
])
def test_bad_drivers_fail(tmp_path, netlist):
    path = tmp_path / "drivers.spice"
    path.write_text(netlist)
    with pytest.raises(flow_figures.ReportError):
        powerdown(tmp_path, netlist=path)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    report = powerdown_report(tmp_path)
    result = run(CASES / "flow_figures_good.log", CASES / "flow_route_good.json", ANALOG_TOP, report)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed == {"setup_slack_ns": "24410.0703", "hold_slack_ns": "0.1017",
                       "route_violations": "0", "powerdown_leakage_ss_100c_na": "0.5174"}


def test_script_fails_on_a_missing_report(tmp_path):
    report = powerdown_report(tmp_path)
    good = [CASES / "flow_figures_good.log", CASES / "flow_route_good.json", ANALOG_TOP, report]
    assert run(*good).returncode == 0
    for index in range(len(good)):
        assert run(*good[:index], tmp_path / "missing", *good[index + 1:]).returncode == 1
    assert run(*good[:3]).returncode == 1


def test_script_fails_on_two_reports_at_one_corner(tmp_path):
    first = powerdown_report(tmp_path)
    second = powerdown_report(tmp_path, name="again.log")
    result = run(CASES / "flow_figures_good.log", CASES / "flow_route_good.json", ANALOG_TOP, first, second)
    assert result.returncode == 1
