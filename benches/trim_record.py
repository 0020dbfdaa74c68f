#!/usr/bin/env python3
"""Trim record table"""

import argparse
import csv
import math
import os
import re
import sys
import textwrap

from leakage_table import rst_table

CORNERS = "tt,ss_cold,ss_cold_rc_low,ff_hot,ff_hot_rc_high"
SEARCH_TEMPERATURE = 27.0
TEMPERATURES = (0.0, 70.0)
SUPPLIES = (1.62, 1.98)

HEADER = re.compile(r"^\* run at \w+, ")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")

VIEWS = {"extracted": "on the extracted ``csa`` with the schematic shaper and bias",
         "schematic": "on the schematics of the ``csa``, shaper and bias"}

FIELDS = ("corner", "search", "temperature_c", "supply_v", "code", "peaking_us", "gain_mv_fc",
          "test_charge_pct")


class RecordError(Exception):
    pass


def log(message):
    print(f"trim_record: {message}", file=sys.stderr, flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: not a finite number: {text!r}")
    return value


def read_conditions(path):
    """Return the temperature and supply that signoff wrote into a run deck."""
    if not os.path.isfile(path):
        raise RecordError(f"no deck at {path}")
    with open(path, encoding="utf-8", errors="replace") as deck:
        lines = deck.read().splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise RecordError(f"{path}: not a deck that signoff wrote")
    temperatures = [match.group(1) for match in map(TEMPERATURE.match, lines) if match]
    supplies = [match.group(1) for match in map(SUPPLY.match, lines) if match]
    if not temperatures or not supplies:
        raise RecordError(f"{path}: no .temp or no vdd parameter")

    # signoff writes its values last, so the last line of each wins
    return number(temperatures[-1], path), number(supplies[-1], path)


def folder_corner(name, corners):
    """Return the corner whose name starts a run folder's name, the longest that fits."""
    fitting = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return max(fitting, key=len) if fitting else None


def read_figures(path, names):
    """Return {name: value} for each of names, each printed exactly once in the log."""
    if not os.path.isfile(path):
        raise RecordError(f"no log at {path}")
    found = {}
    with open(path, encoding="utf-8", errors="replace") as text:
        for line in text:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            name = match.group(1)
            if name in found:
                raise RecordError(f"{path}: {name} appears twice")
            found[name] = number(match.group(2).strip(), path)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return found


def pulse_runs(folder, corners):
    """Return one dict per pulse run of the given corners under a signoff sim output folder."""
    parent = os.path.join(folder, "spec", "pulse")
    if not os.path.isdir(parent):
        raise RecordError(f"no pulse runs under {folder}")
    runs = []
    for name in sorted(os.listdir(parent)):
        run = os.path.join(parent, name)
        corner = folder_corner(name, corners)
        if corner is None or not os.path.isdir(run):
            continue
        # Skip the runs of the leakage-range rows, which set their own ileak
        if "_ileak_" in name[len(corner):] + "_":
            continue
        temperature, supply = read_conditions(os.path.join(run, "run.sp"))
        runs.append({"corner": corner, "temperature_c": temperature, "supply_v": supply,
                     "log": os.path.join(run, "run.log")})
    return runs


def one_run(runs, corner, temperature=None, supply=None):
    """Return the single run of a corner, optionally at one temperature and supply."""
    matches = [run for run in runs if run["corner"] == corner
               and (temperature is None or math.isclose(run["temperature_c"], temperature, abs_tol=1e-6))
               and (supply is None or math.isclose(run["supply_v"], supply, abs_tol=1e-6))]
    if len(matches) != 1:
        where = f"{corner}" + (f" at {temperature:g} C and {supply:g} V" if supply is not None else "")
        raise RecordError(f"{len(matches)} runs of {where}")
    return matches[0]


def search_row(runs, corner, search):
    run = one_run(runs, corner)
    if not math.isclose(run["temperature_c"], SEARCH_TEMPERATURE, abs_tol=1e-6):
        raise RecordError(f"the {search} search at {corner} ran at {run['temperature_c']:g} C")
    figures = read_figures(run["log"], ("code", "peaking_us", "gain_mv_fc", "test_charge_pct"))
    return dict(corner=corner, search=search, temperature_c=run["temperature_c"], supply_v=run["supply_v"],
                **figures)


def chosen_code(folder, corner, corners):
    """Return the code that the test-charge search chose at a corner."""
    code = search_row(pulse_runs(folder, corners), corner, "test")["code"]
    if code not in (0, 1, 2, 3):
        raise RecordError(f"the search at {corner} chose no code ({code:g})")
    return int(code)


def record_rows(root, corners):
    """Return the search rows and the fixed-code rows of every corner."""
    test_runs = pulse_runs(os.path.join(root, "search_test"), corners)
    detector_runs = pulse_runs(os.path.join(root, "search_detector"), corners)
    rows = []
    for corner in corners:
        log(f"reading {corner}")
        test = search_row(test_runs, corner, "test")
        detector = search_row(detector_runs, corner, "detector")
        if test["code"] not in (0, 1, 2, 3) or detector["code"] not in (0, 1, 2, 3):
            raise RecordError(f"a search at {corner} chose no code")
        rows += [test, detector]
        fixed_runs = pulse_runs(os.path.join(root, f"fixed_{corner}"), corners)
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                run = one_run(fixed_runs, corner, temperature, supply)
                figures = read_figures(run["log"], ("code", "peaking_us", "gain_mv_fc", "test_charge_pct"))
                if figures["code"] != test["code"]:
                    raise RecordError(f"{run['log']}: code {figures['code']:g}, not the chosen "
                                      f"{test['code']:g}")
                rows.append(dict(corner=corner, search="fixed", temperature_c=temperature, supply_v=supply,
                                 **figures))
    return rows


def write_csv(rows, path):
    with open(path, "w", encoding="utf-8", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({field: row[field] for field in FIELDS})


def read_csv(path):
    if not os.path.isfile(path):
        raise RecordError(f"no table at {path}")
    with open(path, encoding="utf-8", newline="") as table:
        reader = csv.DictReader(table)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise RecordError(f"{path}: the columns are not {', '.join(FIELDS)}")
        rows = []
        for line, row in enumerate(reader, start=2):
            where = f"{path} line {line}"
            if row["search"] not in ("test", "detector", "fixed") or not row["corner"]:
                raise RecordError(f"{where}: garbled row")
            parsed = {"corner": row["corner"], "search": row["search"]}
            for field in FIELDS[2:]:
                if row[field] is None:
                    raise RecordError(f"{where}: short row")
                parsed[field] = number(row[field], where)
            rows.append(parsed)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def search_table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    body = []
    for corner in corners:
        found = {row["search"]: row for row in rows if row["corner"] == corner and row["search"] != "fixed"}
        if set(found) != {"test", "detector"}:
            raise RecordError(f"{corner} lacks a search row")
        test, detector = found["test"], found["detector"]
        body.append([corner, f"{test['supply_v']:g}", f"{test['code']:g}", f"{detector['code']:g}",
                     "yes" if test["code"] == detector["code"] else "no",
                     f"{test['peaking_us']:.3f}", f"{test['gain_mv_fc']:.2f}", f"{test['test_charge_pct']:.4f}"])
    header = ["Corner", "Supply (V)", "Code by test_in", "Code by detector", "Same",
              "Peaking (us)", "Gain (mV/fC)", "Test charge (%)"]
    return rst_table(header, body)


def fixed_table(rows):
    body = []
    for row in rows:
        if row["search"] != "fixed":
            continue
        body.append([row["corner"], f"{row['code']:g}", f"{row['temperature_c']:g}", f"{row['supply_v']:g}",
                     f"{row['peaking_us']:.3f}", f"{row['gain_mv_fc']:.2f}", f"{row['test_charge_pct']:.4f}"])
    if not body:
        raise RecordError("no fixed-code rows")
    header = ["Corner", "Code", "Temperature (C)", "Supply (V)", "Peaking (us)", "Gain (mV/fC)",
              "Test charge (%)"]
    return rst_table(header, body)


def where(row):
    return f"{row['corner']}, {row['temperature_c']:g} C, {row['supply_v']:g} V"


def summary(rows):
    fixed = [row for row in rows if row["search"] == "fixed"]
    searches = [row for row in rows if row["search"] == "test"]
    agree = sum(1 for test in searches for detector in rows
                if detector["search"] == "detector" and detector["corner"] == test["corner"]
                and detector["code"] == test["code"])
    shortest = min(fixed, key=lambda row: row["peaking_us"])
    longest = max(fixed, key=lambda row: row["peaking_us"])
    lowest = min(fixed, key=lambda row: row["gain_mv_fc"])
    highest = max(fixed, key=lambda row: row["gain_mv_fc"])
    test_charge = max(row["test_charge_pct"] for row in rows)
    return (f"The search through ``test_in`` chose the same code as the search with detector hits at "
            f"{agree} of {len(searches)} corners. With the code held, the peaking ranged from "
            f"{shortest['peaking_us']:.3f} us ({where(shortest)}) to {longest['peaking_us']:.3f} us "
            f"({where(longest)}) and the gain from {lowest['gain_mv_fc']:.2f} mV/fC ({where(lowest)}) to "
            f"{highest['gain_mv_fc']:.2f} mV/fC ({where(highest)}). The test charge's gain and peaking "
            f"stayed within {test_charge:.4f} % of the detector hit's in every run.")


def document(rows, table_path, view):
    return f""".. Generated by benches/trim_record.py from {table_path} (make trim-record). Do not edit.

Trim record
===========

The peaking trim is chosen through ``test_in``, as on a chip: at each corner's
process, passives and supply, and at 27 C, a 3000 e test charge is stepped
onto the injection capacitor at each code and the code whose peaking lies
nearest 1.02 us is kept. That code is then held while the channel runs a
3000 e detector hit at 0 and 70 C and at 1.62 and 1.98 V. The figures come from
the ``pulse`` bench {VIEWS[view]}.

{textwrap.fill(summary(rows), 79)}

Code chosen at 27 C
-------------------

The second code comes from the same search driven by detector hits. The peaking
and gain are the detector hit's at the chosen code, and the test charge column
is the larger of the gain and peaking differences between the test charge and
the detector hit.

{search_table(rows)}
Code held over temperature and supply
-------------------------------------

{fixed_table(rows)}"""


def main(argv):
    parser = argparse.ArgumentParser(description="Trim record: code chosen through test_in, held over "
                                                 "temperature and supply")
    commands = parser.add_subparsers(dest="command", required=True)
    code = commands.add_parser("code", help="print the code that the test-charge search chose at a corner")
    code.add_argument("folder", help="signoff sim output folder of the test-charge search")
    code.add_argument("corner")
    code.add_argument("--corners", default=CORNERS, help=f"every corner in the folder (default {CORNERS})")
    table = commands.add_parser("table", help="collect the record's runs into a CSV table")
    table.add_argument("root", help="record folder with search_test, search_detector and fixed_CORNER")
    table.add_argument("--out", required=True, help="CSV file to write")
    table.add_argument("--corners", default=CORNERS, help=f"comma-separated corners (default {CORNERS})")
    doc = commands.add_parser("doc", help="write the record note from the CSV table")
    doc.add_argument("table", help="CSV file from the table command")
    doc.add_argument("--out", required=True, help="reStructuredText file to write")
    doc.add_argument("--view", default="extracted", choices=sorted(VIEWS),
                     help="view of the csa in the runs")
    args = parser.parse_args(argv[1:])

    # Remove an old output first, so a failed read never leaves one that looks current
    if args.command in ("table", "doc") and os.path.exists(args.out):
        os.remove(args.out)
    try:
        if args.command == "code":
            corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
            print(chosen_code(args.folder, args.corner, corners))
        elif args.command == "table":
            corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
            rows = record_rows(args.root, corners)
            write_csv(rows, args.out)
            log(f"wrote {args.out}")
        else:
            text = document(read_csv(args.table), args.table, args.view)
            with open(args.out, "w", encoding="utf-8") as out:
                out.write(text)
            print(text, end="")
            log(f"wrote {args.out}")
    except RecordError as error:
        log(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
