#!/usr/bin/env python3
"""Noise budget against .noise"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from datasheet import PlotError, fail, new_figure, report, save

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "budget"))
import enc  # noqa: E402

SCRIPT = "noise_budget"
HEADER = re.compile(r"^source\s+budget \(e\)\s+\.noise \(e\)\s+diff \(e\)\s+diff\s*$")
ROW = re.compile(r"^(\S.*?)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$")
LABELS = [enc.BUDGET_LABELS[key] for key in enc.BUDGET_KEYS] + ["total"]

# Each printed figure is rounded to 0.1 e, so the printed difference can be off by 0.15 e
ROUNDING_E = 0.15


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line_number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {line_number}: not a finite number: {text!r}")
    return value


def read_compare(path):
    """Return {label: (budget_e, noise_e)} from the table that make noise-compare saves."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as log:
        lines = log.read().splitlines()
    if not any(line.strip() for line in lines):
        raise PlotError(f"{path} is empty")
    headers = [index for index, line in enumerate(lines) if HEADER.match(line)]
    if not headers:
        raise PlotError(f"{path} holds no table of budget against .noise")
    if len(headers) > 1:
        raise PlotError(f"{path} holds {len(headers)} tables of budget against .noise")

    # Read the rows up to the first blank line
    rows = {}
    for index in range(headers[0] + 1, len(lines)):
        line = lines[index]
        if not line.strip():
            break
        line_number = index + 1
        match = ROW.match(line)
        if not match:
            raise PlotError(f"{path} line {line_number}: garbled row: {line.strip()}")
        label = match.group(1)
        if label not in LABELS:
            raise PlotError(f"{path} line {line_number}: unknown source {label!r}")
        if label in rows:
            raise PlotError(f"{path} line {line_number}: {label} appears twice")
        budget, noise, difference = (number(match.group(group), path, line_number) for group in (2, 3, 4))
        number(match.group(5), path, line_number)
        if budget <= 0 or noise <= 0:
            raise PlotError(f"{path} line {line_number}: {label} is not positive")
        if abs(noise - budget - difference) > ROUNDING_E:
            raise PlotError(f"{path} line {line_number}: {label} differs by {difference:+.1f} e, "
                            f"but {noise:.1f} - {budget:.1f} is {noise - budget:+.1f} e")
        rows[label] = (budget, noise)
    missing = [label for label in LABELS if label not in rows]
    if missing:
        raise PlotError(f"{path}: no row for {', '.join(missing)}")
    return rows


def draw(rows, out_path):
    figure, axis = new_figure()
    labels = LABELS[::-1]
    position = np.arange(len(labels))
    height = 0.38
    bars = (
        (0, "closed-form budget", "tab:grey"),
        (1, ".noise, schematic channel at tt", "tab:blue"),
    )
    for column, name, colour in bars:
        values = [rows[label][column] for label in labels]
        offset = height / 2 if column == 0 else -height / 2
        drawn = axis.barh(position + offset, values, height, color=colour, label=name)
        axis.bar_label(drawn, fmt="%.1f", padding=3, fontsize=8)

    names = [label[0].upper() + label[1:] for label in labels]
    axis.set_yticks(position, labels=names)
    axis.set_xlabel("ENC (e rms)")
    axis.set_xlim(0, 1.12 * max(max(pair) for pair in rows.values()))
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(loc="center right", fontsize=9)
    save(figure, out_path, SCRIPT)


def main(argv):
    parser = argparse.ArgumentParser(description="Noise budget against .noise, by source")
    parser.add_argument("table", nargs="?", default="build/noise_compare.txt",
                        help="output of make noise-compare (default build/noise_compare.txt)")
    parser.add_argument("out", nargs="?", default="doc/noise_budget.png",
                        help="PNG to write (default doc/noise_budget.png)")
    args = parser.parse_args(argv[1:])

    # Read the whole table before drawing
    try:
        report(SCRIPT, f"reading {args.table}")
        rows = read_compare(args.table)
    except PlotError as error:
        return fail(SCRIPT, f"{error}; {args.out} was not drawn")

    for label in LABELS:
        budget, noise = rows[label]
        report(SCRIPT, f"  {label}: budget {budget:.1f} e, .noise {noise:.1f} e")
    draw(rows, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
