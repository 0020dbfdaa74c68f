"""Model fit tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

FREQ = np.geomspace(10, 100e6, 141)
OMEGA = 2 * math.pi * FREQ


CDET = 0.2e-12


def preamp_response(reset_g=9.8e-9, cf=27e-15, npz=53.7, c1=1.33e-12, tau_stack=0.2e-6,
                    gain=2350.0, tau_amp=12e-6, gpz=2.5e-9, cpz=0.15e-12, cin=0.08e-12):
    lag = fit.lag_response(OMEGA, tau_stack)
    loop = (1 + 1j * OMEGA * tau_amp) / gain
    fb = -1 / ((reset_g * lag + 1j * OMEGA * cf) * (1 + loop) + 1j * OMEGA * (CDET + cin) * loop)
    amp_in = -fb * loop
    pz_current = fb * (npz * reset_g * lag + 1j * OMEGA * c1)
    pz_admittance = gpz + 1j * OMEGA * (c1 + cpz)
    return fb, amp_in, pz_current, pz_admittance


# Tables
def test_table_reads_named_columns():
    table = fit.read_table(CASES / "model_table_good.txt", ["frequency", "fb_im"])
    assert list(table["frequency"]) == [10.0, 100.0, 1000.0]
    assert table["fb_im"][2] == pytest.approx(-0.4)


def test_table_with_garbled_number_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "model_table_garbled.txt", ["frequency", "fb_re"])


def test_table_missing_column_or_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "model_table_good.txt", ["frequency", "pz_re"])
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt", ["frequency"])


def test_printed_values_must_be_numbers():
    with pytest.raises(bench.BenchError):
        bench.read_values(CASES / "model_values_garbled.log", ["csa_vfb_rest"])
    with pytest.raises(bench.BenchError):
        bench.read_values(CASES / "model_values_garbled.log", ["csa_pz_current"])
    values = bench.read_values(CASES / "model_values_garbled.log", ["csa_vin_rest"])
    assert values["csa_vin_rest"] == pytest.approx(1.49026)


def test_spice_numbers_and_tags():
    assert bench.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("0.5q")
    assert bench.leakage_tag(0.1) == "0p1na"
    assert bench.leakage_tag(5) == "5na"


# Preamplifier
def test_admittance_fit_recovers_conductance_and_capacitance():
    g, c = fit.fit_admittance(FREQ, 2e-9 + 1j * OMEGA * 3e-15, (1e3, 1e4), (1e4, 1e6))
    assert g == pytest.approx(2e-9, rel=1e-6)
    assert c == pytest.approx(3e-15, rel=1e-6)


def test_preamp_fit_recovers_known_block():
    known = dict(reset_g=9.8e-9, cf=27e-15, npz=53.7, c1=1.33e-12, tau_stack=0.2e-6,
                 gain=2350.0, tau_amp=12e-6, gpz=2.5e-9, cpz=0.15e-12, cin=0.08e-12)
    result = fit.fit_preamp(FREQ, *preamp_response(**known), CDET, (2e3, 30e3), (10e3, 1e6),
                            (30e3, 1e6))
    for name, value in known.items():
        assert result[name] == pytest.approx(value, rel=0.03), name


def test_preamp_fit_sees_a_halved_feedback_capacitor():
    result = fit.fit_preamp(FREQ, *preamp_response(cf=13.5e-15), CDET, (2e3, 30e3), (10e3, 1e6),
                            (30e3, 1e6))
    assert result["cf"] == pytest.approx(13.5e-15, rel=0.03)


def test_preamp_fit_rejects_an_inverted_response():
    fb, amp_in, pz_current, pz_admittance = preamp_response()
    with pytest.raises(fit.FitError):
        fit.fit_preamp(FREQ, -fb, amp_in, pz_current, pz_admittance, CDET, (2e3, 30e3),
                       (10e3, 1e6), (30e3, 1e6))


def test_lag_fit_needs_a_roll_off():
    flat = 5e-7 * np.ones_like(FREQ) + 0j
    with pytest.raises(fit.FitError):
        fit.fit_lag(FREQ, flat, 5e-7, (30e3, 1e6))


# Shaper
def test_shaper_fit_recovers_known_poles():
    s = 1j * OMEGA
    r1, r2, tau2, tau3, zero = 690e3, 2.6e6, 0.7e-6, 40e-9, -15e-9
    current = 1 / r1 * np.ones_like(s)
    out = -r2 * current * (1 + s * zero) / ((1 + s * tau2) * (1 + s * tau3))
    result = fit.fit_shaper(FREQ, out, current, 1e3, 3e6)
    assert result["r1"] == pytest.approx(r1, rel=1e-3)
    assert result["r2"] == pytest.approx(r2, rel=1e-3)
    assert result["tau2"] == pytest.approx(tau2, rel=1e-3)
    assert result["tau3"] == pytest.approx(tau3, rel=1e-2)
    assert result["tau_zero"] == pytest.approx(zero, rel=1e-2)


def test_shaper_fit_rejects_a_non_inverting_shaper():
    s = 1j * OMEGA
    current = np.ones_like(s) / 690e3
    out = 2.6e6 * current / ((1 + s * 0.7e-6) * (1 + s * 60e-9))
    with pytest.raises(fit.FitError):
        fit.fit_shaper(FREQ, out, current, 1e3, 3e6)


# Input noise
def test_noise_fit_splits_parallel_and_series():
    parallel, cx, white, flicker = 4e-28, 0.1e-12, 3.6e-16, 2e-11
    density = [parallel + OMEGA ** 2 * (cdet + cx) ** 2 * (white + flicker / FREQ)
               for cdet in (0.2e-12, 0.4e-12)]
    result = fit.fit_input_noise(FREQ, density[0], density[1], 0.2e-12, 0.4e-12, cx,
                                 (3e3, 1e6), (3e3, 30e3))
    assert result["parallel"] == pytest.approx(parallel, rel=0.02)
    assert result["white"] == pytest.approx(white, rel=0.02)
    assert result["flicker"] == pytest.approx(flicker, rel=0.05)
    assert result["exponent"] == pytest.approx(1.0, abs=0.02)


def test_noise_fit_needs_the_larger_capacitance_to_be_noisier():
    density = 4e-28 + OMEGA ** 2 * (0.3e-12) ** 2 * 3.6e-16
    with pytest.raises(fit.FitError):
        fit.fit_input_noise(FREQ, density, density, 0.2e-12, 0.4e-12, 0.1e-12,
                            (3e3, 1e6), (3e3, 30e3))
    with pytest.raises(fit.FitError):
        fit.fit_input_noise(FREQ, -density, density, 0.2e-12, 0.4e-12, 0.1e-12,
                            (3e3, 1e6), (3e3, 30e3))


# Peaks
def pulse(time, start, height):
    shifted = np.clip(time - start, 0, None) / 1e-6
    return height * shifted * np.exp(1 - shifted)


def test_peaks_above_their_own_baselines():
    time = np.arange(0, 110e-6, 20e-9)
    value = 0.9 + pulse(time, 60e-6, 0.025) + pulse(time, 90e-6, 0.25)
    peaks = fit.pulse_peaks(time, value, [(60e-6, 85e-6), (90e-6, 110e-6)])
    assert peaks[0] == pytest.approx(0.025, rel=1e-3)
    assert peaks[1] == pytest.approx(0.25, rel=1e-3)


def test_peaks_need_the_whole_hit():
    time = np.arange(0, 70e-6, 20e-9)
    with pytest.raises(fit.FitError):
        fit.pulse_peaks(time, np.zeros_like(time), [(60e-6, 85e-6), (90e-6, 110e-6)])


def test_peak_error_takes_the_worse_hit_in_either_order():
    assert fit.peak_error_pct([10.0, 100.0], [10.3, 104.0]) == pytest.approx(4.0)
    assert fit.peak_error_pct([100.0, 10.0], [104.0, 10.3]) == pytest.approx(4.0)
    assert fit.peak_error_pct([10.0, 100.0], [9.4, 100.0]) == pytest.approx(6.0)
    assert fit.peak_error_pct([10.0], [20.0]) == pytest.approx(100.0)


def test_peak_error_needs_positive_matching_peaks():
    with pytest.raises(fit.FitError):
        fit.peak_error_pct([10.0, -1.0], [10.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.peak_error_pct([10.0], [10.0, 1.0])
