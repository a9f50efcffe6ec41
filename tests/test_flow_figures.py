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


def figures(tmp_path, text=GOOD_LOG):
    path = tmp_path / "figures.log"
    path.write_text(text)
    return flow_figures.read_timing_and_power(path)


def violations(tmp_path, metrics):
    path = tmp_path / "route.json"
    path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return flow_figures.read_route_violations(path)


def section(text, name):
    start = text.index(f"== {name}\n")
    end = text.find("\n== ", start + 1)
    return start, len(text) if end < 0 else end + 1


def test_known_answer(tmp_path):
    # Slow setup is an input path against a 20% external delay, fast hold is the margin the
    # flow repaired to, and leakage is 3.2379e-08 W in the typical Total row.
    setup, hold, leakage = figures(tmp_path)
    assert setup == pytest.approx(24410.0703, abs=1e-4)
    assert hold == pytest.approx(0.1017, abs=1e-4)
    assert leakage == pytest.approx(32.379, rel=1e-4)
    assert violations(tmp_path, GOOD_ROUTE) == 0


def test_worst_setup_in_either_order(tmp_path):
    start, end = section(GOOD_LOG, "setup slow")
    body = GOOD_LOG[start:end]
    header, first, second = body.split("Startpoint:")
    swapped = header + "Startpoint:" + second.rstrip("\n") + "\n\nStartpoint:" + first.rstrip("\n") + "\n\n"
    assert swapped != body
    setup, _, _ = figures(tmp_path, GOOD_LOG[:start] + swapped + GOOD_LOG[end:])
    assert setup == pytest.approx(24410.0703, abs=1e-4)


def test_violated_slack_is_negative(tmp_path):
    text = GOOD_LOG.replace("24410.0703   slack (MET)", "-0.0500   slack (VIOLATED)")
    setup, _, _ = figures(tmp_path, text)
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


def test_power_without_its_unit_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, GOOD_LOG.replace("(Watts)", ""))


def test_zero_leakage_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        figures(tmp_path, GOOD_LOG.replace("3.2379e-08 1.2714e-07", "0.0000e+00 1.2714e-07"))


@pytest.mark.parametrize("cut", ["== power typical", "== hold fast", "slack (MET)"])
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


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_script_prints_the_figures():
    result = run(CASES / "flow_figures_good.log", CASES / "flow_route_good.json")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed == {"setup_slack_ns": "24410.0703", "hold_slack_ns": "0.1017",
                       "route_violations": "0", "leakage_nw": "32.38"}


def test_script_fails_on_a_missing_report(tmp_path):
    assert run(tmp_path / "figures.log", CASES / "flow_route_good.json").returncode == 1
    assert run(CASES / "flow_figures_good.log", tmp_path / "route.json").returncode == 1
    assert run(CASES / "flow_figures_good.log").returncode == 1
