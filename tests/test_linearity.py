"""Linearity fit tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import linearity_fit  # noqa: E402

CHARGES = linearity_fit.CHARGES


def write_log(path, peaks, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"linearity_hit {q} {p:.6e}" for q, p in zip(CHARGES, peaks)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_fit(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "linearity_fit.py"), str(path)],
                          capture_output=True, text=True)


def test_straight_line_has_no_deviation(tmp_path):
    peaks = [0.008 * q + 0.5 for q in CHARGES]
    slope, offset, inl = linearity_fit.fit(linearity_fit.read_hits(write_log(tmp_path / "run.log", peaks)))
    assert slope == pytest.approx(0.008, rel=1e-6)
    assert offset == pytest.approx(0.5, abs=1e-4)
    assert inl < 1e-4


def test_known_bend_at_full_scale(tmp_path):
    # compress the 30000 e point by 3 % of its ideal peak
    peaks = [0.008 * q for q in CHARGES]
    peaks[-1] *= 0.97
    _, _, inl = linearity_fit.fit(linearity_fit.read_hits(write_log(tmp_path / "run.log", peaks)))
    # least squares spreads the bend; hand value from the normal equations
    charge = [float(q) for q in CHARGES]
    n = len(charge)
    mean_q = sum(charge) / n
    mean_p = sum(peaks) / n
    slope = sum((q - mean_q) * (p - mean_p) for q, p in zip(charge, peaks)) / sum((q - mean_q) ** 2 for q in charge)
    offset = mean_p - slope * mean_q
    worst = max(abs(p - slope * q - offset) for q, p in zip(charge, peaks))
    assert inl == pytest.approx(100 * worst / peaks[-1], rel=1e-6)
    assert 1.0 < inl < 2.5


def test_worst_deviation_found_at_either_end(tmp_path):
    low = [0.008 * q for q in CHARGES]
    low[0] += 0.4
    high = [0.008 * q for q in CHARGES]
    high[-1] -= 2.0
    _, _, inl_low = linearity_fit.fit(linearity_fit.read_hits(write_log(tmp_path / "low.log", low)))
    _, _, inl_high = linearity_fit.fit(linearity_fit.read_hits(write_log(tmp_path / "high.log", high)))
    assert inl_high > inl_low > 0.1
    # the same bend written in the other order of lines gives the same figure
    reordered = tmp_path / "reordered.log"
    lines = [f"linearity_hit {q} {p:.6e}" for q, p in zip(CHARGES, high)]
    reordered.write_text("\n".join(reversed(lines)) + "\n")
    _, _, inl_reordered = linearity_fit.fit(linearity_fit.read_hits(reordered))
    assert inl_reordered == pytest.approx(inl_high, rel=1e-9)


def test_script_prints_figure(tmp_path):
    peaks = [0.008 * q for q in CHARGES]
    result = run_fit(write_log(tmp_path / "run.log", peaks))
    assert result.returncode == 0, result.stderr
    assert "inl_pct = " in result.stdout


def test_missing_log_fails(tmp_path):
    result = run_fit(tmp_path / "absent.log")
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


def test_missing_hit_fails(tmp_path):
    peaks = [0.008 * q for q in CHARGES]
    path = write_log(tmp_path / "run.log", peaks)
    text = path.read_text().replace(f"linearity_hit {CHARGES[3]} ", "linearity_miss ")
    path.write_text(text)
    result = run_fit(path)
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


@pytest.mark.parametrize("bad", ["linearity_hit 30000 nan", "linearity_hit 3000 1.2e-02 extra", "linearity_hit 3k 1.0"])
def test_garbled_line_fails(tmp_path, bad):
    peaks = [0.008 * q for q in CHARGES]
    result = run_fit(write_log(tmp_path / "run.log", peaks, extra=bad + "\n"))
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


def test_gain_step_known_answer(tmp_path):
    # 30000 e reads 2 % more per electron than 3000 e
    peaks = [0.008 * q for q in CHARGES]
    peaks[-1] *= 1.02
    hits = linearity_fit.read_hits(write_log(tmp_path / "run.log", peaks))
    assert linearity_fit.gain_step(hits) == pytest.approx(2.0, rel=1e-6)


def test_gain_step_sign_follows_order(tmp_path):
    high = [0.008 * q for q in CHARGES]
    high[-1] *= 0.99
    low = [0.008 * q for q in CHARGES]
    low[CHARGES.index(3000)] *= 0.99
    step_high = linearity_fit.gain_step(linearity_fit.read_hits(write_log(tmp_path / "high.log", high)))
    step_low = linearity_fit.gain_step(linearity_fit.read_hits(write_log(tmp_path / "low.log", low)))
    assert step_high == pytest.approx(-1.0, rel=1e-6)
    assert step_low == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-6)


def test_script_prints_gain_step(tmp_path):
    peaks = [0.008 * q + 0.3 for q in CHARGES]
    result = run_fit(write_log(tmp_path / "run.log", peaks))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    expected = 100 * ((0.008 * 30000 + 0.3) / 30000 / ((0.008 * 3000 + 0.3) / 3000) - 1)
    assert float(figures["gain_vs_charge_signed_pct"]) == pytest.approx(expected, rel=1e-4)
    assert float(figures["gain_vs_charge_pct"]) == pytest.approx(abs(expected), rel=1e-4)
