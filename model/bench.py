#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import (ELECTRON, FitError, fit_admittance, fit_compression,  # noqa: E402
                 fit_input_noise, fit_preamp, fit_shaper, peak_error_pct, pulse_peaks,
                 read_table)

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "channel.osdi"

HITS = [(60e-6, 85e-6), (90e-6, 110e-6)]
LEAKAGE_SWEEP_NA = [0.1, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 4, 5]


def stimulus(scale):
    """Detector hits at 60 and 90 us, scaled by a SPICE expression, with unit AC current."""
    small = f"{{{scale}*26.7n}}"
    large = f"{{{scale}*267n}}"
    return (f"isig det in dc 0 ac 1 pwl(0 0 60u 0 60.002u {small} 60.018u {small} 60.02u 0\n"
            f"+ 90u 0 90.002u {large} 90.018u {large} 90.02u 0)")

# Fit bands
# The preamplifier is fitted well below its loop bandwidth, the shaper and the
# noise over the band that the CR-RC weights.
CONDUCTANCE_BAND = (2e3, 30e3)
CAPACITANCE_BAND = (10e3, 1e6)
LAG_BAND = (30e3, 1e6)
SHAPER_BAND = (1e3, 3e6)
SERIES_NOISE_BAND = (3e3, 1e6)
PARALLEL_NOISE_BAND = (3e3, 30e3)
SHAPER_NOISE_BAND = (30e3, 1e6)
COMPRESSION_SPAN = 0.5

# Block stimuli
SWEEP_SPAN = 0.15
EXTRA_DETECTOR = 0.2e-12
EXTRA_LEAKAGE = 0.5e-9
LARGE_LEAKAGE = 20e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# The block decks hold pz at the reference level, where the shaper keeps it
HOLD_PZ = """* KLU breaks .noise
.options klu=0

.control
set wr_singlescale
set wr_vecnames
op
let vref_level = v(vref)
alter vpz dc = $&vref_level
op"""


def input_noise(output, source, path):
    """Control lines that write the input-referred noise density in A^2/Hz or V^2/Hz."""
    return (f"noise {output} {source} dec 20 10 100meg\n"
            "setplot previous\n"
            "let density = inoise_spectrum * inoise_spectrum\n"
            f"wrdata {path} density")


class BenchError(Exception):
    pass


