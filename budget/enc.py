#!/usr/bin/env python3
"""Charge channel noise budget."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Physical constants
Q = 1.602176634e-19
K_BOLTZMANN = 1.380649e-23
E = math.e
EPS0 = 8.8541878128e-12

# Channel at tt
TEMP_C = 27.0
TEMP_K = TEMP_C + 273.15
VDD = 1.8
TAU = 1.0e-6
C_DET = 0.2e-12
C_WIRE = 20e-15
I_LEAK = 0.5e-9
I_PEDESTAL = 100e-12
N_PZ = 50
N_MPZ = 50
R1 = 633e3
R2 = 2.65e6
I_M1 = 3.0e-6
CF_UNIT_SIDE = 3.4
C2_PLATE_SIDE = 12.0
RES_WIDTH = 0.35

# Shaper assumptions (V/rtHz, Hz, Ohm, F)
OTA_DENSITY = 40e-9
OTA_UNITY_HZ = 5e6
VREF_RESISTANCE = 10e6
VREF_CAP = 1e-12

# Bias line assumptions
MIRROR_RATIO = 20
LINE_FILTER_HZ = 1e3
LINE_FEED_FACTOR = 2.0

# Noise bench band
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 100e6
INTEGRATION_POINTS = 20000

# Device runs
SWEEP_STEP = 0.002
SWEEP_STOP = 1.8
NOISE_START_HZ = 10.0
NOISE_STOP_HZ = 100e6
NOISE_POINTS_PER_DECADE = 10
METER_GAIN = 1e6
CURRENT_TOLERANCE = 0.01
FIT_ITERATIONS = 12

# M1 candidates (um)
M1_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
M1_WIDTHS = (10.0, 20.0, 30.0, 45.0, 60.0)
M1_LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
M1_FINGER_WIDTH = 5.0
M1_DRAIN = 0.3

# Peaking time and trim
PEAKING_TT = 1.02e-6
TRIM_SCALES = (31 / 22, 1.00, 25 / 22, 16 / 22)
TT_CODE = 1

# Budget rows
BUDGET_KEYS = ("detector", "reset", "m1_thermal", "m1_flicker", "fold", "shaper")
BUDGET_LIMITS = {
    "detector": 76.0,
    "reset": 80.0,
    "m1_thermal": 30.0,
    "m1_flicker": 20.0,
    "fold": 30.0,
    "shaper": 30.0,
}
BUDGET_LABELS = {
    "detector": "detector leakage",
    "reset": "reset device",
    "m1_thermal": "M1 thermal",
    "m1_flicker": "M1 flicker",
    "fold": "folded-cascode sources",
    "shaper": "shaper",
}
TOTAL_LIMIT = 125.0

# Passive corners
CORNERS = {
    "tt": {"process": "tt", "res": "nom", "cap": "nom", "temp": 27.0},
    "ss_cold": {"process": "ss", "res": "high", "cap": "high", "temp": 0.0},
    "ff_hot": {"process": "ff", "res": "low", "cap": "low", "temp": 70.0},
}


class BudgetError(Exception):
    pass


def say(text=""):
    print(text, flush=True)


def quadrature(*values):
    return math.sqrt(sum(value**2 for value in values))


# ENC equations of "Proposed Thin Film Electronics for a-Si:H Pixel Detectors", Appendix B

def shaper_transfer(freq, tau):
    """G(f) of the CR-RC shaper, Eq. (13) of Section I.C."""
    x = 2 * np.pi * freq * tau
    return x / (1 + x**2)


def enc_shot(current, tau):
    """N_SD for a shot noise 2qI at the input."""
    return math.sqrt(E**2 * current * tau / (4 * Q))


def enc_parallel_thermal(resistance, tau, temp_k=TEMP_K):
    """N_LD for a thermal noise 4kT/R at the input."""
    return math.sqrt((E / Q) ** 2 * K_BOLTZMANN * temp_k / (2 * resistance) * tau)


def enc_series_thermal(c_total, gm, tau, gamma=2.0 / 3.0, temp_k=TEMP_K):
    """N_TT for a channel noise 4kT gamma/gm; gamma = 2/3 gives the appendix form."""
    excess = gamma / (2.0 / 3.0)
    return math.sqrt((E * c_total / Q) ** 2 * K_BOLTZMANN * temp_k / (3 * gm * tau) * excess)


def enc_series_white(c_total, density, tau):
    """N_TT for a white voltage density in V^2/Hz."""
    return math.sqrt((E * c_total / Q) ** 2 * density / (8 * tau))


def flicker_factor(alpha, tau):
    """F(alpha, tau), which is 1 at alpha = 1."""
    angle = (alpha - 1) * math.pi / 2
    if angle == 0:
        return 1.0
    return (2 * math.pi * tau) ** (alpha - 1) * angle / math.sin(angle)


def enc_series_flicker(c_total, coefficient, alpha, tau):
    """N_FT, where coefficient = K_f / (C_i W L) in V^2 Hz^(alpha-1)."""
    return math.sqrt((E * c_total / Q) ** 2 * coefficient / 2 * flicker_factor(alpha, tau))


# Numerical form of Eqs. (11) and (12)

def band(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=INTEGRATION_POINTS):
    return np.geomspace(low, high, points)


def integrate(freq, density):
    return float(np.trapezoid(density * freq, np.log(freq)))


def enc_series_spectrum(c_total, density, tau, freq=None):
    """ENC of a series voltage density given as a function of frequency."""
    freq = band() if freq is None else freq
    integral = integrate(freq, density(freq) * shaper_transfer(freq, tau) ** 2)
    return math.sqrt((E * c_total / Q) ** 2 * integral)


def enc_parallel_spectrum(density, tau, freq=None):
    """ENC of a parallel current density given as a function of frequency."""
    freq = band() if freq is None else freq
    weight = (shaper_transfer(freq, tau) / (2 * np.pi * freq)) ** 2
    return math.sqrt((E / Q) ** 2 * integrate(freq, density(freq) * weight))


# Flicker fit

def fit_flicker(freq, density, iterations=FIT_ITERATIONS):
    """Fit Sv = coefficient / f^alpha + white; returns (coefficient, alpha, white)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 10:
        raise BudgetError("noise spectrum has fewer than 10 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise BudgetError("noise spectrum holds a value that is not finite")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise BudgetError("noise spectrum holds a value that is not positive")
    order = np.argsort(freq)
    freq, density = freq[order], density[order]

    # Start from the floor of the top decade
    white = float(density[freq >= freq[-1] / 10].min())
    coefficient = alpha = None

    for _ in range(iterations):
        # Fit the flicker-dominated part in log-log
        excess = density - white
        flicker_part = excess > 3 * white
        if np.count_nonzero(flicker_part) < 5:
            raise BudgetError("noise spectrum has no flicker-dominated band of 5 points")
        slope, intercept = np.polyfit(np.log(freq[flicker_part]), np.log(excess[flicker_part]), 1)
        alpha = -slope
        coefficient = math.exp(intercept)

        # Re-estimate the floor where flicker is small
        flicker = coefficient / freq**alpha
        white_part = flicker < 0.1 * white
        if np.count_nonzero(white_part) < 3:
            raise BudgetError("noise spectrum has no white band of 3 points")
        white = float(np.mean(density[white_part] - flicker[white_part]))
        if white <= 0:
            raise BudgetError("fitted white floor is not positive")

    return coefficient, alpha, white


# Shaper noise

@dataclass
class ShaperNoise:
    r1: float
    r2: float
    ota: float
    vref: float

    @property
    def total(self):
        return quadrature(self.r1, self.r2, self.ota, self.vref)


def shaper_noise(tau=TAU, r1=R1, r2=R2, n_pz=N_PZ, ota_density=OTA_DENSITY,
                 ota_unity_hz=OTA_UNITY_HZ, vref_resistance=VREF_RESISTANCE,
                 vref_cap=VREF_CAP, temp_k=TEMP_K, freq=None):
    """ENC of each shaper source from its noise at `out` over the bench band."""
    freq = band() if freq is None else freq
    s = 2j * np.pi * freq
    c1 = tau / r1
    c2 = tau / r2
    kt4 = 4 * K_BOLTZMANN * temp_k

    # Build the network and the OTA loop
    z1 = r1 + 1 / (s * c1)
    z2 = r2 / (1 + s * tau)
    beta = z1 / (z1 + z2)
    open_loop = 2 * np.pi * ota_unity_hz / s
    closed = open_loop * beta / (1 + open_loop * beta)

    # Find the peak at out for one electron
    peak = n_pz * Q / (E * c2)

    # Refer each source to out. The R2 current reaches out without passing the CR
    # section, so it is worth twice a parallel 4kT/(R2 N^2) at the input.
    r1_out = kt4 * r1 * np.abs(z2 / z1 * closed) ** 2
    r2_out = kt4 / r2 * np.abs(z2 * closed) ** 2
    plus_gain = np.abs((1 + z2 / z1) * closed) ** 2
    ota_out = ota_density**2 * plus_gain
    vref_pole = 1 / (2 * np.pi * vref_resistance * vref_cap)
    vref_out = kt4 * vref_resistance / (1 + (freq / vref_pole) ** 2) * plus_gain

    def enc(density):
        return math.sqrt(integrate(freq, density)) / peak

    return ShaperNoise(enc(r1_out), enc(r2_out), enc(ota_out), enc(vref_out))


# Kit and ngspice

def pdk_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise BudgetError(f"kit library not found: {library}")
    return library


def continuous_folder():
    folder = pdk_library().parent / "continuous"
    if not folder.is_dir():
        raise BudgetError(f"kit folder not found: {folder}")
    return folder


def kit_text(folder, filename):
    path = Path(folder) / filename
    if not path.is_file():
        raise BudgetError(f"kit file not found: {path}")
    return path, path.read_text()


def run_ngspice(deck_text, workdir, name, outputs):
    """Run one deck in batch mode; returns its log text."""
    if shutil.which("ngspice") is None:
        raise BudgetError("ngspice is not on PATH")
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"

    # Clear old outputs so that a failed run cannot leave them to be read
    for output in [log, *outputs]:
        (workdir / output).unlink(missing_ok=True)
    # Start ngspice with the kit's own settings, which its nf handling needs
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck.write_text(deck_text)

    # Run with the log beside the deck
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BudgetError(f"ngspice exited with {result.returncode} on {deck}; see {log}")

    # Reject errors and an operating point that fell back to a transient
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise BudgetError(f"ngspice reported '{line.strip()}' on {deck}")
        if "transient op started" in lowered or "singular matrix" in lowered:
            raise BudgetError(f"operating point failed on {deck}: '{line.strip()}'")
    for output in outputs:
        if not (workdir / output).is_file():
            raise BudgetError(f"ngspice output not found: {workdir / output}")
    return text


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{what}: '{text}' is not finite")
    return value


def parse_printed(text, names, source):
    """Values of the `name = number` lines that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BudgetError(f"{source}: no value printed for {name}")
        values[name] = parse_number(found[name], f"{source}: {name}")
    return values


def read_table(path, columns):
    """Columns of a wrdata table whose first line names the vectors."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"ngspice output not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BudgetError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BudgetError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BudgetError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        rows.append([parse_number(value, f"{path} line {number}") for value in fields])
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


# Devices

@dataclass
class Device:
    name: str
    model: str
    width: float
    length: float
    fingers: int
    current: float
    source: float
    bulk: float
    drain: float

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def inner(self):
        return f"m.x{self.name}.m{self.model}"


@dataclass
class DeviceFit:
    device: Device
    current: float
    gate_drive: float
    gm: float
    cgg: float
    headroom: float
    coefficient: float
    alpha: float
    white: float
    kf: float
    freq: np.ndarray = field(repr=False)
    density: np.ndarray = field(repr=False)

    @property
    def gamma(self):
        return self.white * self.gm / (4 * K_BOLTZMANN * TEMP_K)

    def voltage_density(self, freq):
        return self.coefficient / freq**self.alpha + self.white


def suggested_fingers(width):
    return max(2, 2 * round(width / (2 * M1_FINGER_WIDTH)))


def m1_candidate(width, length):
    name = f"m1_w{width:g}_l{length:g}".replace(".", "p")
    return Device(name, M1_MODEL, width, length, suggested_fingers(width), I_M1, VDD, VDD, M1_DRAIN)


def fold_devices():
    """Fold sources at their drains in the csa, and Mf at its rest current."""
    return [
        Device("sink", "sky130_fd_pr__nfet_01v8", 1.0, 8.0, 1, 4.0e-6, 0.0, 0.0, 0.6),
        Device("source", "sky130_fd_pr__pfet_01v8", 2.0, 4.0, 1, 1.0e-6, VDD, VDD, VDD - 0.3),
        Device("mf", "sky130_fd_pr__nfet_01v8", 1.0, 4.0, 1, I_LEAK + I_PEDESTAL, 0.5, 0.0, 1.5),
    ]


def instance_lines(device, gate):
    """Device with a drain meter and fixed drain, source and bulk."""
    name, width = device.name, device.width
    junction = (f"ad={width * 0.29:.4g} as={width * 0.29:.4g} "
                f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")
    drain, held, bulk, source = f"d_{name}", f"h_{name}", f"b_{name}", f"s_{name}"
    meter = f"vm_{name} {drain} {held} 0" if device.pmos else f"vm_{name} {held} {drain} 0"
    return [
        f"* {name}",
        f"x{name} {drain} {gate} {source} {bulk} {device.model} w={width:g} l={device.length:g} "
        f"nf={device.fingers} {junction}",
        meter,
        f"vd_{name} {held} 0 {device.drain:g}",
        f"vs_{name} {source} 0 {device.source:g}",
        f"vb_{name} {bulk} 0 {device.bulk:g}",
    ]


def deck_header(title, library):
    return [f"* {title}", f".lib {library} tt", ".options klu=0", f".temp {TEMP_C:g}", ""]


def gate_drives(devices, workdir, library):
    """Gate drive of each device at its current, from a DC sweep."""
    lines = deck_header("Device gate sweep", library)
    sweeps = {}
    for device in devices:
        # Share one swept source per polarity and source voltage
        group = f"{'p' if device.pmos else 'n'}{device.source:g}".replace(".", "p")
        node = f"g_{group}"
        if group not in sweeps:
            sweeps[group] = []
            plus, minus = (f"r_{group}", node) if device.pmos else (node, f"r_{group}")
            lines += [f"vr_{group} r_{group} 0 {device.source:g}", f"vov_{group} {plus} {minus} 0"]
        sweeps[group].append(device)
        lines += instance_lines(device, node)

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for group, members in sweeps.items():
        currents = " ".join(f"i(vm_{device.name})" for device in members)
        lines += [f"dc vov_{group} 0 {SWEEP_STOP:g} {SWEEP_STEP:g}", f"wrdata sweep_{group}.txt {currents}"]
    lines += [".endc", ".end", ""]
    outputs = [f"sweep_{group}.txt" for group in sweeps]
    run_ngspice("\n".join(lines), workdir, "gate_sweep", outputs)

    drives = {}
    for group, members in sweeps.items():
        table = read_table(Path(workdir) / f"sweep_{group}.txt", ["v-sweep"])
        for device in members:
            column = f"i(vm_{device.name})"
            if column not in table:
                raise BudgetError(f"sweep_{group}.txt: no column for {column}")
            drives[device.name] = drive_for_current(table["v-sweep"], table[column], device.current, device.name)
    return drives


def drive_for_current(drive, current, target, name):
    """Interpolate the gate drive for a target current in log current."""
    if current.max() <= 0:
        raise BudgetError(f"{name}: drain current has the wrong sign in the sweep")
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise BudgetError(f"{name}: sweep does not bracket {target:.3g} A")
    high = above[0]
    low = high - 1
    if current[low] <= 0:
        raise BudgetError(f"{name}: no positive current just below {target:.3g} A")
    fraction = math.log(target / current[low]) / math.log(current[high] / current[low])
    return float(drive[low] + fraction * (drive[high] - drive[low]))


def oxide_capacitance(model):
    """C_ox per unit area from the first model card of a kit device."""
    path, text = kit_text(continuous_folder(), "models_fet.spice")
    subckt = re.search(rf"^\.subckt\s+{model}\s.*?^M{model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                       text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not subckt:
        raise BudgetError(f"{path}: no subcircuit {model}")
    card = re.search(rf"^\.model\s+{re.escape(subckt.group(1))}\.\d+\s.*?(?=^\.model|^\.ends)",
                     text, re.MULTILINE | re.DOTALL)
    if not card:
        raise BudgetError(f"{path}: no model card {subckt.group(1)}")
    toxe = re.search(r"\btoxe\s*=\s*([-+.\dEe]+)", card.group(0))
    epsrox = re.search(r"\bepsrox\s*=\s*([-+.\dEe]+)", card.group(0))
    if not (toxe and epsrox):
        raise BudgetError(f"{path}: no toxe or epsrox in {subckt.group(1)}")
    return parse_number(epsrox.group(1), "epsrox") * EPS0 / parse_number(toxe.group(1), "toxe")


def characterize(devices, workdir):
    """gm, Cgg and the gate-referred noise of each device at its current."""
    library = pdk_library()
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise BudgetError("device names must be unique")

    say(f"sweeping the gates of {len(devices)} devices")
    drives = gate_drives(devices, workdir, library)

    # Bias each gate at its drive and run .noise per device
    lines = deck_header("Device operating point and noise", library)
    for device in devices:
        gate = f"g_{device.name}"
        level = -drives[device.name] if device.pmos else drives[device.name]
        lines += instance_lines(device, gate)
        lines += [f"vin_{device.name} {gate} s_{device.name} dc {level:.6f} ac 1",
                  f"hout_{device.name} out_{device.name} 0 vm_{device.name} {METER_GAIN:g}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    quantities = ("id", "gm", "cgg", "vdsat")
    for device in devices:
        lines.append("print " + " ".join(f"@{device.inner}[{quantity}]" for quantity in quantities))
    for index, device in enumerate(devices):
        lines += [f"noise v(out_{device.name}) vin_{device.name} dec {NOISE_POINTS_PER_DECADE} "
                  f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                  f"wrdata noise_{device.name}.txt noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end", ""]
    say(f"running .op and .noise on {len(devices)} devices")
    outputs = [f"noise_{device.name}.txt" for device in devices]
    log = run_ngspice("\n".join(lines), workdir, "device_noise", outputs)

    wanted = [f"@{device.inner}[{quantity}]".lower() for device in devices for quantity in quantities]
    printed = parse_printed(log, wanted, Path(workdir) / "device_noise.log")
    oxide = {}
    fits = {}
    for index, device in enumerate(devices):
        # Check the operating point
        value = {quantity: printed[f"@{device.inner}[{quantity}]".lower()] for quantity in quantities}
        current, gm, cgg = abs(value["id"]), value["gm"], value["cgg"]
        if abs(current / device.current - 1) > CURRENT_TOLERANCE:
            raise BudgetError(f"{device.name}: drain current {current:.4g} A, wanted {device.current:.4g} A")
        if gm <= 0 or cgg <= 0:
            raise BudgetError(f"{device.name}: gm {gm:.3g} S or Cgg {cgg:.3g} F is not positive")
        headroom = abs(device.source - device.drain) - abs(value["vdsat"])
        if headroom <= 0:
            raise BudgetError(f"{device.name}: not saturated, |Vds| is {-headroom:.3f} V below Vdsat")

        # Refer the drain current noise to the gate through the operating-point gm. The
        # input noise of .noise is not used, because Cgd feedthrough bends it above 1 MHz
        # on the small devices. ngspice writes the density in V/sqrt(Hz).
        column = f"noise{2 * index + 1}.onoise_spectrum"
        table = read_table(Path(workdir) / f"noise_{device.name}.txt", ["frequency", column])
        density = (table[column] / (METER_GAIN * gm)) ** 2
        try:
            coefficient, alpha, white = fit_flicker(table["frequency"], density)
        except BudgetError as error:
            raise BudgetError(f"{device.name}: {error}") from None

        # Convert the coefficient to K_f
        if device.model not in oxide:
            oxide[device.model] = oxide_capacitance(device.model)
        kf = coefficient * oxide[device.model] * device.width * 1e-6 * device.length * 1e-6
        fits[device.name] = DeviceFit(device, current, drives[device.name], gm, cgg, headroom,
                                      coefficient, alpha, white, kf, table["frequency"], density)
    return fits


# M1 sizing

def c_total(cgg, cf):
    return C_DET + cgg + cf + C_WIRE


def m1_series_enc(fit, cf):
    total = c_total(fit.cgg, cf)
    thermal = enc_series_thermal(total, fit.gm, TAU, gamma=fit.gamma)
    flicker = enc_series_flicker(total, fit.coefficient, fit.alpha, TAU)
    return thermal, flicker


def choose_m1(candidates):
    """Candidate (name, thermal, flicker) with the lowest series ENC."""
    if not candidates:
        raise BudgetError("no M1 candidate to choose from")
    return min(candidates, key=lambda item: quadrature(item[1], item[2]))


def size_m1(devices, fits, cf):
    say()
    say(f"{'M1 candidate':<20}{'gm (uS)':>9}{'Cgg (fF)':>10}{'thermal (e)':>13}{'flicker (e)':>13}{'series (e)':>12}")
    scored = []
    for device in devices:
        fit = fits[device.name]
        thermal, flicker = m1_series_enc(fit, cf)
        scored.append((device.name, thermal, flicker))
        say(f"{device.name:<20}{fit.gm * 1e6:>9.1f}{fit.cgg * 1e15:>10.1f}{thermal:>13.1f}"
            f"{flicker:>13.1f}{quadrature(thermal, flicker):>12.1f}")
    chosen = fits[choose_m1(scored)[0]]
    device = chosen.device
    say(f"M1: pfet_01v8_lvt W={device.width:g} L={device.length:g}, {device.fingers} fingers of "
        f"{device.width / device.fingers:g} um, gm {chosen.gm * 1e6:.1f} uS, Cgg {chosen.cgg * 1e15:.1f} fF, "
        f"Kf {chosen.kf:.3g} V2F, alpha {chosen.alpha:.3f}, Vsg {chosen.gate_drive:.3f} V")
    return chosen


# Budget

@dataclass
class Budget:
    terms: dict
    details: list
    m1: DeviceFit
    cf: float

    @property
    def total(self):
        return quadrature(*self.terms.values())


def build_budget(fits, m1, cf):
    sink, source, mf = fits["sink"], fits["source"], fits["mf"]
    total = c_total(m1.cgg, cf)
    details = []

    # Detector and reset. Noise on vfb moves Mf and the Mpz copies together, so the
    # pole-zero network cancels it and it has no row.
    detector = enc_shot(I_LEAK, TAU)
    i_mf = I_LEAK + I_PEDESTAL
    mf_shot = enc_shot(i_mf, TAU)
    mpz_shot = enc_shot(N_MPZ * i_mf / N_PZ**2, TAU)
    pedestal = enc_shot(I_PEDESTAL, TAU)

    # Add Mf flicker and the Mpz copies, referred by the charge gain N
    def reset_flicker_density(freq):
        return mf.gm**2 * mf.coefficient / freq**mf.alpha * (1 + N_MPZ / N_PZ**2)

    reset_flicker = enc_parallel_spectrum(reset_flicker_density, TAU)
    reset = quadrature(mf_shot, mpz_shot, pedestal, reset_flicker)
    details += [("reset", "Mf shot, leakage and pedestal", mf_shot),
                ("reset", f"Mpz shot, {N_MPZ} copies", mpz_shot),
                ("reset", "pedestal shot", pedestal),
                ("reset", "Mf and Mpz flicker", reset_flicker)]

    # M1
    m1_thermal, m1_flicker = m1_series_enc(m1, cf)

    # Refer the fold sources to the M1 gate. The cascode lines are left out, because
    # the sources below them degenerate the cascodes.
    fold_parts = []
    for fit in (sink, source):
        referred = (fit.gm / m1.gm) ** 2
        thermal = enc_series_white(total, fit.white * referred, TAU)
        flicker = enc_series_flicker(total, fit.coefficient * referred, fit.alpha, TAU)

        # Add the reference branch of a filtered mirror
        def line_density(freq, fit=fit, referred=referred):
            filtered = 1 / (1 + (freq / LINE_FILTER_HZ) ** 2)
            return LINE_FEED_FACTOR * MIRROR_RATIO * fit.voltage_density(freq) * filtered * referred

        line = enc_series_spectrum(total, line_density, TAU)
        name = fit.device.name
        details += [("fold", f"{name} thermal", thermal),
                    ("fold", f"{name} flicker", flicker),
                    ("fold", f"{name} bias line", line)]
        fold_parts += [thermal, flicker, line]
    fold = quadrature(*fold_parts)

    # Shaper
    shaper = shaper_noise()
    details += [("shaper", "R1 thermal", shaper.r1),
                ("shaper", "R2 thermal", shaper.r2),
                ("shaper", "OTA and follower", shaper.ota),
                ("shaper", "vref line", shaper.vref)]

    terms = {"detector": detector, "reset": reset, "m1_thermal": m1_thermal,
             "m1_flicker": m1_flicker, "fold": fold, "shaper": shaper.total}
    return Budget(terms, details, m1, cf)


def print_devices(fits, m1):
    say()
    say(f"{'device':<16}{'W/L (um)':>10}{'nf':>4}{'I (A)':>10}{'|Vgs| (V)':>10}{'Vds-Vdsat':>10}"
        f"{'gm (uS)':>9}{'Cgg (fF)':>10}{'Kf (V2F)':>11}{'alpha':>7}{'white (nV/rtHz)':>17}{'gamma':>7}")
    for fit in (m1, fits["sink"], fits["source"], fits["mf"]):
        device = fit.device
        size = f"{device.width:g}/{device.length:g}"
        say(f"{device.name:<16}{size:>10}{device.fingers:>4}{fit.current:>10.3g}{fit.gate_drive:>10.3f}"
            f"{fit.headroom:>10.3f}{fit.gm * 1e6:>9.3g}{fit.cgg * 1e15:>10.1f}{fit.kf:>11.3g}"
            f"{fit.alpha:>7.3f}{math.sqrt(fit.white) * 1e9:>17.1f}{fit.gamma:>7.2f}")

    # Compare the model's reset noise with 2qI
    mf = fits["mf"]
    i_mf = I_LEAK + I_PEDESTAL
    excess = mf.white * mf.gm**2 / (2 * Q * mf.current)
    say(f"Mf white drain noise in the kit's model is {excess:.2f} x 2qI, "
        f"worth {enc_shot(excess * i_mf, TAU):.1f} e against {enc_shot(i_mf, TAU):.1f} e")


def print_assumptions():
    say()
    say("Assumptions:")
    say(f"  OTA and follower: {OTA_DENSITY * 1e9:g} nV/rtHz white at the shaper input, "
        f"OTA unity gain at {OTA_UNITY_HZ / 1e6:g} MHz")
    say(f"  vref: {VREF_RESISTANCE / 1e6:g} MOhm line decoupled by {VREF_CAP * 1e12:g} pF")
    say(f"  vbn and vbp: 1:{MIRROR_RATIO} mirrors filtered at {LINE_FILTER_HZ / 1e3:g} kHz, "
        f"the reference branch feed as noisy as its diode")
    say(f"  M1 and sink drains at {M1_DRAIN:g} V, PMOS source |Vds| 0.3 V")
    say(f"  band: {BAND_LOW_HZ:g} Hz to {BAND_HIGH_HZ / 1e6:g} MHz")


def print_budget(budget):
    say()
    say(f"Noise budget at tt ({TEMP_C:g} C, {VDD:g} V), tau {TAU * 1e6:g} us, "
        f"C_T {c_total(budget.m1.cgg, budget.cf) * 1e15:.0f} fF")
    say(f"{'source':<34}{'limit (e)':>10}{'ENC (e)':>10}{'share':>8}")
    variance = budget.total**2
    for key in BUDGET_KEYS:
        value = budget.terms[key]
        say(f"{BUDGET_LABELS[key]:<34}{BUDGET_LIMITS[key]:>10.0f}{value:>10.1f}{value**2 / variance:>8.0%}")
        for group, label, part in budget.details:
            if group == key:
                say(f"  {label:<32}{'':>10}{part:>10.1f}")
    verdict = "met" if budget.total <= TOTAL_LIMIT else "exceeded"
    say(f"{'total in quadrature':<34}{TOTAL_LIMIT:>10.0f}{budget.total:>10.1f}   {verdict}")


# Passive corners

NUMBER = r"([-+]?[\d.]+(?:[Ee][-+]?\d+)?)"


def search(pattern, text, path, what):
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BudgetError(f"{path}: {what} not found")
    return match


def corner_param(text, name, path):
    """Value of `.param name = {nominal+corner_factor*delta}` at corner_factor = 1."""
    match = search(rf"^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}",
                   text, path, f"parameter {name}")
    return float(match.group(1)) + float(match.group(2))


def plain_param(text, name, path):
    match = search(rf"^\.param\s+{name}\s*=\s*{NUMBER}\s*$", text, path, f"parameter {name}")
    return float(match.group(1))


@dataclass
class ResistorModel:
    dw_offset: float
    dw_per_polycd: float
    narrow_slope: float
    narrow_knee: float
    weff_per_polycd: float
    leff_offset: float
    head_sheet: float
    head_width_offset: float
    head_length: float
    tc1: float
    tc2: float
    tnom: float


def resistor_model(folder):
    """Terms of the kit's res_high_po subcircuit."""
    path, text = kit_text(folder, "models_resistors.spice")
    block = search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", text, path,
                   "subcircuit sky130_fd_pr__res_high_po").group(0)
    dw = search(rf"rbody_dw\s*=\s*\{{\s*{NUMBER}\s*\+\s*sw_polycd\s*\*\s*{NUMBER}\s*\}}", block, path, "rbody_dw")
    weff = search(rf"weff\s*=\s*\{{\s*w\s*\+\s*rbody_dw\s*-\s*{NUMBER}\s*\*\s*max\(\s*{NUMBER}\s*-\s*w\s*,\s*0\s*\)"
                  rf"\s*\+\s*{NUMBER}\s*\*\s*sw_polycd\s*\}}", block, path, "weff")
    leff = search(rf"leff\s*=\s*\{{\s*l\s*\+\s*{NUMBER}\s*\}}", block, path, "leff")
    head_sheet = search(rf"rhead_ps\s*=\s*{NUMBER}", block, path, "rhead_ps")
    head = search(rf"^rhead\s+\S+\s+\S+\s+rhead_model\s+w\s*=\s*\{{\s*weff\s*\+\s*{NUMBER}\s*\}}\s+l\s*=\s*{NUMBER}",
                  block, path, "rhead instance")
    tc = search(rf"rbody_model.*?tc1\s*=\s*\{{(\w+)\}}\s*tc2\s*=\s*\{{(\w+)\}}\s*tnom\s*=\s*{NUMBER}",
                block, path, "body temperature coefficients")
    return ResistorModel(
        float(dw.group(1)), float(dw.group(2)),
        float(weff.group(1)), float(weff.group(2)), float(weff.group(3)),
        float(leff.group(1)), float(head_sheet.group(1)),
        float(head.group(1)), float(head.group(2)),
        plain_param(text, tc.group(1), path), plain_param(text, tc.group(2), path),
        float(tc.group(3)))


def resistor_value(model, sheet, head_factor, polycd, width, length, temp_c):
    """One res_high_po as the kit's subcircuit builds it; the head has no temperature term."""
    # Keep the kit's 2*sw_polycd term as written, although it adds metres to a width in um
    weff = (width + model.dw_offset + model.dw_per_polycd * polycd
            - model.narrow_slope * max(model.narrow_knee - width, 0.0) + model.weff_per_polycd * polycd)
    leff = length + model.leff_offset
    delta = temp_c - model.tnom
    body = sheet * leff / weff * (1 + model.tc1 * delta + model.tc2 * delta**2)
    head = model.head_sheet * head_factor * model.head_length / (weff + model.head_width_offset)
    return body + head


def mim_scale(folder):
    """Factor that turns sw_cap_mim_dw into um in the kit's MIM subcircuit."""
    path, text = kit_text(folder, "models_capacitors.spice")
    block = search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?^\.ends", text, path,
                   "subcircuit sky130_fd_pr__cap_mim_m3_1").group(0)
    scale = search(rf"wc\s*=\s*\{{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*{NUMBER}\s*\}}", block, path, "wc")
    search(rf"lc\s*=\s*\{{\s*l\s*\+\s*sw_cap_mim_dw\s*\*\s*{NUMBER}\s*\}}", block, path, "lc")
    search(r"carea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc", block, path, "carea")
    return float(scale.group(1))


def mim_value(ca, dw, scale, side):
    edge = side + dw * scale
    return ca * edge * edge


@dataclass
class CornerPassives:
    name: str
    resistance: float
    unit: float
    plate: float


def corner_passives(folder=None):
    """R1, the Cf unit and the C2 plate at each corner, from the kit files."""
    folder = continuous_folder() if folder is None else Path(folder)
    resistor = resistor_model(folder)
    scale = mim_scale(folder)
    length = None
    passives = {}
    for name, corner in CORNERS.items():
        res_path, res_text = kit_text(folder, f"parameters_res_{corner['res']}.spice")
        cap_path, cap_text = kit_text(folder, f"parameters_cap_{corner['cap']}.spice")
        fet_path, fet_text = kit_text(folder, f"parameters_fet_{corner['process']}.spice")
        sheet = corner_param(res_text, "sw_sky130_fd_pr__res_high_po_rs", res_path)
        head_factor = corner_param(res_text, "sw_poly_head_res", res_path)
        ca = corner_param(cap_text, "sw_cap_mim_ca", cap_path)
        dw = corner_param(cap_text, "sw_cap_mim_dw", cap_path)

        # Take sw_polycd from the FET parameters, where the kit defines it
        polycd = corner_param(fet_text, "sw_polycd", fet_path)

        def value(drawn):
            return resistor_value(resistor, sheet, head_factor, polycd, RES_WIDTH, drawn, corner["temp"])

        # Draw R1 once at tt and keep its length
        if length is None:
            length = (R1 - value(0.0)) / (value(1000.0) - value(0.0)) * 1000.0
        passives[name] = CornerPassives(name, value(length), mim_value(ca, dw, scale, CF_UNIT_SIDE),
                                        mim_value(ca, dw, scale, C2_PLATE_SIDE))
    return passives


def peaking_time(tau1, tau2):
    """Peak time of an impulse through CR and RC sections of tau1 and tau2."""
    if tau1 <= 0 or tau2 <= 0:
        raise BudgetError("time constants must be positive")
    if tau1 == tau2:
        return tau1
    return tau1 * tau2 * math.log(tau1 / tau2) / (tau1 - tau2)


def nearest_code(peaking_by_code, target=PEAKING_TT):
    """Trim code whose peaking time lies nearest the target."""
    if not peaking_by_code:
        raise BudgetError("no trim code to choose from")
    return min(peaking_by_code, key=lambda code: abs(peaking_by_code[code] - target))


def corner_table(passives):
    """Rows of corner, R, unit and plate ratios, tp at code 1, code and tp at that code."""
    tt = passives["tt"]
    rows = []
    for name, corner in passives.items():
        r_ratio = corner.resistance / tt.resistance
        tau1 = TAU * r_ratio * corner.unit / tt.unit
        tau2 = TAU * r_ratio * corner.plate / tt.plate
        relative = peaking_time(tau1, tau2) / TAU
        by_code = {code: PEAKING_TT * relative * scale / TRIM_SCALES[TT_CODE]
                   for code, scale in enumerate(TRIM_SCALES)}
        code = nearest_code(by_code)
        rows.append((name, r_ratio, corner.unit / tt.unit, corner.plate / tt.plate,
                     by_code[TT_CODE], code, by_code[code]))
    return rows


def print_corners(passives):
    tt = passives["tt"]
    say()
    say(f"Passives at tt: R1 {tt.resistance / 1e3:.1f} kOhm (res_high_po w={RES_WIDTH:g}), "
        f"Cf unit {tt.unit * 1e15:.2f} fF (w=l={CF_UNIT_SIDE:g}), C2 plate {tt.plate * 1e15:.1f} fF "
        f"(w=l={C2_PLATE_SIDE:g})")
    say(f"{'corner':<10}{'R':>9}{'Cf unit':>9}{'C2':>9}{'tp code 1 (us)':>16}{'code':>6}{'tp (us)':>9}")
    for name, r_ratio, unit, plate, nominal, code, trimmed in corner_table(passives):
        say(f"{name:<10}{r_ratio - 1:>+9.1%}{unit - 1:>+9.1%}{plate - 1:>+9.1%}"
            f"{nominal * 1e6:>16.3f}{code:>6}{trimmed * 1e6:>9.3f}")


# Noise bench comparison

def read_bench_log(path):
    """enc_e and each source's share from the log of the noise bench."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"noise bench log not found: {path}")
    wanted = {"enc_e": "total", **{f"share_{key}_e": key for key in BUDGET_KEYS}}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)\s*$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, key = match.group(1), wanted[match.group(1)]
        value = parse_number(match.group(2), f"{path} line {number}: {name}")
        if value < 0:
            raise BudgetError(f"{path} line {number}: {name} is negative")
        if key in values and values[key] != value:
            raise BudgetError(f"{path}: {name} appears twice with different values")
        values[key] = value
    missing = [name for name, key in wanted.items() if key not in values]
    if missing:
        raise BudgetError(f"{path}: no value for {', '.join(missing)}")
    return values


def compare_rows(terms, bench):
    """Rows of key, budget, bench, difference and relative difference."""
    rows = []
    total = quadrature(*(terms[key] for key in BUDGET_KEYS))
    for key in (*BUDGET_KEYS, "total"):
        planned = total if key == "total" else terms[key]
        difference = bench[key] - planned
        rows.append((key, planned, bench[key], difference, difference / planned))
    return rows


def print_compare(rows):
    say()
    say(f"{'source':<24}{'budget (e)':>11}{'.noise (e)':>11}{'diff (e)':>10}{'diff':>8}")
    for key, planned, measured, difference, relative in rows:
        label = "total" if key == "total" else BUDGET_LABELS[key]
        say(f"{label:<24}{planned:>11.1f}{measured:>11.1f}{difference:>+10.1f}{relative:>+8.0%}")


# Command line

def run_budget(workdir, m1_size, cf):
    if m1_size:
        candidates = [m1_candidate(*m1_size)]
    else:
        candidates = [m1_candidate(width, length) for width in M1_WIDTHS for length in M1_LENGTHS]
    fits = characterize(candidates + fold_devices(), workdir)
    m1 = size_m1(candidates, fits, cf)
    print_devices(fits, m1)
    return build_budget(fits, m1, cf)


def parse_size(text):
    try:
        width, length = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not W,L in um") from None
    if not (width > 0 and length > 0):
        raise argparse.ArgumentTypeError(f"'{text}' has a size that is not positive")
    return width, length


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enc.py", description="Noise budget of the charge channel.")
    parser.add_argument("command", nargs="?", choices=("budget", "compare"), default="budget")
    parser.add_argument("log", nargs="?", help="log of the noise bench, for compare")
    parser.add_argument("--m1", type=parse_size, metavar="W,L", help="use this M1 size in um instead of sizing it")
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a temporary folder)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        # Read the bench log before any run
        bench = None
        if args.command == "compare":
            if not args.log:
                raise BudgetError("compare needs the log of the noise bench")
            bench = read_bench_log(args.log)
            say(f"read {len(bench)} values from {args.log}")
        elif args.log:
            raise BudgetError("only compare reads a log")

        # Read the passives first, since C_T holds the Cf unit
        passives = corner_passives()
        cf = passives["tt"].unit
        if args.work:
            args.work.mkdir(parents=True, exist_ok=True)
            budget = run_budget(args.work, args.m1, cf)
        else:
            with tempfile.TemporaryDirectory(prefix="enc_") as workdir:
                budget = run_budget(workdir, args.m1, cf)

        print_assumptions()
        print_corners(passives)
        if bench is None:
            print_budget(budget)
        else:
            print_compare(compare_rows(budget.terms, bench))
    except BudgetError as error:
        print(f"enc.py: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
