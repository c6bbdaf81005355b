#!/usr/bin/env python3
# Print signoff's spec/values.csv as a Markdown table, for the records of the
# sweeps. Fields that hold commas (a row's "where", for instance) stay whole.

import csv
import sys


def main(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        print(f"csv_table: {path} is empty", file=sys.stderr)
        return 1
    width = len(rows[0])
    print("| " + " | ".join(rows[0]) + " |")
    print("|" + " --- |" * width)
    for row in rows[1:]:
        if len(row) != width:
            print(f"csv_table: {path}: a row of {len(row)} fields under {width} headings", file=sys.stderr)
            return 1
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: csv_table.py VALUES.csv", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
