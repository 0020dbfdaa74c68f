#!/usr/bin/env python3
"""Pulse at the corners"""

import argparse
import math
import os
import sys

import numpy as np

from datasheet import PlotError, fail, new_figure, report, save

SCRIPT = "pulse"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rc_low", "ff_hot_rc_high")
COLOURS = {
    "tt": "black",
    "ss_cold": "tab:blue",
    "ff_hot": "tab:red",
    "ss_cold_rc_low": "tab:cyan",
    "ff_hot_rc_high": "tab:orange",
}
HITS = ((3000, 60e-6), (30000, 90e-6))
HEADER = ["time", "out_v", "fb_v"]
SETTLE = 2e-6
BEFORE = 1e-6
AFTER = 10e-6
SOURCES = (
    ("channel_pulse.txt", "-", "transistors\n(extracted csa,\nschematic shaper and bias)"),
    ("model_pulse.txt", "--", "Verilog-A model"),
)


def read_pulse(path):
    """Return the time and out columns of an ngspice wrdata file headed time out_v fb_v."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    if lines[0] != HEADER:
        raise PlotError(f"{path}: the first line is {' '.join(lines[0])!r}, not {' '.join(HEADER)!r}")
    if len(lines) < 2:
        raise PlotError(f"{path} holds no data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number}: not a finite number: {' '.join(fields)}")
        rows.append(values)
    table = np.array(rows)
    time, out = table[:, 0], table[:, 1]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return time, out


def hit_response(time, out, start, path=""):
    """Return time from the hit in us and out above its level just before the hit in mV."""
    if time[0] > start - SETTLE or time[-1] < start + AFTER:
        raise PlotError(f"{path}: the waveform does not cover {(start - SETTLE) * 1e6:g} to "
                        f"{(start + AFTER) * 1e6:g} us")
    before = (time >= start - SETTLE) & (time < start)
    if np.count_nonzero(before) < 3:
        raise PlotError(f"{path}: fewer than three points in the {SETTLE * 1e6:g} us before the hit at "
                        f"{start * 1e6:g} us")
    baseline = float(np.mean(out[before]))

    # Widen the window by a picosecond, so a point on its edge is kept despite rounding
    window = (time >= start - BEFORE - 1e-12) & (time <= start + AFTER + 1e-12)
    return (time[window] - start) * 1e6, (out[window] - baseline) * 1e3, baseline


def read_corners(folder, corners):
    """Return {(corner, file name, charge): (time_us, delta_mv)} for every corner, source and hit."""
    curves = {}
    for corner in corners:
        for name, _, _ in SOURCES:
            path = os.path.join(folder, "spec", "model", corner, name)
            report(SCRIPT, f"reading {path}")
            time, out = read_pulse(path)
            for charge, start in HITS:
                time_us, delta_mv, baseline = hit_response(time, out, start, path)
                curves[(corner, name, charge)] = (time_us, delta_mv)
                report(SCRIPT, f"  {charge} e: baseline {baseline:.4f} V, peak {delta_mv.max():.2f} mV")
    return curves


def draw(curves, corners, out_path):
    figure, axes = new_figure(ncols=2)
    for axis, (charge, _) in zip(axes, HITS):
        for corner in corners:
            for name, style, _ in SOURCES:
                time_us, delta_mv = curves[(corner, name, charge)]
                axis.plot(time_us, delta_mv, style, color=COLOURS.get(corner, "grey"), linewidth=1.2)
        axis.set_xlim(-BEFORE * 1e6, AFTER * 1e6)
        axis.set_xlabel("time from the hit (us)")
        axis.text(0.97, 0.96, f"{charge} e", transform=axis.transAxes, ha="right", va="top", fontsize=11)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("out minus its level before the hit (mV)")

    # Name the corners by colour and the sources by line style
    corner_lines = [axes[0].plot([], [], "-", color=COLOURS.get(corner, "grey"), label=corner)[0]
                    for corner in corners]
    axes[0].legend(handles=corner_lines, loc="center right", fontsize=9, frameon=False)
    source_lines = [axes[1].plot([], [], style, color="grey", label=label)[0] for _, style, label in SOURCES]
    axes[1].legend(handles=source_lines, loc="center right", fontsize=9, frameon=False)
    save(figure, out_path, SCRIPT)


def main(argv):
    parser = argparse.ArgumentParser(description="Output pulse of the transistors and the model at the corners")
    parser.add_argument("folder", nargs="?", default="build/plots/model",
                        help="output folder of signoff sim for the model bench (default build/plots/model)")
    parser.add_argument("out", nargs="?", default="doc/pulse_corners.png",
                        help="PNG to write (default doc/pulse_corners.png)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners (default all five)")
    args = parser.parse_args(argv[1:])
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]

    # Read every file before drawing
    try:
        if not corners:
            raise PlotError("no corner given")
        curves = read_corners(args.folder, corners)
    except PlotError as error:
        return fail(SCRIPT, f"{error}; {args.out} was not drawn")

    draw(curves, corners, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
