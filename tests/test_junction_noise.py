import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import junction_noise  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "junction_noise.py"
CASES = Path(__file__).resolve().parent / "cases"
ELECTRON = 1.602176634e-19


def test_known_answer():
    # 40 fA into 40 pF over 0.5 to 500 Hz: sqrt(4qI (1/0.5 - 1/500)) / (2 pi Cin)
    expected = 1e6 * math.sqrt(4 * ELECTRON * 40e-15 * (2 - 0.002)) / (2 * math.pi * 40e-12)
    assert junction_noise.input_noise_uvrms([40e-15], 40e-12) == pytest.approx(expected, rel=1e-9)
    assert 0.85 < expected < 0.95


def test_current_doubled_raises_the_estimate_by_root_two():
    one = junction_noise.input_noise_uvrms([1e-14], 40e-12)
    two = junction_noise.input_noise_uvrms([2e-14], 40e-12)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)


def test_nodes_add_in_power_in_either_order_and_sign():
    small, large = 1e-14, 3e-14
    both = junction_noise.input_noise_uvrms([small, large], 40e-12)
    assert both == junction_noise.input_noise_uvrms([large, small], 40e-12)
    assert both == junction_noise.input_noise_uvrms([-small, large], 40e-12)
    assert both == pytest.approx(junction_noise.input_noise_uvrms([small + large], 40e-12))


def test_larger_input_capacitor_lowers_the_estimate():
    assert junction_noise.input_noise_uvrms([1e-14], 80e-12) == pytest.approx(
        junction_noise.input_noise_uvrms([1e-14], 40e-12) / 2)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        junction_noise.input_noise_uvrms([1e-14], 0)
    with pytest.raises(ValueError):
        junction_noise.input_noise_uvrms([1e-14], 40e-12, f_low=500, f_high=0.5)


def run(folder, log="op_converged.log"):
    if log:
        (folder / "run.log").write_text((CASES / log).read_text())
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_the_estimate(tmp_path):
    (tmp_path / "junctions.txt").write_text((CASES / "junctions_good.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    estimate = junction_noise.input_noise_uvrms([40e-15, 40e-15], 40e-12)
    assert float(figures["junction_estimate_uvrms"]) == pytest.approx(estimate, rel=1e-5)
    assert float(figures["input_with_junctions_uvrms"]) == pytest.approx(math.hypot(4.0, estimate), rel=1e-5)
    assert figures["transient_fallbacks"] == "0"


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "junctions.txt").write_text((CASES / "junctions_garbled.txt").read_text())
    assert run(tmp_path).returncode == 1


def test_file_without_a_node_fails(tmp_path):
    (tmp_path / "junctions.txt").write_text("cin 40e-12\ni_xp_fa 40\ninput_uvrms 4.0\n")
    assert run(tmp_path).returncode == 1


def test_fallback_fails_before_the_estimate(tmp_path):
    (tmp_path / "junctions.txt").write_text((CASES / "junctions_good.txt").read_text())
    result = run(tmp_path, log="op_fallback.log")
    assert result.returncode == 1
    assert "junction_estimate_uvrms" not in result.stdout
