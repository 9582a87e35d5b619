#!/usr/bin/env python3
"""Write the wire-load margin report and the datasheet's margin table from two sign-off runs."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIELDS = ["row", "where", "value", "unit", "netlist"]


class ReportError(RuntimeError):
    pass


# INPUTS
def read_values(path):
    """{(row, where): (value, unit)} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise ReportError(f"{path}: header {header} is not {FIELDS}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(FIELDS):
                raise ReportError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, _ = fields
            try:
                number_value = float(value)
            except ValueError:
                raise ReportError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(number_value) or not row or not where:
                raise ReportError(f"{path}:{number}: garbled line {fields}")
            values[(row, where)] = (number_value, unit)
    if not values:
        raise ReportError(f"{path}: no figures")
    return values


def read_rows(*configs):
    """Every [[spec]] row of the configurations, in their order, with its bounds."""
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise ReportError(f"{config}: row {spec.get('name')} has no bound")
            rows.append(dict(name=spec["name"], low=spec.get("min"), high=spec.get("max"),
                             stretch=spec.get("stretch", False), unit=spec.get("unit", ""),
                             project=config != configs[0]))
    if not rows:
        raise ReportError("no [[spec]] rows")
    return rows


# MARGINS
def margin(row, value):
    """Distance to the nearer bound, negative when the limit is missed."""
    distances = []
    if row["low"] is not None:
        distances.append(value - row["low"])
    if row["high"] is not None:
        distances.append(row["high"] - value)
    return min(distances)


def worst(row, values):
    """(corner, value, margin) of the corner with the least margin, or None."""
    found = [(where, values[(row["name"], where)][0]) for where in CORNERS
             if (row["name"], where) in values]
    if not found:
        return None
    where, value = min(found, key=lambda item: margin(row, item[1]))
    return where, value, margin(row, value)


# TABLES
def number(value):
    if value is None:
        return "none"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def bound(row):
    if row["low"] is not None and row["high"] is not None:
        return f"{number(row['low'])} to {number(row['high'])}"
    return f"at least {number(row['low'])}" if row["low"] is not None else f"at most {number(row['high'])}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, text(header), rule] + [text(line) for line in lines] + [rule])


def corner_lines(rows, normal, doubled):
    lines, missing, one_sided = [], [], []
    for row in rows:
        wheres = [where for where in CORNERS
                  if (row["name"], where) in normal or (row["name"], where) in doubled]
        if not wheres:
            missing.append(row["name"])
            continue
        for where in wheres:
            one = normal.get((row["name"], where), (None, ""))[0]
            two = doubled.get((row["name"], where), (None, ""))[0]
            if one is None or two is None:
                one_sided.append(f"{row['name']} at {where}")
            change = None if one is None or two is None else two - one
            margin_one = None if one is None else margin(row, one)
            margin_two = None if two is None else margin(row, two)
            lost = "yes" if margin_two is not None and margin_two < 0 and not row["stretch"] else ""
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            lines.append([name, where, bound(row), number(one), number(two), number(margin_one),
                          number(margin_two), number(change), lost])
    return lines, missing, one_sided


def margin_lines(rows, normal, doubled):
    lines = []
    for row in rows:
        if row["stretch"] or row["project"]:
            continue
        one, two = worst(row, normal), worst(row, doubled)
        if one is None and two is None:
            continue
        cells = [row["name"], bound(row) + (f" {row['unit']}" if row["unit"] else "")]
        for found in (one, two):
            cells += ["none", "", ""] if found is None else [found[0], number(found[1]), number(found[2])]
        lines.append(cells)
    return lines


GENERATED = ".. Generated by scripts/wire_loads.py from two sign-off runs' spec/values.csv ({}). Do not edit.\n"


def overlay(doubled, extras):
    """The doubled figures with those of later runs in their place, and the rows each run gave."""
    doubled = dict(doubled)
    given = []
    for label, path in extras:
        values = read_values(path)
        doubled.update(values)
        given.append((label, sorted({row for row, _ in values})))
    return doubled, given


def write(normal_path, doubled_path, rows, out, margins_out, runs, extras=()):
    normal = read_values(normal_path)
    doubled, given = overlay(read_values(doubled_path), extras)
    lines, missing, one_sided = corner_lines(rows, normal, doubled)
    lost = [f"{line[0]} at {line[1]}" for line in lines if line[8]]
    text = [GENERATED.format(runs), "Wire loads doubled", "==================", "",
            "Every wire load of the schematics (cwire) is doubled from 0.15 fF to 0.30 fF, times",
            "cap_scale, and every row is compared with the normal run. Margin",
            "is the distance to the nearer bound in the row's unit, negative when the limit is",
            "missed. Change is the doubled figure less the normal one.", "",
            f"Runs: {runs}.", ""]
    for label, names in given:
        text += [f"The 2x figures of {', '.join(names)} come from {label}.", ""]
    text += [
            table(["Row", "Corner", "Limit", "1x", "2x", "Margin 1x", "Margin 2x", "Change",
                   "Lost at 2x"], lines), ""]
    text += ["Rows that lost their limit at 2x: " + (", ".join(lost) if lost else "none") + ".", ""]
    if one_sided:
        text += ["Corners with a figure in one run only: " + ", ".join(one_sided) + ".", ""]
    if missing:
        text += ["Rows with a figure in neither run (pending, not built): "
                 + ", ".join(missing) + ".", ""]
    Path(out).write_text("\n".join(text))
    margin_text = [GENERATED.format(runs),
                   table(["Row", "Limit", "Worst 1x", "Figure 1x", "Margin 1x",
                          "Worst 2x", "Figure 2x", "Margin 2x"], margin_lines(rows, normal, doubled)),
                   ""]
    Path(margins_out).write_text("\n".join(margin_text))
    return lost, missing, one_sided


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("normal")
    parser.add_argument("doubled")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--project", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--margins", required=True)
    parser.add_argument("--runs", default="the last normal and doubled sign-off runs, schematic")
    parser.add_argument("--doubled-extra", nargs=2, action="append", default=[], metavar=("LABEL", "CSV"),
                        help="a later doubled run whose figures replace the first one's")
    args = parser.parse_args()
    try:
        rows = read_rows(args.limits, args.project)
        lost, missing, one_sided = write(args.normal, args.doubled, rows, args.out, args.margins, args.runs,
                                         args.doubled_extra)
    except ReportError as err:
        print(f"wire_loads: {err}", file=sys.stderr)
        return 1
    print(f"rows lost at 2x: {', '.join(lost) or 'none'}")
    print(f"in neither run: {', '.join(missing) or 'none'}")
    if one_sided:
        print(f"wire_loads: figure in one run only: {', '.join(one_sided)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
