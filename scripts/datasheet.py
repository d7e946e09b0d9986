#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  Datasheet tables from a sign-off run's values
# ==============================================================================
# python3 scripts/datasheet.py --values doc/data/values.csv \
#     --template doc/datasheet.in.md --out doc/datasheet.md --set run="..."

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import rows_of  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


class DatasheetError(Exception):
    pass


def read_values(path):
    """Values by row name, each a list of (where, value, unit)."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} reads {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def is_sample(where):
    return "sample" in where


def corner_value(values, name, corner):
    """The value at a corner, or the range of a row run at several settings
    there (the start-up ramps); "-" where the row is not held at the corner."""
    found = [value for where, value, _ in values.get(name, [])
             if where.split()[0] == corner and not is_sample(where)]
    if not found:
        return "-"
    if len(found) == 1 or min(found) == max(found):
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def corner_table(names, rows, values):
    """Parameter, limit, the three corners and the unit, one line a row."""
    lines = ["| Parameter | Limit | tt | slow_cold | fast_hot | Unit |", "|---|---|---|---|---|---|"]
    for name in names:
        if name not in rows:
            raise DatasheetError(f"no row {name} in the configuration")
        if name not in values:
            raise DatasheetError(f"row {name} has no value in the run")
        row = rows[name]
        cells = [corner_value(values, name, corner) for corner in CORNERS]
        about = row["about"] + (" (stretch goal)" if row.get("stretch") else "")
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")
    return lines


def sample_table(names, rows, values):
    """Parameter, limit, least and greatest over the samples, and their count."""
    lines = ["| Parameter | Limit | Least | Greatest | Samples | Unit |", "|---|---|---|---|---|---|"]
    for name in names:
        if name not in rows:
            raise DatasheetError(f"no row {name} in the configuration")
        found = [value for where, value, _ in values.get(name, []) if is_sample(where)]
        if not found:
            raise DatasheetError(f"row {name} has no mismatch sample in the run")
        row = rows[name]
        lines.append(f"| {row['about']} | {limit_text(row)} | {number(min(found))} | {number(max(found))} | "
                     f"{len(found)} | {row.get('unit', '')} |")
    return lines


def fill(template, rows, values, texts):
    out = []
    for line in template.splitlines():
        directive = re.fullmatch(r"@(corners|samples)\s+(.+)@", line.strip())
        if directive:
            kind, names = directive[1], directive[2].split()
            table = corner_table if kind == "corners" else sample_table
            out += table(names, rows, values)
            continue

        def value(match):
            return corner_value(values, match[1], match[2])
        line = re.sub(r"@value\s+(\S+)\s+(\S+)@", value, line)
        for name, text in texts.items():
            line = line.replace(f"@{name}@", text)
        out.append(line)
    text = "\n".join(out) + "\n"
    left = re.search(r"@\w+[^@\n]*@", text)
    if left:
        raise DatasheetError(f"unknown directive {left[0]}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/posy_ladder.toml")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=TEXT",
                        help="a text that replaces @NAME@")
    arguments = parser.parse_args()
    try:
        texts = {}
        for item in arguments.set:
            name, _, text = item.partition("=")
            texts[name] = text
        text = fill(Path(arguments.template).read_text(), rows_of(arguments.config),
                    read_values(arguments.values), texts)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
