#!/usr/bin/env python3
"""Noise shares by source"""

import math
import os
import re
import sys

ELECTRON = 1.602177e-19
SOURCE_TAGS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs", "thermal", "shot"}
KEYS = ("detector", "reset", "m1_thermal", "m1_flicker", "fold", "shaper", "bench")

# ordered: the first pattern that matches a device path wins
GROUPS = (
    (r"\.xdet\.|^d\.xdet", "detector"),
    (r"xch\.xcsa\.xm1\.", "m1"),
    (r"xch\.xcsa\.(xmf(_[ab])?|xmpz\d+[ab]?|xmped|xmk\w*)\.", "reset"),
    (r"xch\.xcsa\.(xmsf|xmsfb)\.", "shaper"),
    (r"xch\.xcsa\.", "fold"),
    (r"xch\.xbias\.", "fold"),
    (r"xch\.xshaper\.", "shaper"),
)


class NoiseError(Exception):
    pass


def read_raw(path):
    """Return {name: value} of a one-point ASCII rawfile."""
    if not os.path.isfile(path):
        raise NoiseError(f"no noise rawfile at {path}")
    with open(path, encoding="utf-8", errors="replace") as raw:
        text = raw.read()
    if "Variables:" not in text or "Values:" not in text:
        raise NoiseError(f"{path} is not an ASCII rawfile")
    head, body = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
    fields = body.split()
    if not names or len(fields) != len(names) + 1:
        raise NoiseError(f"{path}: {len(names)} variables but {len(fields) - 1} values")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{path}: garbled value {field!r} for {name}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: bad value {field!r} for {name}")
        values[re.sub(r"^[vi]\((.*)\)$", r"\1", name)] = value
    return values


def read_gain(path):
    """Return the conversion gain in V/C from the noise_gain_mv_fc line of a run log."""
    if not os.path.isfile(path):
        raise NoiseError(f"no run log at {path}")
    found = []
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = re.match(r"\s*noise_gain_mv_fc\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise NoiseError(f"garbled gain line: {line.strip()}") from None
    if len(found) != 1 or not found[0] > 0:
        raise NoiseError(f"expected one positive noise_gain_mv_fc in {path}, found {found}")
    return found[0] * 1e12


def group_of(device):
    for pattern, key in GROUPS:
        if re.search(pattern, device):
            return key
    return "bench"


def shares(values, gain):
    """Group the output noise by source; return ({key: electrons}, total electrons)."""
    if "onoise_total" not in values:
        raise NoiseError("onoise_total is missing")
    power = dict.fromkeys(KEYS, 0.0)
    flicker_m1 = 0.0
    for name, value in values.items():
        match = re.match(r"onoise_total[._](.+)$", name)
        if not match:
            continue
        path = match.group(1)
        tag = re.split(r"[._]", path)[-1]
        if tag in SOURCE_TAGS:
            if tag == "1overf" and group_of(path) == "m1":
                flicker_m1 += value ** 2
            continue
        key = group_of(path + ".")
        if key == "m1":
            power["m1_thermal"] += value ** 2
        else:
            power[key] += value ** 2
    if flicker_m1 > power["m1_thermal"] * (1 + 1e-9):
        raise NoiseError("input device flicker exceeds its total")
    power["m1_thermal"] = max(power["m1_thermal"] - flicker_m1, 0.0)
    power["m1_flicker"] = flicker_m1
    total = values["onoise_total"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed - total) > 0.02 * total:
        raise NoiseError(f"sources add up to {summed:.4g} V but onoise_total is {total:.4g} V")
    scale = 1.0 / (gain * ELECTRON)
    return {key: math.sqrt(p) * scale for key, p in power.items()}, total * scale


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_shares: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"noise_shares: reading {folder}")
    try:
        gain = read_gain(os.path.join(folder, "run.log"))
        by_source, total = shares(read_raw(os.path.join(folder, "noise_parts.raw")), gain)
    except NoiseError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for key in KEYS:
        print(f"share_{key}_e = {by_source[key]:.4g}")
    print(f"noise_shares: sources add up to {total:.4g} e")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
