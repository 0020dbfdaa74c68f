"""Model parameter fits"""

import math

import numpy as np

ELECTRON = 1.602177e-19


class FitError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if not lines:
        raise FitError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path} holds a value that is not a number: {error}") from error
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != len(header):
        raise FitError(f"{path} has too few rows or a short row")
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{path} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in columns}


def _band(freq, low, high):
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 3:
        raise FitError(f"fewer than three points between {low:g} and {high:g} Hz")
    return band


def _linear_fit(columns, target, weight):
    matrix = np.column_stack(columns) * weight[:, None]
    solution, _, rank, _ = np.linalg.lstsq(matrix, target * weight, rcond=None)
    if rank < len(columns):
        raise FitError("the fit is degenerate")
    return solution


def fit_admittance(freq, response, conductance_band, capacitance_band):
    """Fit response = g + j omega c and return (g, c).

    The real part is averaged over one band and the imaginary part fitted as
    a line through zero over another, because loop effects bend the real part
    first.
    """
    low = _band(freq, *conductance_band)
    high = _band(freq, *capacitance_band)
    g = float(np.mean(response[low].real))
    omega = 2 * math.pi * freq[high]
    weight = 1 / np.abs(response[high])
    c = float(np.sum(weight ** 2 * omega * response[high].imag) / np.sum((weight * omega) ** 2))
    return g, c


def lag_response(omega, tau):
    """Two equal poles, the reset stack's response to its gate drive."""
    return 1 / (1 + 1j * omega * tau) ** 2


def fit_lag(freq, response, conductance, band):
    """Fit the two-pole lag from the fall of the real part of a transconductance."""
    selected = _band(freq, *band)
    ratios = response[selected].real / conductance
    omegas = 2 * math.pi * freq[selected]
    taus = []
    for ratio, omega in zip(ratios, omegas):
        if not 0.3 < ratio < 0.97:
            continue
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if lag_response(1.0, middle).real > ratio:
                low = middle
            else:
                high = middle
        taus.append(low / omega)
    if len(taus) < 3:
        raise FitError("the reset's transconductance does not roll off within the band")
    return float(np.median(taus))


def fit_preamp(freq, fb, amp_in, pz_current, pz_admittance, cdet, conductance_band,
               capacitance_band, lag_band):
    """Fit the preamplifier's small-signal admittances.

    fb and amp_in are the complex node voltages and pz_current the current
    that leaves pz into the held shaper input, all for a unit current into in.
    pz_admittance is the current into pz for a unit voltage on it. The reset
    and Mpz currents lag their gate drive through the stacks' middle nodes,
    and in moves by fb over the loop gain, so Cf and the input capacitance
    are fitted together with both effects taken out.
    """
    if np.any(np.abs(fb) == 0):
        raise FitError("fb has no response")
    bands = (conductance_band, capacitance_band)
    admittance = -1 / fb
    transfer = pz_current / fb
    inverse_gain = -amp_in / fb
    reset_g, _ = fit_admittance(freq, admittance, *bands)
    pz_g, _ = fit_admittance(freq, transfer, *bands)
    tau_stack = fit_lag(freq, transfer, pz_g, lag_band)
    lag = lag_response(2 * math.pi * freq, tau_stack)
    _, c1 = fit_admittance(freq, transfer - pz_g * lag, *bands)
    gain_g, gain_c = fit_admittance(freq, inverse_gain, *bands)
    output_g, output_c = fit_admittance(freq, pz_admittance, *bands)

    # Fit Cf and the capacitance at in through the measured loop gain
    band = _band(freq, *capacitance_band)
    omega = 2 * math.pi * freq[band]
    loop = inverse_gain[band]
    remainder = admittance[band] - reset_g * lag[band] * (1 + loop)
    weight = 1 / np.abs(admittance[band])
    columns = np.column_stack([1j * omega * (1 + loop), 1j * omega * loop]) * weight[:, None]
    (cf, c_in), _, rank, _ = np.linalg.lstsq(
        np.vstack([columns.real, columns.imag]),
        np.concatenate([(remainder * weight).real, (remainder * weight).imag]), rcond=None)
    if rank < 2:
        raise FitError("the feedback capacitance fit is degenerate")

    if min(reset_g, cf, pz_g, c1, gain_g, output_c - c1, c_in - cdet) <= 0:
        raise FitError("a preamplifier parameter came out negative")
    gain = 1 / gain_g
    return {
        "reset_g": reset_g,
        "tau_stack": tau_stack,
        "cf": float(cf),
        "cin": float(c_in) - cdet,
        "npz": pz_g / reset_g,
        "c1": c1,
        "gain": gain,
        "tau_amp": max(gain_c * gain, 0.0),
        "gpz": output_g,
        "cpz": output_c - c1,
    }


