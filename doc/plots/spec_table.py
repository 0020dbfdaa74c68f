#!/usr/bin/env python3
"""Datasheet characteristics table"""

import argparse
import csv
import math
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rc_low", "ff_hot_rc_high")
VIEWS = {
    "model": "model against the transistors",
    "baseline_mismatch": "extracted core, 30 samples",
}
DEFAULT_VIEW = "extracted core"


class TableError(Exception):
    pass


def read_rows(limits_path, config_path):
    """Return the [[spec]] rows of the locked limits and of the configuration, in order."""
    rows = []
    for path in (limits_path, config_path):
        try:
            with open(path, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from error
    if not rows:
        raise TableError("no [[spec]] rows found")
    return rows


def read_values(path):
    """Return {row: {corner: [values]}} from a signoff values.csv.

    A row run at several conditions (for example two leakages through at)
    gives more than one value at a corner.
    """
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} lacks the row, where or value column")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not finite")
                corner = line["where"].split()[0].rstrip(",")
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return values


def read_pending(path):
    """Return the names of the channel rows that signoff/pending holds open."""
    names = set()
    try:
        with open(path) as handle:
            for line in handle:
                key = line.split(maxsplit=1)[0] if line.strip() else ""
                parts = key.split(":")
                if len(parts) == 3 and parts[1] == "spec":
                    names.add(parts[2])
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    return names


def figure_text(figures):
    if len(figures) == 1:
        return f"{figures[0]:.4g}"
    return f"{min(figures):.4g} to {max(figures):.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def table_lines(rows, values, pending=frozenset()):
    """Return the rst list-table of Min, Typ and Max over the corners for every row.

    A row named in pending may lack figures; the table then says so.
    """
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 9 9 9 14 25", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Limit",
             "     - View"]
    for row in rows:
        found = values.get(row["name"], {})
        is_open = row["name"] in pending
        if not found and not is_open:
            raise TableError(f"the run holds no figure for row {row['name']}")
        # Mismatch rows run at the typical corner alone
        expected = row.get("corners") or (("tt",) if "samples" in row else CORNERS)
        missing = [corner for corner in expected if corner not in found]
        if missing and not is_open:
            raise TableError(f"row {row['name']} has no figure at {', '.join(missing)}")
        figures = [value for corner in expected for value in found.get(corner, [])]
        typical = found.get("tt")
        label = row.get("about", row["name"])
        if row.get("unit"):
            label += f" ({row['unit']})"
        if row.get("stretch"):
            label += " (stretch, gates nothing)"
        if is_open:
            label += " (open, in signoff/pending)"
        least = f"{min(figures):.4g}" if figures else "no figure in the run"
        greatest = f"{max(figures):.4g}" if figures else ""
        if figures and missing:
            greatest += f"; no figure at {', '.join(missing)}"
        lines += [f"   * - {label}",
                  f"     - {least}",
                  f"     - {figure_text(typical)}" if typical else "     - ",
                  f"     - {greatest}",
                  f"     - {limit_text(row)}",
                  f"     - {VIEWS.get(row['name'], DEFAULT_VIEW)}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/channel.limits.toml")
    parser.add_argument("--config", default="signoff/channel.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="words that name the run, for the header")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        lines = table_lines(read_rows(arguments.limits, arguments.config), read_values(arguments.values),
                            read_pending(arguments.pending))
    except TableError as error:
        print(f"spec_table: error: {error}", file=sys.stderr)
        return 1
    header = [f".. Generated by doc/plots/spec_table.py from {arguments.run}.", ""]
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"spec_table: wrote {arguments.out} with {len(lines)} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
