"""Leakage table tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import leakage_table  # noqa: E402

CASE_ARGS = ["--corners", "tt,ss_cold", "--leakages", "0,1n"]


def write_runs(root):
    """Expand the case file into run folders as signoff sim lays them out."""
    folder = None
    lines = []
    for line in (CASES / "leakage_runs.txt").read_text().splitlines() + ["== end"]:
        if line.startswith("#"):
            continue
        if line.startswith("== "):
            if folder is not None:
                folder.mkdir(parents=True)
                (folder / "run.log").write_text("\n".join(lines) + "\n")
            words = line.split()
            if words[1] != "end":
                bench, corner, leakage = words[1:]
                folder = root / bench / "spec" / bench / f"{corner}_ileak_{leakage}"
            lines = []
        else:
            lines.append(line)
    return root


def write_model(root, corners=("tt", "ss_cold")):
    for corner in corners:
        folder = root / "model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"leakage_model_{corner}.log", folder / "command.log")


def run_table(root, *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "leakage_table.py"), str(root), *CASE_ARGS, *extra],
                          capture_output=True, text=True)


def edit_log(root, bench, folder_name, old, new):
    path = root / bench / "spec" / bench / folder_name / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_table(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "table.rst"
    result = run_table(tmp_path, "--out", str(out))
    assert result.returncode == 0, result.stderr
    expected = (CASES / "leakage_table.rst").read_text()
    assert out.read_text() == expected
    assert expected in result.stdout
    assert "model table was not made" in result.stdout
    assert not (tmp_path / "model_table.rst").exists()


def test_ratio_is_large_over_small_peak(tmp_path):
    write_runs(tmp_path)
    rows = leakage_table.leakage_rows(str(tmp_path), ["tt", "ss_cold"], [0.0, 1e-9])
    ratios = {(row["corner"], row["leakage_na"]): row["ratio"] for row in rows}
    assert ratios[("tt", 0.0)] == pytest.approx(10.0, rel=1e-9)
    assert ratios[("tt", 1.0)] == pytest.approx(10.5, rel=1e-9)
    assert ratios[("ss_cold", 1.0)] == pytest.approx(9.16, rel=1e-9)


def test_enc_message_kept(tmp_path):
    write_runs(tmp_path)
    rows = leakage_table.leakage_rows(str(tmp_path), ["ss_cold"], [1e-9])
    assert rows[0]["enc"] == "operating point of out differs from the powered-up state"


@pytest.mark.parametrize("text, amperes", [("0", 0.0), ("0.0", 0.0), ("0.1n", 1e-10), ("5n", 5e-9), ("1e-9", 1e-9)])
def test_leakage_values(text, amperes):
    assert leakage_table.amperes(text) == pytest.approx(amperes, rel=1e-12, abs=0)


@pytest.mark.parametrize("tag, nanoamperes", [("0p1na", 0.1), ("1na", 1.0), ("1p5na", 1.5), ("5na", 5.0)])
def test_model_tags(tag, nanoamperes):
    assert leakage_table.model_tag_na(tag) == pytest.approx(nanoamperes)


def test_missing_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "recovery" / "spec" / "recovery" / "ss_cold_ileak_1n")
    out = tmp_path / "table.rst"
    out.write_text("an old table\n")
    result = run_table(tmp_path, "--out", str(out))
    assert result.returncode != 0
    assert "no run folder of recovery at ss_cold and 1 nA" in result.stderr
    assert "====" not in result.stdout
    assert not out.exists()


def test_leakage_not_run_fails(tmp_path):
    write_runs(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "leakage_table.py"), str(tmp_path),
                             "--corners", "tt", "--leakages", "0,0.5n"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "====" not in result.stdout


@pytest.mark.parametrize("bench, folder_name, line", [
    ("function", "tt_ileak_1n", "rest_out_v = 1.01000"),
    ("function", "ss_cold_ileak_0.0", "mip_mv = 21.500"),
    ("function", "tt_ileak_0.0", "full_scale_mv = 250.00"),
    ("recovery", "ss_cold_ileak_1n", "undershoot_pct = 0.21"),
    ("noise", "tt_ileak_1n", "enc_e = 151.0"),
    ("noise", "ss_cold_ileak_1n", "operating point of out differs from the powered-up state"),
])
def test_missing_figure_fails(tmp_path, bench, folder_name, line):
    write_runs(tmp_path)
    edit_log(tmp_path, bench, folder_name, line, "")
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "====" not in result.stdout


@pytest.mark.parametrize("bad", ["1.01.0", "nan", "inf", "", "1,01", "1.01 V"])
def test_garbled_number_fails(tmp_path, bad):
    write_runs(tmp_path)
    edit_log(tmp_path, "function", "tt_ileak_1n", "rest_out_v = 1.01000", f"rest_out_v = {bad}")
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "====" not in result.stdout


@pytest.mark.parametrize("old, new", [
    ("mip_mv = 20.000", "mip_mv = 0"),
    ("mip_mv = 20.000", "mip_mv = 20.000\nmip_mv = 20.000"),
])
def test_zero_or_repeated_peak_fails(tmp_path, old, new):
    write_runs(tmp_path)
    edit_log(tmp_path, "function", "ss_cold_ileak_1n", old, new)
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "====" not in result.stdout


def test_enc_and_message_together_fail(tmp_path):
    write_runs(tmp_path)
    edit_log(tmp_path, "noise", "ss_cold_ileak_1n", "operating point", "enc_e = 120\noperating point")
    result = run_table(tmp_path)
    assert result.returncode != 0


def test_model_table(tmp_path):
    write_runs(tmp_path)
    write_model(tmp_path)
    out = tmp_path / "table.rst"
    result = run_table(tmp_path, "--out", str(out))
    assert result.returncode == 0, result.stderr
    expected = (CASES / "leakage_model_table.rst").read_text()
    assert (tmp_path / "model_table.rst").read_text() == expected
    assert expected in result.stdout
    assert out.read_text() == (CASES / "leakage_table.rst").read_text()
    assert "not made" not in result.stdout


def test_model_with_one_corner_fails(tmp_path):
    write_runs(tmp_path)
    write_model(tmp_path, corners=("tt",))
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "lack ss_cold" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("model_enc_e_1p5na = 145.0\n", ""),
    ("model_out_rest_v_3na = 1.2900", "model_out_rest_v_3na = 1.29.00"),
    ("model_enc_e_0p1na = 75.0", "model_enc_e_0p1na = 0"),
])
def test_bad_model_log_fails(tmp_path, old, new):
    write_runs(tmp_path)
    write_model(tmp_path)
    path = tmp_path / "model" / "spec" / "model" / "tt" / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "Tag" not in result.stdout
