#!/usr/bin/env python3
# Resonance plot

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, names.index("vrail")]


def marks(folder):
    found = {}
    with open(f"{folder}/marks.txt") as handle:
        for line in handle:
            name, value = line.split()
            found[name.lower()] = float(value)
    return found


def main(folder, output):
    print(f"plot: reading {folder}", file=sys.stderr)
    starts = marks(folder)
    damped_time, damped = read(f"{folder}/adaptive_a.txt")
    forced_time, forced = read(f"{folder}/forced.txt")

    # Align both bursts at their start
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.plot((forced_time - starts["forced_start"]) * 1e9, forced, color="0.6", lw=0.8,
              label="damp_en low")
    axis.plot((damped_time - starts["adaptive_a_start"]) * 1e9, damped, color="C0", lw=0.8,
              label="damping on")
    axis.set_xlim(-10, 125)
    axis.set_ylim(1.65, 1.95)
    axis.set_xlabel("time from burst start (ns)")
    axis.set_ylabel("VDDV - VSSV (V)")
    axis.set_title("20 mA p-p at 155 MHz for 80 ns, tt, schematic")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_resonance.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
