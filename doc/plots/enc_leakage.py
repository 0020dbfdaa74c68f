#!/usr/bin/env python3
"""ENC against detector leakage"""

import argparse
import os
import sys
from pathlib import Path

from datasheet import PlotError, fail, new_figure, report, save
from matplotlib.ticker import NullFormatter

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import leakage_table  # noqa: E402

SCRIPT = "enc_leakage"
CORNERS = ("tt", "ss_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue"}
MARKERS = {"tt": "o", "ss_cold": "s"}
LIMIT_E = 200.0
AXIS_NA = (0.1, 5.0)
Y_CAP_E = 500.0


def transistor_points(root, corners, leakages):
    """Return {corner: [(leakage_na, enc_e)]} from the noise runs, without the 0 nA point.

    A run whose bench declined the ENC because its operating point did not
    match the powered-up state gives (leakage_na, message) in the second dict.
    """
    points = {}
    declined = {}
    for corner in corners:
        points[corner] = []
        declined[corner] = []
        for leakage in leakages:
            if leakage <= 0:
                report(SCRIPT, f"leaving out {corner} at 0 nA, which a log axis cannot show")
                continue
            try:
                folder = leakage_table.run_folder(root, "noise", corner, leakage)
                path = os.path.join(folder, "run.log")
                report(SCRIPT, f"reading {path}")
                enc = leakage_table.read_enc(path)
            except leakage_table.LogError as error:
                raise PlotError(str(error)) from None
            if isinstance(enc, str):
                report(SCRIPT, f"{corner} at {leakage * 1e9:g} nA: no enc_e, the bench printed: {enc}; "
                               f"drawn as a cross on the axis")
                declined[corner].append((leakage * 1e9, enc))
                continue
            points[corner].append((leakage * 1e9, enc))
    return points, declined


def model_curve(folder, corner):
    """Return [(leakage_na, enc_e)] of the model's sweep at one corner, in rising leakage."""
    path = os.path.join(folder, corner, "command.log")
    report(SCRIPT, f"reading {path}")
    names = [f"model_enc_e_{tag}" for tag in leakage_table.MODEL_TAGS]
    try:
        figures = leakage_table.read_figures(path, names)
        curve = sorted((leakage_table.model_tag_na(tag), figures[f"model_enc_e_{tag}"])
                       for tag in leakage_table.MODEL_TAGS)
    except leakage_table.LogError as error:
        raise PlotError(str(error)) from None
    for leakage, enc in curve:
        if enc <= 0:
            raise PlotError(f"{path}: the model's ENC at {leakage:g} nA is not positive: {enc}")
    return curve


def draw(points, curves, corners, out_path, declined=None):
    figure, axis = new_figure()
    values = [enc for corner in corners for _, enc in points[corner] + curves[corner]] + [LIMIT_E]
    top = min(Y_CAP_E, 1.1 * max(values))
    for corner in corners:
        colour = COLOURS.get(corner, "grey")
        leakage, enc = zip(*curves[corner])
        axis.plot(leakage, enc, "-", color=colour, linewidth=1.5, label=f"{corner}, Verilog-A model")
        shown = [(leakage, enc) for leakage, enc in points[corner] if enc <= top]
        if not shown:
            raise PlotError(f"no transistor point of {corner} to draw")
        axis.plot(*zip(*shown), MARKERS.get(corner, "^"), color=colour, markersize=7, linestyle="none",
                  clip_on=False, label=f"{corner}, transistors (extracted csa, schematic shaper and bias)")

        # Mark a point above the axis at its edge, with its value
        for leakage, enc in points[corner]:
            if enc > top:
                report(SCRIPT, f"{corner} at {leakage:g} nA: {enc:.1f} e lies above {top:g} e, "
                               f"so it is drawn as an arrow at the top edge")
                axis.plot(leakage, top, "^", color=colour, markersize=8, clip_on=False)
                axis.annotate(f"{enc:.0f} e", (leakage, top), xytext=(-6, -4), textcoords="offset points",
                              ha="right", va="top", color=colour, fontsize=9)
    # Mark the leakages where the bench gave no ENC
    marked = False
    for corner in corners:
        for leakage, _ in (declined or {}).get(corner, []):
            label = None if marked else "no ENC: operating point differs from the powered-up state"
            axis.plot(leakage, 0, "x", color=COLOURS.get(corner, "grey"), markersize=9, mew=2,
                      clip_on=False, linestyle="none", label=label)
            marked = True
    axis.axhline(LIMIT_E, color="tab:red", linestyle="--", linewidth=1.2, label=f"specification limit, {LIMIT_E:g} e")

    axis.set_xscale("log")
    axis.set_xlim(*AXIS_NA)
    axis.set_xticks([0.1, 0.2, 0.5, 1, 2, 5], labels=["0.1", "0.2", "0.5", "1", "2", "5"])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("detector leakage (nA)")
    axis.set_ylim(0, top)
    axis.set_ylabel("ENC (e rms)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left", fontsize=9)
    save(figure, out_path, SCRIPT)


def main(argv):
    parser = argparse.ArgumentParser(description="ENC of the transistors and the model against detector leakage")
    parser.add_argument("folder", nargs="?", default="build/leakage",
                        help="output folder of make leakage (default build/leakage)")
    parser.add_argument("out", nargs="?", default="doc/enc_leakage.png",
                        help="PNG to write (default doc/enc_leakage.png)")
    args = parser.parse_args(argv[1:])

    # Read every run before drawing
    try:
        leakages = [leakage_table.amperes(text) for text in leakage_table.LEAKAGES.split(",")]
        points, declined = transistor_points(args.folder, CORNERS, leakages)
        model_folder = os.path.join(args.folder, "model", "spec", "model")
        curves = {corner: model_curve(model_folder, corner) for corner in CORNERS}
    except (PlotError, leakage_table.LogError) as error:
        return fail(SCRIPT, f"{error}; {args.out} was not drawn")

    for corner in CORNERS:
        shown = ", ".join(f"{leakage:g} nA {enc:.1f} e" for leakage, enc in points[corner])
        report(SCRIPT, f"{corner} transistors: {shown}")
    draw(points, curves, CORNERS, args.out, declined)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