def log(message):
    print(f"model bench: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def bench_default(path, pattern):
    match = re.search(pattern, (ROOT / path).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{path} holds no match for {pattern}")
    return spice_number(match.group(1))


def read_values(path, names):
    values = {}
    text = Path(path).read_text()
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{path} prints no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise BenchError(f"{path} prints {name} = {found[-1]}") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{path} prints {name} = {found[-1]}")
    return values


def run_spice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    output = run_dir / f"{name}.log"
    deck.write_text(text)
    log(f"running {deck.name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", output.name], cwd=run_dir,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = output.read_text(errors="replace") if output.exists() else ""
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "doAnalyses" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed: {'; '.join(errors[:3]) or result.returncode}")
    return output


def channel_subckt():
    lines = (ROOT / "circuits" / "channel.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def block_header(corner):
    return f""".include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/benches/detector.spice
"""


# Transistor channel: trim search, both hits, ENC
def run_channel(run_dir, corner):
    text = f"""* Channel against the model
{block_header(corner)}
{channel_subckt()}
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/trim.spice

* 3000 e at 60 us and 30000 e at 90 us, off during the trim search
{stimulus("hit")}

.control
tran 20n 110u 0 20n
set wr_singlescale
set wr_vecnames
let out_v = v(out)
let fb_v = v(xch.fb)
wrdata channel_pulse.txt out_v fb_v
echo "channel_bit0 = $&bit0"
echo "channel_bit1 = $&bit1"

* Leave no plot behind, as the trim search does, for the ENC control
destroy all
.endc

.include {ROOT}/benches/enc.spice
.end
"""
    output = run_spice(run_dir, "channel", text)
    values = read_values(output, ["code", "channel_bit0", "channel_bit1", "noise_gain_mv_fc"])
    if values["code"] < 0:
        raise BenchError("the trim search found no pulse at any code")
    enc = re.findall(r"^enc_e = (\S+)\s*$", output.read_text(), re.MULTILINE)
    values["enc_e"] = float(enc[-1]) if enc else None
    pulse = read_table(run_dir / "channel_pulse.txt", ["time", "out_v"])
    values["peaks"] = pulse_peaks(pulse["time"], pulse["out_v"], HITS)
    return values


# Preamplifier with its real bias, shaper input held at vref
def run_csa(run_dir, corner, leakage):
    text = f"""* Preamplifier block
{block_header(corner)}
vdd vdd 0 dc {{vdd}}
vdd_in vdd_in 0 dc {{vdd}}
vtest test_in 0 dc 0
xbias vdd_in vdd 0 vbp vcp vcn vbn vsf vfb vref vota vped bias
xcsa in fb fb pz test_in vdd_in vdd 0 vbp vcp vcn vbn vsf vfb vped csa
vdet det 0 2.5
xdet in det detector ileak={leakage}
cextra in det 1e-18
iextra det in dc 0
isig det in dc 0 ac 1
vpz pz 0 dc 0.85
hsense sense 0 vpz 1

{HOLD_PZ}
let pz_current = i(vpz)
let vin_rest = v(in)
let vfb_rest = v(fb)
let vpz_rest = v(pz)
echo "csa_vpz_rest = $&vpz_rest"
echo "csa_vin_rest = $&vin_rest"
echo "csa_vfb_rest = $&vfb_rest"
echo "csa_pz_current = $&pz_current"

* Step the leakage for the reset's slope
alter iextra dc = {EXTRA_LEAKAGE}
op
let pz_current = i(vpz)
let vfb_step = v(fb)
echo "csa_vfb_step = $&vfb_step"
echo "csa_pz_current_step = $&pz_current"

* Raise the reset current towards that of a full-scale hit
alter iextra dc = {LARGE_LEAKAGE}
op
let pz_current = i(vpz)
echo "csa_pz_current_large = $&pz_current"
ac dec 20 10 100meg
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
wrdata csa_ac_large.txt fb_re fb_im
alter iextra dc = 0

* Measure the small-signal response
ac dec 20 10 100meg
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let in_re = real(v(in))
let in_im = imag(v(in))
let pz_re = real(v(sense))
let pz_im = imag(v(sense))
wrdata csa_ac.txt fb_re fb_im in_re in_im pz_re pz_im

* Measure the admittance at pz
alter isig acmag = 0
alter vpz acmag = 1
ac dec 20 10 100meg
let ypz_re = real(-v(sense))
let ypz_im = imag(-v(sense))
wrdata csa_pz_ac.txt ypz_re ypz_im
alter vpz acmag = 0
alter isig acmag = 1

* Refer the noise to the input at two detector capacitances
{input_noise("v(sense)", "isig", "csa_noise_a.txt")}
alter cextra = {EXTRA_DETECTOR}
{input_noise("v(sense)", "isig", "csa_noise_b.txt")}
.endc
.end
"""
    output = run_spice(run_dir, "csa", text)
    values = read_values(output, ["csa_vpz_rest", "csa_vin_rest", "csa_vfb_rest", "csa_pz_current",
                                  "csa_vfb_step", "csa_pz_current_step",
                                  "csa_pz_current_large"])
    names = ["frequency", "fb_re", "fb_im", "in_re", "in_im", "pz_re", "pz_im"]
    ac = read_table(run_dir / "csa_ac.txt", names)
    pz_ac = read_table(run_dir / "csa_pz_ac.txt", ["frequency", "ypz_re", "ypz_im"])
    if not np.array_equal(ac["frequency"], pz_ac["frequency"]):
        raise BenchError("the two AC runs differ in frequency")
    cdet = bench_default("benches/detector.spice", r"cdet=(\S+)$")
    preamp = fit_preamp(ac["frequency"], ac["fb_re"] + 1j * ac["fb_im"],
                        ac["in_re"] + 1j * ac["in_im"], ac["pz_re"] + 1j * ac["pz_im"],
                        pz_ac["ypz_re"] + 1j * pz_ac["ypz_im"], cdet, CONDUCTANCE_BAND,
                        CAPACITANCE_BAND, LAG_BAND)
    noise_a = read_table(run_dir / "csa_noise_a.txt", ["frequency", "density"])
    noise_b = read_table(run_dir / "csa_noise_b.txt", ["frequency", "density"])
    if not np.array_equal(noise_a["frequency"], noise_b["frequency"]):
        raise BenchError("the two noise runs differ in frequency")
    noise = fit_input_noise(noise_a["frequency"], noise_a["density"], noise_b["density"],
                            cdet, cdet + EXTRA_DETECTOR, preamp["cin"] + preamp["cf"],
                            SERIES_NOISE_BAND, PARALLEL_NOISE_BAND)
    large = read_table(run_dir / "csa_ac_large.txt", ["frequency", "fb_re", "fb_im"])
    large_g, _ = fit_admittance(large["frequency"], -1 / (large["fb_re"] + 1j * large["fb_im"]),
                                CONDUCTANCE_BAND, CAPACITANCE_BAND)
    reset = reset_law(values, preamp, ac["frequency"], -1 / (ac["fb_re"] + 1j * ac["fb_im"]),
                      large_g)
    return values, preamp, reset, noise


# Shaper with its real bias at the trimmed code, input held at vref
def run_shaper(run_dir, corner, bit0, bit1):
    text = f"""* Shaper block
{block_header(corner)}
vdd vdd 0 dc {{vdd}}
vdd_in vdd_in 0 dc {{vdd}}
vtp0 tp0 0 dc {{vdd*{bit0:g}}}
vtp1 tp1 0 dc {{vdd*{bit1:g}}}
xbias vdd_in vdd 0 vbp vcp vcn vbn vsf vfb vref vota vped bias
xshaper pz sum sum out vref vota tp0 tp1 vdd 0 shaper
cload out 0 0.5p
vpz pz 0 dc 0.85 ac 1

{HOLD_PZ}
let vsum = v(sum)
echo "shaper_vsum = $&vsum"

* Sweep the held input down until out nears the supply
let sweep_start = v(pz)
let sweep_stop = sweep_start - {SWEEP_SPAN}
dc vpz $&sweep_start $&sweep_stop -1m
let out_v = v(out)
let r1_i = -i(vpz)
wrdata shaper_dc.txt out_v r1_i

* Measure the transfer from R1 current to out
ac dec 20 10 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let r1_re = real(-i(vpz))
let r1_im = imag(-i(vpz))
wrdata shaper_ac.txt out_re out_im r1_re r1_im

* Refer the shaper noise to the held input
{input_noise("v(out)", "vpz", "shaper_noise.txt")}
.endc
.end
"""
    output = run_spice(run_dir, "shaper", text)
    values = read_values(output, ["shaper_vsum"])
    ac = read_table(run_dir / "shaper_ac.txt",
                    ["frequency", "out_re", "out_im", "r1_re", "r1_im"])
    shaper = fit_shaper(ac["frequency"], ac["out_re"] + 1j * ac["out_im"],
                        ac["r1_re"] + 1j * ac["r1_im"], *SHAPER_BAND)
    noise = read_table(run_dir / "shaper_noise.txt", ["frequency", "density"])
    band = (noise["frequency"] >= SHAPER_NOISE_BAND[0]) & (noise["frequency"] <= SHAPER_NOISE_BAND[1])
    values["shaper_noise"] = float(np.mean(noise["density"][band])) / shaper["r1"] ** 2
    sweep = read_table(run_dir / "shaper_dc.txt", ["v-sweep", "out_v", "r1_i"])
    shaper.update(fit_compression(sweep["out_v"] - sweep["out_v"][0],
                                  -shaper["r2"] * (sweep["r1_i"] - sweep["r1_i"][0]),
                                  COMPRESSION_SPAN))
    return values, shaper


def reset_law(csa, preamp, freq, admittance, large_g):
    """Solve the reset's rest current, slope and gate coupling.

    The leakage step moves the reset current by a known amount, and Mpz
    reports it scaled by the DC ratio. The band conductance is lower than
    I / (n UT), because fb couples onto the filtered gate line through the
    gate capacitance of every stack, and the coupling fades below the filter's
    corner.
    """
    shift = csa["csa_vfb_rest"] - csa["csa_vfb_step"]
    ratio = (csa["csa_pz_current_step"] - csa["csa_pz_current"]) / -EXTRA_LEAKAGE
    if shift <= 0 or ratio <= 0:
        raise BenchError("fb or the Mpz current does not follow a leakage step")
    current = -csa["csa_pz_current"] / ratio
    slope = shift / math.log1p(EXTRA_LEAKAGE / current)
    conductance = current / slope
    coupling = 1 - preamp["reset_g"] / conductance
    if not 0 <= coupling < 1:
        raise BenchError(f"the gate coupling comes out at {coupling:.3g}")
    middle = preamp["reset_g"] + (conductance - preamp["reset_g"]) / 2
    above = np.nonzero(admittance.real < middle)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError("the reset conductance does not fall across the gate filter's corner")
    corner = freq[above[0]]

    # Take the growth of the band conductance with current up to full scale
    large_current = -csa["csa_pz_current_large"] / ratio
    exponent = math.log(large_g / preamp["reset_g"]) / math.log(large_current / current)
    if not 0 < exponent < 0.99:
        raise BenchError(f"the reset conductance grows as the current to the power {exponent:.3g}")
    return {"ireset": current, "nut": slope, "coupling": coupling,
            "tau_gate": 1 / (2 * math.pi * corner), "npz_dc": ratio,
            "conductance_exponent": exponent}


def model_parameters(leakage, csa, preamp, reset, input_noise, shaper_values, shaper):
    current = reset["ireset"]
    pedestal = current - leakage
    if pedestal < 0:
        raise BenchError(f"the reset carries {current:.3g} A, less than the leakage")
    shot = 2 * ELECTRON
    excess = (input_noise["parallel"] - shot * leakage) / (shot * current)
    if excess < 0:
        raise BenchError("the noise fit leaves a negative reset excess")
    return {
        "ileak": leakage,
        "ipedestal": pedestal,
        "ireset": current,
        "nut": reset["nut"],
        "conductance_exponent": reset["conductance_exponent"],
        "reset_excess": excess,
        "coupling": reset["coupling"],
        "tau_stack": preamp["tau_stack"],
        "tau_gate": reset["tau_gate"],
        "cf": preamp["cf"],
        "cin": preamp["cin"],
        "gain": preamp["gain"],
        "tau_amp": preamp["tau_amp"],
        "vin_rest": csa["csa_vin_rest"],
        "vfb_rest": csa["csa_vfb_rest"],
        "c1": preamp["c1"],
        "npz": preamp["npz"],
        "gpz": preamp["gpz"],
        "cpz": preamp["cpz"],
        "vpz_rest": csa["csa_vpz_rest"],
        "r1": shaper["r1"],
        "r2": shaper["r2"],
        "tau2": shaper["tau2"],
        "tau3": shaper["tau3"],
        "tau_zero": shaper["tau_zero"],
        "compression2": shaper["compression2"],
        "compression3": shaper["compression3"],
        "vsum": shaper_values["shaper_vsum"],
        "series_white": input_noise["white"],
        "series_flicker": input_noise["flicker"],
        "flicker_exponent": input_noise["exponent"],
        "shaper_noise": shaper_values["shaper_noise"],
    }


def model_card(parameters, **changes):
    merged = dict(parameters, **changes)
    text = " ".join(f"{name}={value:.6e}" for name, value in merged.items())
    return f".model channel_params channel_model {text}"


def run_model(run_dir, name, parameters, temperature, pulse_file=None, **changes):
    cdet = bench_default("benches/detector.spice", r"cdet=(\S+)$")
    write = (f"let out_v = v(out)\nlet fb_v = v(nchannel#fb)\nwrdata {pulse_file} out_v fb_v"
             if pulse_file else "")
    text = f"""* Channel model
.temp {temperature}
{model_card(parameters, **changes)}
nchannel in out 0 channel_params
vdet det 0 2.5
cdet in det {cdet:g}
{stimulus("1")}

.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
op
let out_rest = v(out)
echo "model_out_rest_v = $&out_rest"
tran 20n 110u 0 20n
{write}
let rest = (time gt 58u) * (time lt 59.99u)
let base = mean(v(out) * rest) / mean(rest)
let small = (time gt 60u) * (time lt 85u)
let small_peak = vecmax((v(out) - base) * small)
echo "model_small_peak_v = $&small_peak"
noise v(out) isig dec 20 10 100meg 1
print onoise_total onoise_total_nchannel_leakage onoise_total_nchannel_reset
print onoise_total_nchannel_series_white onoise_total_nchannel_series_flicker
print onoise_total_nchannel_shaper
.endc
.end
"""
    output = run_spice(run_dir, name, text)
    values = read_values(output, ["model_out_rest_v", "model_small_peak_v", "onoise_total"])
    parts = {}
    for part in ["leakage", "reset", "series_white", "series_flicker", "shaper"]:
        parts[part] = read_values(output, [f"onoise_total_nchannel_{part}"])[
            f"onoise_total_nchannel_{part}"]
    volts_per_electron = values["model_small_peak_v"] / 3000
    if volts_per_electron <= 0:
        raise BenchError(f"{name} gives no pulse")
    values["enc_e"] = values["onoise_total"] / volts_per_electron
    values["parts"] = {part: noise / volts_per_electron for part, noise in parts.items()}
    return values


def leakage_tag(nanoamps):
    return f"{nanoamps:g}".replace(".", "p") + "na"


def corner_from_environment():
    corner = {}
    for key in ["corner", "dir", "header", "netlist", "temp", "vdd"]:
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise BenchError(f"SIGNOFF_{key.upper()} is not set; run through signoff")
        corner[key] = value
    return corner


def main():
    corner = corner_from_environment()
    run_dir = Path(corner["dir"])
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    default_leakage = bench_default("benches/fixture.spice", r"ileak=(\S+)")
    leakage = spice_number(os.environ.get("SIGNOFF_ILEAK") or f"{default_leakage}")
    log(f"corner {corner['corner']}, leakage {leakage:g} A")

    # Characterise the transistors
    channel = run_channel(run_dir, corner)
    csa, preamp, reset, input_noise = run_csa(run_dir, corner, leakage)
    shaper_values, shaper = run_shaper(run_dir, corner, channel["channel_bit0"],
                                       channel["channel_bit1"])
    parameters = model_parameters(leakage, csa, preamp, reset, input_noise, shaper_values, shaper)
    (run_dir / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.6e}\n" for name, value in parameters.items()))

    # Compare the model with the transistors
    model = run_model(run_dir, "model", parameters, corner["temp"], pulse_file="model_pulse.txt")
    pulse = read_table(run_dir / "model_pulse.txt", ["time", "out_v"])
    model_peaks = pulse_peaks(pulse["time"], pulse["out_v"], HITS)
    error = peak_error_pct(channel["peaks"], model_peaks)

    # Sweep the model's ENC over leakage
    sweep = {}
    for nanoamps in LEAKAGE_SWEEP_NA:
        sweep[nanoamps] = run_model(run_dir, f"model_{leakage_tag(nanoamps)}", parameters,
                                    corner["temp"], ileak=nanoamps * 1e-9)

    print(f"code = {channel['code']:g}")
    print(f"channel_small_peak_mv = {1e3 * channel['peaks'][0]:.4f}")
    print(f"channel_large_peak_mv = {1e3 * channel['peaks'][1]:.4f}")
    print(f"model_small_peak_mv = {1e3 * model_peaks[0]:.4f}")
    print(f"model_large_peak_mv = {1e3 * model_peaks[1]:.4f}")
    if channel["enc_e"] is None:
        print("channel ENC not printed, see channel.log")
    else:
        print(f"channel_enc_e = {channel['enc_e']:.2f}")
    print(f"model_enc_e = {model['enc_e']:.2f}")
    for part, value in model["parts"].items():
        print(f"model_enc_{part}_e = {value:.2f}")
    for nanoamps, values in sweep.items():
        tag = leakage_tag(nanoamps)
        print(f"model_enc_e_{tag} = {values['enc_e']:.2f}")
        print(f"model_out_rest_v_{tag} = {values['model_out_rest_v']:.4f}")
    for name in ["cf", "c1", "npz", "ireset", "nut", "coupling", "r1", "r2", "tau2", "tau3"]:
        print(f"model_{name} = {parameters[name]:.4e}")
    print(f"peak_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
