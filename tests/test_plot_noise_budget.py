"""Noise budget figure tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots" / "noise_budget.py"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import noise_budget  # noqa: E402


def run(table, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(out)], capture_output=True, text=True)


def test_known_rows():
    rows = noise_budget.read_compare(str(CASES / "noise_compare_good.txt"))
    assert list(rows) == noise_budget.LABELS
    assert rows["detector leakage"] == (80.0, 70.0)
    assert rows["M1 flicker"] == (10.0, 9.0)
    assert rows["total"] == (122.9, 123.4)


def test_draws(tmp_path):
    out = tmp_path / "noise_budget.png"
    result = run(CASES / "noise_compare_good.txt", out)
    assert result.returncode == 0, result.stderr
    assert "reset device: budget 80.0 e, .noise 90.0 e" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case, message", [
    ("noise_compare_garbled.txt", "not a number: '2x.0'"),
    ("noise_compare_missing_row.txt", "no row for M1 flicker"),
])
def test_bad_table_fails(tmp_path, case, message):
    out = tmp_path / "noise_budget.png"
    result = run(CASES / case, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_or_empty_file_fails(tmp_path):
    result = run(tmp_path / "noise_compare.txt", tmp_path / "noise_budget.png")
    assert result.returncode != 0
    assert "noise_compare.txt is missing" in result.stderr
    (tmp_path / "noise_compare.txt").write_text("\n")
    result = run(tmp_path / "noise_compare.txt", tmp_path / "noise_budget.png")
    assert result.returncode != 0
    assert "noise_compare.txt is empty" in result.stderr


def test_difference_must_agree(tmp_path):
    table = tmp_path / "noise_compare.txt"
    text = (CASES / "noise_compare_good.txt").read_text()
    table.write_text(text.replace("90.0     +10.0", "90.0     +11.0"))
    with pytest.raises(noise_budget.PlotError, match="reset device differs by"):
        noise_budget.read_compare(str(table))


def test_cut_short_table_fails(tmp_path):
    table = tmp_path / "noise_compare.txt"
    text = (CASES / "noise_compare_good.txt").read_text()
    table.write_text(text[:text.index("source")])
    with pytest.raises(noise_budget.PlotError, match="no table of budget against .noise"):
        noise_budget.read_compare(str(table))
