"""Noise budget tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "budget" / "enc.py"
sys.path.insert(0, str(SCRIPT.parent))

import enc  # noqa: E402

TAU = 1e-6


# Appendix B equations

def test_shot_noise_of_half_nanoamp():
    value = enc.enc_shot(0.5e-9, TAU)
    print(f"2qI at 0.5 nA, 1 us: {value:.2f} e")
    assert value == pytest.approx(75.9, abs=0.5)


def test_series_thermal_hand_value():
    # Hand value: (e 0.3 pF / q)^2 kT / (3 gm tau) at 300 K and 100 uS gives 18.91 e
    value = enc.enc_series_thermal(0.3e-12, 100e-6, TAU, temp_k=300.0)
    print(f"series thermal at 0.3 pF, 100 uS: {value:.3f} e")
    assert value == pytest.approx(18.91, rel=0.005)

    # Check the scaling with C_T, gm and gamma
    assert enc.enc_series_thermal(0.6e-12, 100e-6, TAU, temp_k=300.0) == pytest.approx(2 * value, rel=1e-9)
    assert enc.enc_series_thermal(0.3e-12, 400e-6, TAU, temp_k=300.0) == pytest.approx(value / 2, rel=1e-9)
    assert enc.enc_series_thermal(0.3e-12, 100e-6, 4 * TAU, temp_k=300.0) == pytest.approx(value / 2, rel=1e-9)
    doubled = enc.enc_series_thermal(0.3e-12, 100e-6, TAU, gamma=4.0 / 3.0, temp_k=300.0)
    assert doubled == pytest.approx(math.sqrt(2) * value, rel=1e-9)


def test_series_white_matches_thermal_form():
    density = 4 * enc.K_BOLTZMANN * 300.0 * (2.0 / 3.0) / 100e-6
    white = enc.enc_series_white(0.3e-12, density, TAU)
    print(f"white density form: {white:.3f} e")
    assert white == pytest.approx(18.91, rel=0.005)


def test_flicker_factor_at_and_near_one():
    assert enc.flicker_factor(1.0, TAU) == 1.0
    below = enc.flicker_factor(1.0 - 1e-4, TAU)
    above = enc.flicker_factor(1.0 + 1e-4, TAU)
    print(f"F near alpha = 1: {below:.5f}, {above:.5f}")
    assert below == pytest.approx(1.0, abs=2e-3)
    assert above == pytest.approx(1.0, abs=2e-3)

    # Hand value: (2 pi 1e-6)^-0.12 = 4.2094, (-0.06 pi) / sin(-0.06 pi) = 1.00595
    assert enc.flicker_factor(0.88, TAU) == pytest.approx(4.2344, rel=1e-3)


def test_series_flicker_hand_value():
    # Hand value: (e 0.3 pF / q)^2 x 1e-12 / 2 at alpha = 1 gives 3.599 e
    value = enc.enc_series_flicker(0.3e-12, 1e-12, 1.0, TAU)
    print(f"series flicker at alpha 1: {value:.3f} e")
    assert value == pytest.approx(3.599, rel=0.005)


def test_closed_forms_match_integrals():
    c_total = 0.3e-12
    white = enc.enc_series_spectrum(c_total, lambda f: np.full_like(f, 1e-16), TAU)
    assert white == pytest.approx(enc.enc_series_white(c_total, 1e-16, TAU), rel=0.01)

    flicker = enc.enc_series_spectrum(c_total, lambda f: 1e-12 / f**0.88, TAU)
    assert flicker == pytest.approx(enc.enc_series_flicker(c_total, 1e-12, 0.88, TAU), rel=0.01)

    shot = enc.enc_parallel_spectrum(lambda f: np.full_like(f, 2 * enc.Q * 0.5e-9), TAU)
    print(f"integrated: white {white:.2f} e, flicker {flicker:.2f} e, shot {shot:.2f} e")
    assert shot == pytest.approx(enc.enc_shot(0.5e-9, TAU), rel=0.01)


def test_shaper_resistors_match_closed_forms():
    noise = enc.shaper_noise(ota_unity_hz=1e12)
    n = enc.N_PZ
    r1 = enc.enc_parallel_thermal(enc.R1 * n**2, TAU)
    r2 = enc.enc_parallel_thermal(enc.R2 * n**2 / 2, TAU)
    print(f"R1 {noise.r1:.2f} e (closed {r1:.2f}), R2 {noise.r2:.2f} e (closed {r2:.2f})")
    assert noise.r1 == pytest.approx(r1, rel=0.02)
    assert noise.r2 == pytest.approx(r2, rel=0.02)


def test_shaper_ota_grows_with_bandwidth():
    narrow = enc.shaper_noise(ota_unity_hz=2e6).ota
    wide = enc.shaper_noise(ota_unity_hz=8e6).ota
    print(f"OTA share at 2 MHz {narrow:.1f} e, at 8 MHz {wide:.1f} e")
    assert wide > 1.5 * narrow


# Flicker fit

@pytest.mark.parametrize("alpha", [0.84, 1.10])
def test_fit_recovers_known_spectrum(alpha):
    freq = np.geomspace(10, 100e6, 71)
    coefficient, white = 3e-12, 2e-16
    density = coefficient / freq**alpha + white
    fitted = enc.fit_flicker(freq, density)
    print(f"alpha {alpha}: fitted {fitted[1]:.4f}, K {fitted[0]:.4g}, white {fitted[2]:.4g}")
    assert fitted[1] == pytest.approx(alpha, rel=0.02)
    assert fitted[0] == pytest.approx(coefficient, rel=0.03)
    assert fitted[2] == pytest.approx(white, rel=0.03)


def test_fit_rejects_bad_spectra():
    freq = np.geomspace(10, 100e6, 71)
    density = 3e-12 / freq + 2e-16
    for bad in (np.where(freq > 1e3, np.nan, density), -density, np.full_like(freq, 2e-16)):
        with pytest.raises(enc.BudgetError):
            enc.fit_flicker(freq, bad)
    with pytest.raises(enc.BudgetError):
        enc.fit_flicker(freq[:5], density[:5])


# Choices

def test_choose_m1_in_either_order():
    candidates = [("wide", 20.0, 10.0), ("narrow", 15.0, 12.0), ("long", 30.0, 5.0)]
    assert enc.choose_m1(candidates)[0] == "narrow"
    assert enc.choose_m1(list(reversed(candidates)))[0] == "narrow"
    with pytest.raises(enc.BudgetError):
        enc.choose_m1([])


def test_nearest_code_in_either_order():
    peaking = {0: 1.10e-6, 1: 0.98e-6, 2: 0.86e-6, 3: 0.74e-6}
    assert enc.nearest_code(peaking) == 1
    assert enc.nearest_code(dict(reversed(list(peaking.items())))) == 1
    assert enc.nearest_code({0: 1.07e-6, 1: 0.95e-6}) == 0
    assert enc.nearest_code({1: 0.95e-6, 0: 1.07e-6}) == 0


def test_peaking_time_of_unequal_sections():
    assert enc.peaking_time(1e-6, 1e-6) == pytest.approx(1e-6)
    assert enc.peaking_time(1e-6, 2e-6) == pytest.approx(2 * math.log(2) * 1e-6, rel=1e-9)
    assert enc.peaking_time(2e-6, 1e-6) == pytest.approx(enc.peaking_time(1e-6, 2e-6), rel=1e-12)
    assert enc.peaking_time(1e-6, 1e-6 * (1 + 1e-7)) == pytest.approx(1e-6, rel=1e-6)


# Passive corners from the kit

def test_corner_spans_from_kit():
    passives = enc.corner_passives()
    tt = passives["tt"]
    spans = {name: (corner.resistance / tt.resistance - 1, corner.unit / tt.unit - 1, corner.plate / tt.plate - 1)
             for name, corner in passives.items()}
    print("spans (R, unit, plate):", {name: tuple(round(100 * part, 1) for part in span) for name, span in spans.items()})
    assert tt.resistance == pytest.approx(enc.R1, rel=1e-6)
    assert tt.unit == pytest.approx(25.2e-15, rel=0.01)
    assert spans["ss_cold"][0] == pytest.approx(0.087, abs=0.002)
    assert spans["ff_hot"][0] == pytest.approx(-0.097, abs=0.002)
    assert spans["ss_cold"][1] == pytest.approx(0.176, abs=0.002)
    assert spans["ff_hot"][1] == pytest.approx(-0.157, abs=0.002)

    codes = {row[0]: row[5] for row in enc.corner_table(passives)}
    print("codes:", codes)
    assert codes == {"tt": 1, "ss_cold": 3, "ff_hot": 0}


KIT_FILES = ("models_resistors.spice", "models_capacitors.spice",
             "parameters_res_nom.spice", "parameters_res_high.spice", "parameters_res_low.spice",
             "parameters_cap_nom.spice", "parameters_cap_high.spice", "parameters_cap_low.spice",
             "parameters_fet_tt.spice", "parameters_fet_ss.spice", "parameters_fet_ff.spice")


@pytest.mark.parametrize("filename, pattern", [
    ("parameters_res_high.spice", ".param sw_sky130_fd_pr__res_high_po_rs"),
    ("parameters_cap_low.spice", ".param sw_cap_mim_dw"),
    ("parameters_fet_ss.spice", ".param sw_polycd"),
    ("models_resistors.spice", "+ weff"),
])
def test_corner_fails_on_missing_parameter(tmp_path, filename, pattern):
    kit = enc.continuous_folder()
    for name in KIT_FILES:
        shutil.copy(kit / name, tmp_path / name)
    path = tmp_path / filename
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(pattern)]
    assert len(kept) < len(lines)
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(enc.BudgetError):
        enc.corner_passives(tmp_path)


def test_corner_fails_on_missing_file(tmp_path):
    with pytest.raises(enc.BudgetError):
        enc.corner_passives(tmp_path)


# Missing and garbled inputs

def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(enc.BudgetError, match="not found"):
        enc.pdk_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(enc.BudgetError, match="PDK_ROOT"):
        enc.pdk_library()


def test_missing_device_file_fails(monkeypatch, tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* kit library stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(enc.BudgetError, match="models_fet.spice"):
        enc.oxide_capacitance("sky130_fd_pr__nfet_01v8")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(enc.BudgetError, match="ngspice"):
        enc.run_ngspice("* Empty deck\n.end\n", tmp_path, "empty", [])


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(enc.BudgetError, match="not found"):
        enc.read_table(tmp_path / "noise_sink.txt", ["noise1.onoise_spectrum"])


def test_garbled_spectrum_fails():
    with pytest.raises(enc.BudgetError, match="not a number"):
        enc.read_table(CASES / "enc_spectrum_garbled.txt", ["noise1.onoise_spectrum"])


def test_garbled_operating_point_fails():
    text = (CASES / "enc_op_garbled.log").read_text()
    names = [f"@m.xsink.msky130_fd_pr__nfet_01v8[{quantity}]" for quantity in ("id", "gm", "cgg", "vdsat")]
    with pytest.raises(enc.BudgetError, match="not a number"):
        enc.parse_printed(text, names, "enc_op_garbled.log")
    intact = [name for name in names if not name.endswith("[gm]")]
    assert enc.parse_printed(text, intact, "enc_op_garbled.log")[intact[0]] == pytest.approx(4.000079e-06)
    with pytest.raises(enc.BudgetError, match="no value"):
        enc.parse_printed(text, intact + ["@m.xsink.msky130_fd_pr__nfet_01v8[gds]"], "enc_op_garbled.log")


# Compare with the noise bench

def test_compare_reads_bench_log():
    bench = enc.read_bench_log(CASES / "enc_compare_good.log")
    assert bench["total"] == 140.0 and bench["reset"] == 100.0
    planned = {"detector": 76.0, "reset": 80.0, "m1_thermal": 25.0, "m1_flicker": 10.0,
               "fold": 50.0, "shaper": 30.0}
    rows = {row[0]: row for row in enc.compare_rows(planned, bench)}
    print("reset row:", rows["reset"])
    assert rows["reset"][3] == pytest.approx(20.0)
    assert rows["reset"][4] == pytest.approx(0.25)
    assert rows["fold"][3] == pytest.approx(-5.0)
    assert rows["total"][1] == pytest.approx(math.sqrt(sum(value**2 for value in planned.values())))


@pytest.mark.parametrize("case", ["enc_compare_missing_key.log", "enc_compare_garbled_number.log",
                                  "enc_compare_absent.log"])
def test_compare_exits_nonzero_on_bad_log(case):
    result = subprocess.run([sys.executable, str(SCRIPT), "compare", str(CASES / case)],
                            capture_output=True, text=True)
    print(case, "->", result.returncode, result.stderr.strip())
    assert result.returncode != 0
    assert "error" in result.stderr


# Device characterisation through ngspice

@pytest.mark.ngspice
def test_ngspice_characterizes_sink(tmp_path):
    sink = next(device for device in enc.fold_devices() if device.name == "sink")
    fit = enc.characterize([sink], tmp_path)["sink"]
    print(f"sink: gm {fit.gm * 1e6:.1f} uS, Cgg {fit.cgg * 1e15:.1f} fF, alpha {fit.alpha:.3f}, Kf {fit.kf:.3g}")
    assert fit.current == pytest.approx(4e-6, rel=0.01)

    # Expect about 2/3 of Cox W L in saturation, and the kit's EF of 0.84
    cox_area = enc.oxide_capacitance(sink.model) * sink.width * 1e-6 * sink.length * 1e-6
    assert fit.cgg == pytest.approx(2 / 3 * cox_area, rel=0.15)
    assert fit.alpha == pytest.approx(0.84, abs=0.02)
    # strong inversion: gm well below the weak-inversion limit of I / (n Vt)
    assert 5e-6 < fit.gm < 40e-6


@pytest.mark.ngspice
def test_ngspice_compare_runs_end_to_end(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "compare", str(CASES / "enc_compare_good.log"),
                             "--m1", "45,0.5", "--work", str(tmp_path)], capture_output=True, text=True)
    print(result.stdout[-1200:])
    assert result.returncode == 0, result.stderr
    table = result.stdout[result.stdout.index("budget (e)"):]
    assert "reset device" in table and "total" in table
    assert (tmp_path / "device_noise.log").is_file()


@pytest.mark.ngspice
def test_ngspice_failures_are_caught(tmp_path):
    # Expect an error for an unknown subcircuit
    broken = "* Broken deck\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(enc.BudgetError):
        enc.run_ngspice(broken, tmp_path, "broken", [])

    # Expect an error when a run leaves no output table
    quiet = "* Quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(enc.BudgetError, match="not found"):
        enc.run_ngspice(quiet, tmp_path, "quiet", ["quiet.txt"])
    print("broken deck and missing table both rejected")
