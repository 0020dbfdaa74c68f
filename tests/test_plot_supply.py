"""Supply rejection figure tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots" / "supply.py"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import supply  # noqa: E402


def run(spectrum, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(spectrum), str(out)], capture_output=True, text=True)


def test_known_columns():
    frequency, vdd_gain, vdd_in_gain = supply.read_spectrum(str(CASES / "supply_ac_good.txt"))
    assert len(frequency) == 26
    assert frequency[0] == pytest.approx(100.0)
    assert frequency[-1] == pytest.approx(1e7)
    assert vdd_gain[15] == pytest.approx(0.25)
    assert vdd_in_gain[15] == pytest.approx(3.0)


def test_worst_stays_inside_the_band():
    # the 10 MHz point is larger than either in-band peak and must be left out
    frequency, vdd_gain, vdd_in_gain = supply.read_spectrum(str(CASES / "supply_ac_good.txt"))
    assert supply.band_worst(frequency, vdd_gain) == pytest.approx((0.25, 1e5))
    assert supply.band_worst(frequency, vdd_in_gain) == pytest.approx((20.0, 1e3 * 10 ** 2.4))
    assert supply.band_worst(frequency[::-1], vdd_in_gain[::-1]) == pytest.approx((20.0, 1e3 * 10 ** 2.4))


def test_draws(tmp_path):
    out = tmp_path / "supply_rejection.png"
    result = run(CASES / "supply_ac_good.txt", out)
    assert result.returncode == 0, result.stderr
    assert "largest |out/vdd| in the band: 0.25 at 100 kHz" in result.stdout
    assert "largest |out/vdd_in| in the band: 20 at 251 kHz" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_number_fails(tmp_path):
    out = tmp_path / "supply_rejection.png"
    result = run(CASES / "supply_ac_garbled.txt", out)
    assert result.returncode == 1
    assert "line 6: not a number" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("frequency vdd_gain\n1e3 1\n", "the columns are not"),
    ("frequency vdd_gain vdd_in_gain\n1e3 1\n", "line 2: 2 columns"),
    ("frequency vdd_gain vdd_in_gain\n1e3 1 1\n1e2 1 1\n", "do not rise"),
    ("frequency vdd_gain vdd_in_gain\n1e4 1 1\n1e6 1 1\n", "does not cover"),
    ("frequency vdd_gain vdd_in_gain\n1e3 -1 1\n1e6 1 1\n", "negative"),
    ("frequency vdd_gain vdd_in_gain\n1e3 nan 1\n1e6 1 1\n", "not a finite number"),
])
def test_bad_files_fail(tmp_path, text, message):
    spectrum = tmp_path / "supply_ac.txt"
    spectrum.write_text(text)
    out = tmp_path / "supply_rejection.png"
    result = run(spectrum, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", tmp_path / "out.png")
    assert result.returncode == 1
    assert "is missing" in result.stderr
