"""Pivots the values.csv that signoff sim writes into one markdown table, a row a figure and a column a corner."""
import argparse
import csv
import math
import sys
from pathlib import Path


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise ValueError(f"{path}: no values")
    missing = {"row", "where", "value", "unit"} - set(rows[0])
    if missing:
        raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}, line {number}: value {row['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: value {row['value']!r} is not finite")
        corner = row["where"].split()[0]
        table.setdefault((row["row"], row["unit"]), {}).setdefault(corner, []).append(value)
    return table


def markdown(tables, corners):
    lines = ["| row | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    merged = {}
    for table in tables:
        for key, values in table.items():
            merged.setdefault(key, {}).update(values)
    for (name, unit), values in merged.items():
        cells = []
        for corner in corners:
            found = values.get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.5g}")
            else:
                cells.append(f"{min(found):.5g} to {max(found):.5g}")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    args = parser.parse_args(argv)
    try:
        tables = [read_values(path) for path in args.values]
    except ValueError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(tables, args.corners.split(",")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