def fit_shaper(freq, out, r1_current, low, high):
    """Fit the shaper as R1 into -R2 (1 + s tau_zero) / ((1 + s tau2) (1 + s tau3)).

    The OTA's feedforward through C2 gives a right-half-plane zero, so
    tau_zero comes out negative. Levy's linearisation fits it together with
    the poles, in microseconds and megohms to keep the problem well scaled.
    """
    band = _band(freq, low, high)
    if np.any(np.abs(r1_current[band]) == 0) or np.any(np.abs(out[band]) == 0):
        raise FitError("the shaper carries no signal")
    lowest = band & (freq <= 10 * low)
    r1 = float(np.mean((1 / r1_current[lowest]).real))
    s = 2j * math.pi * freq[band] * 1e-6
    inverse = -r1_current[band] / out[band] * 1e6
    weight = 1 / np.abs(inverse)
    columns = np.column_stack([np.ones_like(s), s, s ** 2, -s * inverse]) * weight[:, None]
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    (a, b, c, zero), _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < 4:
        raise FitError("the shaper fit is degenerate")
    if a <= 0 or b <= 0 or r1 <= 0:
        raise FitError("a shaper parameter came out negative")
    total = b / a
    product = max(c / a, 0.0)
    discriminant = total ** 2 - 4 * product
    if discriminant < 0:
        raise FitError("the shaper poles are complex")
    root = math.sqrt(discriminant)
    return {"r1": r1, "r2": 1e6 / a, "tau2": (total + root) / 2 * 1e-6,
            "tau3": (total - root) / 2 * 1e-6, "tau_zero": zero * 1e-6}


def fit_compression(swing, linear, span):
    """Fit swing = y + a2 y^2 + a3 y^3 against the linear swing y up to span."""
    selected = (linear > 0.02) & (linear < span)
    if np.count_nonzero(selected) < 5:
        raise FitError("the output sweep does not cover the swing")
    y = linear[selected]
    (a2, a3), _, rank, _ = np.linalg.lstsq(np.column_stack([y ** 2, y ** 3]),
                                           swing[selected] - y, rcond=None)
    if rank < 2:
        raise FitError("the compression fit is degenerate")
    return {"compression2": float(a2), "compression3": float(a3)}


def fit_input_noise(freq, density_a, density_b, cdet_a, cdet_b, cx, series_band, parallel_band):
    """Split input current noise into parallel, series white and series flicker.

    Densities are in A^2/Hz at the input for two detector capacitances, and
    each is P + (2 pi f (Cdet + Cx))^2 (white + flicker / f^exponent), with Cx
    the rest of the capacitance at in. The difference of the two runs holds
    the series term alone, so it is fitted first, and P is what remains of the
    first run over the parallel band.
    """
    if np.any(density_a <= 0) or np.any(density_b <= 0):
        raise FitError("a noise density is not positive")
    band = _band(freq, *series_band)
    f = freq[band]
    omega2 = (2 * math.pi * f) ** 2
    series = (density_b[band] - density_a[band]) / (omega2 * ((cdet_b + cx) ** 2 - (cdet_a + cx) ** 2))
    if np.any(series <= 0):
        raise FitError("the larger detector capacitance does not raise the noise")
    weight = 1 / series
    best = None
    for exponent in np.linspace(0.5, 1.5, 101):
        for columns in ([np.ones_like(f), f ** -exponent], [np.ones_like(f)]):
            try:
                solution = _linear_fit(columns, series, weight)
            except FitError:
                continue
            if np.any(solution < 0):
                continue
            residual = float(np.sum(((np.column_stack(columns) @ solution) / series - 1) ** 2))
            if best is None or residual < best[0]:
                best = (residual, exponent, np.append(solution, 0.0)[:2])
    if best is None:
        raise FitError("no positive fit of the series noise")
    residual, exponent, (white, flicker) = best

    low = _band(freq, *parallel_band)
    fitted = white + flicker / freq[low] ** exponent
    parallel = float(np.mean(density_a[low] - (2 * math.pi * freq[low]) ** 2 * (cdet_a + cx) ** 2 * fitted))
    if parallel <= 0:
        raise FitError("the parallel noise comes out negative")
    return {
        "parallel": parallel,
        "white": float(white),
        "flicker": float(flicker),
        "exponent": float(exponent),
        "rms_error": math.sqrt(residual / len(series)),
    }


def pulse_peaks(time, value, hits, settle=2e-6):
    """Return each hit's peak above the mean level over settle before it."""
    peaks = []
    for start, end in hits:
        before = (time > start - settle) & (time < start - 10e-9)
        during = (time > start) & (time < end)
        if np.count_nonzero(before) < 3 or np.count_nonzero(during) < 3:
            raise FitError(f"the waveform does not cover the hit at {start:g} s")
        base = float(np.mean(value[before]))
        peaks.append(float(np.max(value[during])) - base)
    return peaks


def peak_error_pct(reference, model):
    """Largest peak difference as a share of the reference peak."""
    if len(reference) != len(model) or not reference:
        raise FitError("the peak lists differ in length")
    errors = []
    for expected, found in zip(reference, model):
        if expected <= 0:
            raise FitError("a reference peak is not positive")
        errors.append(100 * abs(found - expected) / expected)
    return max(errors)
