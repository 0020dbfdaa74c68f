#!/usr/bin/env python3
"""Leakage table"""

import argparse
import math
import os
import re
import sys

CORNERS = "tt,ss_cold"
LEAKAGES = "0,0.1n,0.5n,1n,3n,5n"
MODEL_TAGS = ("0p1na", "0p2na", "0p3na", "0p5na", "0p7na", "1na", "1p5na", "2na", "3na", "4na", "5na")

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
OP_MESSAGE = re.compile(r"^\s*(operating point of \w+ differs from the powered-up state)\s*$")

COLUMNS = ("Corner", "Leakage (nA)", "out rest (V)", "3000 e peak (mV)", "30000 e peak (mV)",
           "Peak ratio", "Undershoot (%)", "ENC (e)")


class LogError(Exception):
    pass


def amperes(text):
    """Return a SPICE current such as 0.5n or 0.0 in amperes."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise LogError(f"not a leakage current: {text!r}")
    return float(match.group(1)) * SCALES[match.group(2)]


def model_tag_na(tag):
    """Return the leakage in nA of a model tag such as 1p5na."""
    match = re.fullmatch(r"([0-9]+)(?:p([0-9]+))?na", tag)
    if not match:
        raise LogError(f"not a model tag: {tag!r}")
    return float(f"{match.group(1)}.{match.group(2) or 0}")


def read_figures(path, names):
    """Return {name: value} for each of names, which must appear exactly once in the log."""
    if not os.path.isfile(path):
        raise LogError(f"no log at {path}")
    found = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            name = match.group(1)
            try:
                value = float(match.group(2).strip())
            except ValueError:
                raise LogError(f"{path}: garbled line: {line.strip()}") from None
            if not math.isfinite(value):
                raise LogError(f"{path}: not a finite number: {line.strip()}")
            if name in found:
                raise LogError(f"{path}: {name} appears twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError(f"{path}: missing {', '.join(missing)}")
    return found


def read_enc(path):
    """Return enc_e from a noise log, or the message that the bench printed in its place."""
    if not os.path.isfile(path):
        raise LogError(f"no log at {path}")
    with open(path, encoding="utf-8", errors="replace") as log:
        lines = log.readlines()
    messages = [match.group(1) for match in map(OP_MESSAGE.match, lines) if match]
    printed = [match for match in map(FIGURE_LINE.match, lines) if match and match.group(1) == "enc_e"]
    if printed and messages:
        raise LogError(f"{path}: enc_e and an operating-point message both appear")
    if len(messages) > 1:
        raise LogError(f"{path}: more than one operating-point message")
    if messages:
        return messages[0]
    enc = read_figures(path, ("enc_e",))["enc_e"]
    if enc <= 0:
        raise LogError(f"{path}: enc_e is not positive: {enc}")
    return enc


def run_folder(root, bench, corner, leakage):
    """Return the one run folder of a bench at a corner and leakage."""
    parent = os.path.join(root, bench, "spec", bench)
    prefix = f"{corner}_ileak_"
    matches = []
    if os.path.isdir(parent):
        for name in sorted(os.listdir(parent)):
            if not name.startswith(prefix):
                continue
            try:
                value = amperes(name[len(prefix):])
            except LogError:
                continue
            if math.isclose(value, leakage, rel_tol=1e-6, abs_tol=1e-18):
                matches.append(os.path.join(parent, name))
    if len(matches) != 1:
        where = f"{bench} at {corner} and {leakage * 1e9:g} nA under {parent}"
        raise LogError(f"no run folder of {where}" if not matches else f"{len(matches)} run folders of {where}")
    return matches[0]


def leakage_rows(root, corners, leakages):
    """Return one row of figures for each corner and leakage."""
    rows = []
    for corner in corners:
        for leakage in leakages:
            print(f"leakage_table: reading {corner} at {leakage * 1e9:g} nA", file=sys.stderr)
            function = read_figures(os.path.join(run_folder(root, "function", corner, leakage), "run.log"),
                                    ("rest_out_v", "mip_mv", "full_scale_mv"))
            recovery = read_figures(os.path.join(run_folder(root, "recovery", corner, leakage), "run.log"),
                                    ("undershoot_pct",))
            enc = read_enc(os.path.join(run_folder(root, "noise", corner, leakage), "run.log"))

            # Refuse a ratio on a peak that is not there
            if function["mip_mv"] <= 0 or function["full_scale_mv"] <= 0:
                raise LogError(f"{corner} at {leakage * 1e9:g} nA: a peak is not positive")
            rows.append({
                "corner": corner,
                "leakage_na": leakage * 1e9,
                "rest_out_v": function["rest_out_v"],
                "mip_mv": function["mip_mv"],
                "full_scale_mv": function["full_scale_mv"],
                "ratio": function["full_scale_mv"] / function["mip_mv"],
                "undershoot_pct": recovery["undershoot_pct"],
                "enc": enc,
            })
    return rows


def model_rows(folder, corners):
    """Return {corner: {tag: (enc_e, out_rest_v)}}, or None when no model run exists."""
    present = [corner for corner in corners if os.path.isdir(os.path.join(folder, corner))]
    if not present:
        return None
    if len(present) != len(corners):
        absent = sorted(set(corners) - set(present))
        raise LogError(f"model runs under {folder} lack {', '.join(absent)}")
    model = {}
    for corner in corners:
        path = os.path.join(folder, corner, "command.log")
        print(f"leakage_table: reading the model at {corner}", file=sys.stderr)
        names = [f"model_{kind}_{tag}" for tag in MODEL_TAGS for kind in ("enc_e", "out_rest_v")]
        figures = read_figures(path, names)
        for tag in MODEL_TAGS:
            if figures[f"model_enc_e_{tag}"] <= 0:
                raise LogError(f"{path}: model_enc_e_{tag} is not positive")
        model[corner] = {tag: (figures[f"model_enc_e_{tag}"], figures[f"model_out_rest_v_{tag}"])
                         for tag in MODEL_TAGS}
    return model


def rst_table(header, body):
    """Return a simple reStructuredText table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def leakage_table(rows):
    body = []
    for row in rows:
        enc = row["enc"]
        body.append([
            row["corner"],
            f"{row['leakage_na']:g}",
            f"{row['rest_out_v']:.4f}",
            f"{row['mip_mv']:.2f}",
            f"{row['full_scale_mv']:.2f}",
            f"{row['ratio']:.3f}",
            f"{row['undershoot_pct']:.3f}",
            f"{enc:.1f}" if isinstance(enc, float) else f"not printed: {enc}",
        ])
    return rst_table(COLUMNS, body)


