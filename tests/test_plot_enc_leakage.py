"""ENC against leakage figure tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots" / "enc_leakage.py"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import enc_leakage  # noqa: E402

LEAKAGES = [0.0, 0.1e-9, 0.5e-9, 1e-9, 3e-9, 5e-9]


def write_case(root):
    """Lay out the noise runs and the model runs as make leakage leaves them."""
    folder = None
    for line in (CASES / "enc_leakage_runs.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        if line.startswith("== "):
            corner, leakage = line.split()[1:]
            folder = root / "noise" / "spec" / "noise" / f"{corner}_ileak_{leakage}"
            folder.mkdir(parents=True)
        else:
            with open(folder / "run.log", "a") as log:
                log.write(line + "\n")
    for corner in ("tt", "ss_cold"):
        model = root / "model" / "spec" / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / f"leakage_model_{corner}.log", model / "command.log")
    return root


def run(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), str(out)], capture_output=True, text=True)


def test_known_points(tmp_path):
    write_case(tmp_path)
    points, declined = enc_leakage.transistor_points(str(tmp_path), ["tt", "ss_cold"], LEAKAGES)
    assert declined == {"tt": [], "ss_cold": []}
    assert points["tt"] == [(pytest.approx(0.1), 80.0), (pytest.approx(0.5), 125.0), (pytest.approx(1.0), 165.0),
                            (pytest.approx(3.0), 265.0), (pytest.approx(5.0), 400.0)]
    assert [enc for _, enc in points["ss_cold"]] == [78.0, 120.0, 160.0, 258.0, 1075.0]


def test_known_model_curve(tmp_path):
    write_case(tmp_path)
    curve = enc_leakage.model_curve(str(tmp_path / "model" / "spec" / "model"), "tt")
    assert [leakage for leakage, _ in curve] == [0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0]
    assert curve[0] == (0.1, 75.0)
    assert curve[-1] == (5.0, 320.0)


def test_draws_and_says_zero_is_left_out(tmp_path):
    out = tmp_path / "enc_leakage.png"
    result = run(write_case(tmp_path / "runs"), out)
    assert result.returncode == 0, result.stderr
    assert "leaving out tt at 0 nA" in result.stdout
    assert "leaving out ss_cold at 0 nA" in result.stdout
    assert "ss_cold at 5 nA: 1075.0 e lies above" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_run_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    shutil.rmtree(root / "noise" / "spec" / "noise" / "ss_cold_ileak_3n")
    out = tmp_path / "enc_leakage.png"
    result = run(root, out)
    assert result.returncode != 0
    assert "no run folder of noise at ss_cold and 3 nA" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("line", ["enc_e = 1x5.0", "enc_e ="])
def test_garbled_enc_fails(tmp_path, line):
    root = write_case(tmp_path / "runs")
    log = root / "noise" / "spec" / "noise" / "tt_ileak_1n" / "run.log"
    log.write_text(log.read_text().replace("enc_e = 165.0", line))
    out = tmp_path / "enc_leakage.png"
    result = run(root, out)
    assert result.returncode != 0
    assert "tt_ileak_1n" in result.stderr
    assert not out.exists()


def test_missing_model_line_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    log = root / "model" / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("model_enc_e_1p5na = 140.0\n", ""))
    result = run(root, tmp_path / "enc_leakage.png")
    assert result.returncode != 0
    assert "missing model_enc_e_1p5na" in result.stderr


def test_operating_point_message_is_marked(tmp_path):
    root = write_case(tmp_path / "runs")
    log = root / "noise" / "spec" / "noise" / "tt_ileak_5n" / "run.log"
    log.write_text("code = 2\noperating point of noise differs from the powered-up state\n")
    result = run(root, tmp_path / "enc_leakage.png")
    assert result.returncode == 0, result.stderr
    assert "tt at 5 nA: no enc_e" in result.stdout
    assert "drawn as a cross" in result.stdout
    assert (tmp_path / "enc_leakage.png").stat().st_size > 0
    points, declined = enc_leakage.transistor_points(str(root), ("tt",), LEAKAGES)
    assert 5.0 not in [leakage for leakage, _ in points["tt"]]
    assert [leakage for leakage, _ in declined["tt"]] == [5.0]


def test_log_with_neither_enc_nor_message_fails(tmp_path):
    root = write_case(tmp_path / "runs")
    log = root / "noise" / "spec" / "noise" / "tt_ileak_5n" / "run.log"
    log.write_text("code = 2\n")
    result = run(root, tmp_path / "enc_leakage.png")
    assert result.returncode != 0
    assert not (tmp_path / "enc_leakage.png").exists()
