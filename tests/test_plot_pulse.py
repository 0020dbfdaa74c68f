"""Pulse figure tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots" / "pulse.py"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import pulse  # noqa: E402


def write_case(root, corners=pulse.CORNERS):
    """Lay out the same pulse for the transistors and the model at each corner."""
    for corner in corners:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for name in ("channel_pulse.txt", "model_pulse.txt"):
            shutil.copy(CASES / "pulse_good.txt", folder / name)
    return root


def run(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), str(out)], capture_output=True, text=True)


def test_known_baselines_and_peaks():
    time, out = pulse.read_pulse(str(CASES / "pulse_good.txt"))
    assert len(time) == 21

    # 57.5 us lies outside the 2 us before the first hit
    time_us, delta_mv, baseline = pulse.hit_response(time, out, 60e-6)
    assert baseline == pytest.approx(0.902)
    assert delta_mv.max() == pytest.approx(25.0)
    assert time_us[0] == pytest.approx(-1.0)
    assert time_us[-1] == pytest.approx(10.0)

    time_us, delta_mv, baseline = pulse.hit_response(time, out, 90e-6)
    assert baseline == pytest.approx(0.950)
    assert delta_mv.max() == pytest.approx(250.0)


def test_draws_every_corner(tmp_path):
    out = tmp_path / "pulse_corners.png"
    result = run(write_case(tmp_path / "runs"), out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("30000 e: baseline 0.9500 V, peak 250.00 mV") == 10
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    (root / "spec" / "model" / "ff_hot" / "model_pulse.txt").unlink()
    out = tmp_path / "pulse_corners.png"
    result = run(root, out)
    assert result.returncode != 0
    assert "ff_hot/model_pulse.txt is missing" in result.stderr
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    root = write_case(tmp_path / "runs", corners=("tt", "ss_cold"))
    result = run(root, tmp_path / "pulse_corners.png")
    assert result.returncode != 0
    assert "ff_hot/channel_pulse.txt is missing" in result.stderr


def test_empty_file_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    (root / "spec" / "model" / "tt" / "channel_pulse.txt").write_text("")
    result = run(root, tmp_path / "pulse_corners.png")
    assert result.returncode != 0
    assert "tt/channel_pulse.txt is empty" in result.stderr


def test_garbled_number_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    shutil.copy(CASES / "pulse_garbled.txt", root / "spec" / "model" / "ss_cold" / "model_pulse.txt")
    out = tmp_path / "pulse_corners.png"
    result = run(root, out)
    assert result.returncode != 0
    assert "ss_cold/model_pulse.txt line 13: not a number" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("edit", ["header", "short row", "cut short"])
def test_damaged_file_fails(tmp_path, edit):
    path = tmp_path / "pulse.txt"
    lines = (CASES / "pulse_good.txt").read_text().splitlines()
    if edit == "header":
        lines[0] = "time out_v"
    elif edit == "short row":
        lines[5] = lines[5].rsplit(maxsplit=1)[0]
    else:
        lines = lines[:15]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulse.PlotError):
        time, out = pulse.read_pulse(str(path))
        for start in (60e-6, 90e-6):
            pulse.hit_response(time, out, start, str(path))