def model_table(model, corners):
    header = ["Tag", "Leakage (nA)"]
    for corner in corners:
        header += [f"{corner} ENC (e)", f"{corner} out rest (V)"]
    body = []
    for tag in sorted(MODEL_TAGS, key=model_tag_na):
        row = [tag, f"{model_tag_na(tag):g}"]
        for corner in corners:
            enc, rest = model[corner][tag]
            row += [f"{enc:.1f}", f"{rest:.4f}"]
        body.append(row)
    return rst_table(header, body)


def main(argv):
    parser = argparse.ArgumentParser(description="Table of the channel's figures against detector leakage")
    parser.add_argument("root", help="folder that holds the function, recovery and noise runs")
    parser.add_argument("--out", help="rst file for the transistor table")
    parser.add_argument("--corners", default=CORNERS, help=f"comma-separated corners (default {CORNERS})")
    parser.add_argument("--leakages", default=LEAKAGES, help=f"comma-separated currents (default {LEAKAGES})")
    parser.add_argument("--model", help="folder of the model's runs (default ROOT/model/spec/model)")
    args = parser.parse_args(argv[1:])

    # Remove an old table first, so a failed read never leaves one that looks current
    outputs = []
    if args.out:
        outputs = [args.out, os.path.join(os.path.dirname(args.out) or ".", "model_table.rst")]
        for path in outputs:
            if os.path.exists(path):
                os.remove(path)

    # Read every run before printing anything
    try:
        corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
        leakages = [amperes(text) for text in args.leakages.split(",")]
        rows = leakage_rows(args.root, corners, leakages)
        model_folder = args.model or os.path.join(args.root, "model", "spec", "model")
        model = model_rows(model_folder, corners)
    except LogError as error:
        print(f"leakage_table: {error}", file=sys.stderr)
        return 1

    # Print and write the tables
    table = leakage_table(rows)
    print(table, end="")
    if args.out:
        with open(args.out, "w", encoding="utf-8") as out:
            out.write(table)
        print(f"leakage_table: wrote {args.out}", file=sys.stderr)
    if model is None:
        print(f"leakage_table: the model table was not made, because {model_folder} holds no model runs")
        return 0
    second = model_table(model, corners)
    print()
    print(second, end="")
    if args.out:
        with open(outputs[1], "w", encoding="utf-8") as out:
            out.write(second)
        print(f"leakage_table: wrote {outputs[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
