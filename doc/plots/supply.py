#!/usr/bin/env python3
"""Supply rejection figure"""

import argparse
import math
import os
import sys

import numpy as np

from datasheet import PlotError, fail, new_figure, report, save

SCRIPT = "supply"
COLUMNS = ("frequency", "vdd_gain", "vdd_in_gain")
BAND_HZ = (1e3, 1e6)


def read_spectrum(path):
    """Return frequency, |out/vdd| and |out/vdd_in| from the file that the supply bench writes."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as table:
        lines = [line.split() for line in table.read().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise PlotError(f"{path}: the columns are not {' '.join(COLUMNS)}")

    rows = []
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise PlotError(f"{path} line {line_number}: {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {line_number}: not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {line_number}: not a finite number")
        if values[0] <= 0 or values[1] < 0 or values[2] < 0:
            raise PlotError(f"{path} line {line_number}: a frequency or a magnitude is negative")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the frequencies do not rise")
    if data[0, 0] > BAND_HZ[0] or data[-1, 0] < BAND_HZ[1]:
        raise PlotError(f"{path}: the sweep does not cover 1 kHz to 1 MHz")
    return data[:, 0], data[:, 1], data[:, 2]


def band_worst(frequency, gain):
    """Return the largest gain within 1 kHz to 1 MHz and its frequency."""
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-6)) & (frequency <= BAND_HZ[1] * (1 + 1e-6))
    index = np.flatnonzero(inside)[np.argmax(gain[inside])]
    return gain[index], frequency[index]


def draw(frequency, vdd_gain, vdd_in_gain, out_path):
    figure, axis = new_figure()
    axis.loglog(frequency, vdd_in_gain, color="tab:red", label="out / vdd_in (input branch)")
    axis.loglog(frequency, vdd_gain, color="tab:blue", label="out / vdd")
    axis.axvspan(*BAND_HZ, color="tab:grey", alpha=0.12, label="1 kHz to 1 MHz")
    axis.axhline(1.0, color="black", linestyle="--", linewidth=1, label="1 V/V")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|out / supply| (V/V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left", fontsize=9)
    save(figure, out_path, SCRIPT)


def main(argv):
    parser = argparse.ArgumentParser(description="Supply rejection of the channel against frequency")
    parser.add_argument("spectrum", help="supply_ac.txt from a run of the supply bench")
    parser.add_argument("out", nargs="?", default="doc/supply_rejection.png",
                        help="PNG to write (default doc/supply_rejection.png)")
    args = parser.parse_args(argv[1:])

    # Read the whole file before drawing
    try:
        report(SCRIPT, f"reading {args.spectrum}")
        frequency, vdd_gain, vdd_in_gain = read_spectrum(args.spectrum)
    except PlotError as error:
        return fail(SCRIPT, f"{error}; {args.out} was not drawn")

    for name, gain in (("vdd", vdd_gain), ("vdd_in", vdd_in_gain)):
        worst, where = band_worst(frequency, gain)
        report(SCRIPT, f"  largest |out/{name}| in the band: {worst:.3g} at {where / 1e3:.3g} kHz")
    draw(frequency, vdd_gain, vdd_in_gain, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
