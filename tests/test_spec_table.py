"""Datasheet table tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import spec_table  # noqa: E402


def rows():
    return spec_table.read_rows(CASES / "spec_table_limits.toml", CASES / "spec_table_config.toml")


def cells(lines, label):
    start = lines.index(f"   * - {label}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def test_min_typ_max_over_the_corners():
    lines = spec_table.table_lines(rows(), spec_table.read_values(CASES / "spec_table_values.csv"))
    assert cells(lines, "Conversion gain at the shaper peak (mV/fC)")[:4] == ["45.19", "53.42", "61.29", "40 to 70 mV/fC"]
    assert cells(lines, "Supply power (uW)")[:4] == ["20.93", "20.93", "20.93", "at most 22 uW"]


def test_worst_does_not_depend_on_the_order():
    # restart is listed from the largest to the smallest value
    lines = spec_table.table_lines(rows(), spec_table.read_values(CASES / "spec_table_values.csv"))
    assert cells(lines, "Restart (us)")[:3] == ["21.1", "29.5", "39.2"]


def test_a_missing_corner_fails(tmp_path):
    text = (CASES / "spec_table_values.csv").read_text().replace("gain,ss_cold,46.16,mV/fC,extracted\n", "")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(spec_table.TableError):
        spec_table.table_lines(rows(), spec_table.read_values(tmp_path / "values.csv"))


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(CASES / "spec_table_garbled.csv")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "spec_table.py"),
                             str(tmp_path / "absent.csv"), "--run", "a test", "--out",
                             str(tmp_path / "table.rst")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "table.rst").exists()


def test_mismatch_row_reads_its_sample_statistic():
    lines = spec_table.table_lines(rows(), spec_table.read_values(CASES / "spec_table_values.csv"))
    assert cells(lines, "Baseline sigma (mV)")[:4] == ["8.812", "8.812", "8.812", "at most 15 mV"]


def test_several_conditions_at_a_corner_give_the_range(tmp_path):
    text = (CASES / "spec_table_values.csv").read_text()
    text = text.replace("gain,tt,53.42,mV/fC,extracted\n",
                        "gain,tt ileak=0,53.42,mV/fC,extracted\ngain,tt ileak=1n,49.5,mV/fC,extracted\n")
    (tmp_path / "values.csv").write_text(text)
    lines = spec_table.table_lines(rows(), spec_table.read_values(tmp_path / "values.csv"))
    assert cells(lines, "Conversion gain at the shaper peak (mV/fC)")[:3] == ["45.19", "49.5 to 53.42", "61.29"]


def test_an_open_row_may_lack_figures_and_says_so(tmp_path):
    text = (CASES / "spec_table_values.csv").read_text().replace("gain,ss_cold,46.16,mV/fC,extracted\n", "")
    (tmp_path / "values.csv").write_text(text)
    (tmp_path / "pending").write_text("channel:spec:gain  open for a test\nchannel:spec:power  other\n")
    pending = spec_table.read_pending(tmp_path / "pending")
    assert pending == {"gain", "power"}
    lines = spec_table.table_lines(rows(), spec_table.read_values(tmp_path / "values.csv"), pending)
    label = "Conversion gain at the shaper peak (mV/fC) (open, in signoff/pending)"
    assert cells(lines, label)[2] == "61.29; no figure at ss_cold"
    # The same gap in a row that is not open still fails
    with pytest.raises(spec_table.TableError):
        spec_table.table_lines(rows(), spec_table.read_values(tmp_path / "values.csv"), {"power"})


def test_a_missing_pending_file_fails(tmp_path):
    with pytest.raises(spec_table.TableError):
        spec_table.read_pending(tmp_path / "absent")
