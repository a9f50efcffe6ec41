import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import operating_point  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "operating_point.py"
CASES = Path(__file__).resolve().parent / "cases"


def run_in(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_converged_run_counts_none():
    assert operating_point.fallbacks((CASES / "op_converged.log").read_text()) == 0


def test_fallback_is_counted():
    text = (CASES / "op_fallback.log").read_text()
    assert operating_point.fallbacks(text) == 1
    assert operating_point.fallbacks(text + text) == 2


def test_log_without_an_analysis_is_refused():
    with pytest.raises(ValueError):
        operating_point.fallbacks("")
    with pytest.raises(ValueError):
        operating_point.fallbacks("Note: Transient op started\n")


def test_bench_passes_on_a_converged_run(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_converged.log").read_text())
    result = run_in(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "transient_fallbacks = 0"


def test_bench_fails_on_a_fallback(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    result = run_in(tmp_path)
    assert result.returncode == 1
    assert "transient fallback" in result.stderr


def test_bench_fails_without_a_log(tmp_path):
    result = run_in(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def with_rest_point(before, rest):
    converged = (CASES / "op_converged.log").read_text()
    fallback = (CASES / "op_fallback.log").read_text()
    pick = {"converged": converged, "fallback": fallback}
    return pick[before] + "rest point: begin\n" + pick[rest] + "rest point: end\n"


def test_rest_point_figures_are_printed_when_it_converged(tmp_path):
    (tmp_path / "run.log").write_text(with_rest_point("converged", "converged"))
    (tmp_path / "rest_point.txt").write_text("rest_xp_from_vref_mv 67.135\nrest_xn_from_out_mv 70.01\n")
    result = run_in(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "transient_fallbacks = 0",
        "rest_point_fallbacks = 0",
        "rest_xp_from_vref_mv = 67.135",
        "rest_xn_from_out_mv = 70.01",
    ]


def test_rest_point_fallback_is_reported_and_its_figures_dropped(tmp_path):
    (tmp_path / "run.log").write_text(with_rest_point("converged", "fallback"))
    (tmp_path / "rest_point.txt").write_text("rest_xp_from_vref_mv -747.176\n")
    result = run_in(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["transient_fallbacks = 0", "rest_point_fallbacks = 1"]
    assert "not printed" in result.stderr


def test_fallback_outside_the_rest_point_still_fails(tmp_path):
    (tmp_path / "run.log").write_text(with_rest_point("fallback", "converged"))
    (tmp_path / "rest_point.txt").write_text("rest_xp_from_vref_mv 67.135\n")
    result = run_in(tmp_path)
    assert result.returncode == 1
    assert "transient fallback" in result.stderr


def test_rest_point_section_without_an_end_fails(tmp_path):
    text = (CASES / "op_converged.log").read_text() + "rest point: begin\n"
    (tmp_path / "run.log").write_text(text + (CASES / "op_converged.log").read_text())
    result = run_in(tmp_path)
    assert result.returncode == 1
    assert "no end" in result.stderr


def test_converged_rest_point_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text(with_rest_point("converged", "converged"))
    result = run_in(tmp_path)
    assert result.returncode == 1
