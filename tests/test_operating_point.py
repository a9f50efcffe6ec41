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
