#!/usr/bin/env python3
# Print each seed's pre-trim offsets from the offset bench's sample runs, and
# the seed with the largest rise-to-fall difference at each corner, for the
# record of make mismatch-corners.

import pathlib
import re
import sys

FIGURES = ("offset_rise_mv", "offset_fall_mv")


def read_figures(log):
    text = log.read_text(errors="replace")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: expected one '{name} =' line, found {len(found)}")
        values[name] = float(found[0])
    return values


def main(folder):
    runs = sorted(pathlib.Path(folder).glob("*_sample_*"))
    if not runs:
        print(f"seed_table: no sample runs under {folder}", file=sys.stderr)
        return 1
    table = {}
    for run in runs:
        corner, seed = re.fullmatch(r"(.+)_sample_([0-9]+)", run.name).groups()
        table.setdefault(corner, {})[int(seed)] = read_figures(run / "run.log")

    differences = {corner: {seed: values[FIGURES[0]] - values[FIGURES[1]]
                            for seed, values in seeds.items()}
                   for corner, seeds in table.items()}

    print("| corner | seed | rising (mV) | falling (mV) | rising - falling (mV) |")
    print("|---|---|---|---|---|")
    for corner in sorted(table):
        for seed in sorted(table[corner]):
            rise, fall = (table[corner][seed][name] for name in FIGURES)
            print(f"| {corner} | {seed} | {rise:.2f} | {fall:.2f} | {differences[corner][seed]:.2f} |")
    print()
    for corner in sorted(differences):
        seeds = differences[corner]
        worst = max(seeds, key=lambda seed: abs(seeds[seed]))
        print(f"Largest rise-to-fall difference at {corner}: seed {worst}, {seeds[worst]:.2f} mV "
              f"over {len(seeds)} seeds.")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: seed_table.py OFFSET_RUNS_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except ValueError as error:
        print(f"seed_table: {error}", file=sys.stderr)
        sys.exit(1)
