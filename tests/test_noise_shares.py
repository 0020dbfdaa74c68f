"""Noise share tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_shares  # noqa: E402

GAIN_MV_FC = 50.0
VOLT_PER_ELECTRON = GAIN_MV_FC * 1e12 * noise_shares.ELECTRON

# output noise in units of one electron at the output, so each share is a known number
DEVICES = {
    "onoise_total.d.xdet.ddet": 76,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt": 50,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 30,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 40,
    "onoise_total.m.xch.xcsa.xmf_a.msky130_fd_pr__nfet_01v8": 70,
    "onoise_total.m.xch.xcsa.xmpz1b.msky130_fd_pr__nfet_01v8": 24,
    "onoise_total.m.xch.xcsa.xmsink.msky130_fd_pr__nfet_01v8": 12,
    "onoise_total.m.xch.xbias.xm3.msky130_fd_pr__nfet_01v8": 16,
    "onoise_total.m.xch.xcsa.xmsf.msky130_fd_pr__nfet_01v8_lvt": 9,
    "onoise_total.r.xch.xshaper.xr1.rbody": 12,
    "onoise_total_rtp0": 1,
}


def write_case(folder, devices=DEVICES, total=None, gain_line=f"noise_gain_mv_fc = {GAIN_MV_FC}", garble=None):
    folder.mkdir(parents=True, exist_ok=True)
    values = {name: value * VOLT_PER_ELECTRON for name, value in devices.items()}
    if total is None:
        tags = noise_shares.SOURCE_TAGS
        total = math.sqrt(sum(v ** 2 for n, v in values.items() if n.split(".")[-1] not in tags))
    else:
        total *= VOLT_PER_ELECTRON
    names = ["i(inoise_total)", "v(onoise_total)"] + [f"v({name})" for name in values]
    numbers = [1.0, total] + list(values.values())
    lines = ["Title: noise case", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    fields = [f"{number:.9e}" for number in numbers]
    if garble:
        fields[2] = garble
    lines.append(" 0\t" + "\n\t".join(fields))
    (folder / "noise_parts.raw").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"code = 1\n{gain_line}\nenc_e = 123\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py"), str(folder)],
                          capture_output=True, text=True)


def test_known_shares(tmp_path):
    folder = write_case(tmp_path / "case")
    values = noise_shares.read_raw(str(folder / "noise_parts.raw"))
    gain = noise_shares.read_gain(str(folder / "run.log"))
    assert gain == pytest.approx(GAIN_MV_FC * 1e12)
    by_source, total = noise_shares.shares(values, gain)
    assert by_source["detector"] == pytest.approx(76, rel=1e-6)
    assert by_source["m1_flicker"] == pytest.approx(30, rel=1e-6)
    assert by_source["m1_thermal"] == pytest.approx(40, rel=1e-6)
    assert by_source["reset"] == pytest.approx(math.hypot(70, 24), rel=1e-6)
    assert by_source["fold"] == pytest.approx(20, rel=1e-6)
    assert by_source["shaper"] == pytest.approx(15, rel=1e-6)
    assert by_source["bench"] == pytest.approx(1, rel=1e-6)
    assert total == pytest.approx(math.sqrt(76**2 + 50**2 + 70**2 + 24**2 + 20**2 + 15**2 + 1), rel=1e-6)


def test_script_prints_every_share(tmp_path):
    result = run(write_case(tmp_path / "case"))
    assert result.returncode == 0, result.stderr
    for key in noise_shares.KEYS:
        assert f"share_{key}_e = " in result.stdout


def test_unaccounted_noise_fails(tmp_path):
    result = run(write_case(tmp_path / "case", total=200))
    assert result.returncode != 0
    assert "share_" not in result.stdout


def test_missing_rawfile_fails(tmp_path):
    folder = write_case(tmp_path / "case")
    (folder / "noise_parts.raw").unlink()
    assert run(folder).returncode != 0


@pytest.mark.parametrize("line", ["", "noise_gain_mv_fc = fast", "noise_gain_mv_fc = -3"])
def test_bad_gain_fails(tmp_path, line):
    assert run(write_case(tmp_path / "case", gain_line=line)).returncode != 0


def test_garbled_value_fails(tmp_path):
    assert run(write_case(tmp_path / "case", garble="1.0e-0x")).returncode != 0
