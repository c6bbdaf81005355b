#!/usr/bin/env python3
# Sensor band plot

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
SAMPLERS = {"rise": ("rising", "o", "-"), "fall": ("falling", "s", "--")}
VSW_MV = 20


def read(path):
    # Group by corner and frequency
    # A 155 MHz run names its part instead of a frequency, and each part holds
    # four of the eight phases, so its thresholds keep the worse part.
    points = {}
    netlists = set()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            quantity = row["row"].split("_")[0]
            words = row["where"].split()
            corner, settings = words[0], dict(word.split("=") for word in words[1:])
            fmhz = float(settings.get("fmhz", 155))
            point = points.setdefault((corner, fmhz), {})
            value = float(row["value"])
            if quantity == "code":
                point.setdefault("code", set()).add(int(round(value)))
            else:
                point[quantity] = max(value, point.get(quantity, value))
            netlists.add(row["netlist"])
    return points, netlists


def cell(point, sampler):
    value = point.get(sampler)
    if value is None:
        return "no value"
    ramp = point.get("ramp", float("inf"))
    if value > ramp:
        return f"not set by {ramp:g}"
    return f"{value:.1f}"


def table(points):
    print("| corner | frequency (MHz) | code | rising (mV) | falling (mV) |")
    print("| --- | --- | --- | --- | --- |")
    for corner in CORNERS:
        for fmhz in sorted(f for c, f in points if c == corner):
            point = points[(corner, fmhz)]
            codes = ", ".join(str(code) for code in sorted(point.get("code", [])))
            print(f"| {corner} | {fmhz:g} | {codes} | {cell(point, 'rise')} | {cell(point, 'fall')} |")


def plot(points, netlists, run, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    top = VSW_MV

    # Draw each sampler at each corner
    for corner in CORNERS:
        frequencies = sorted(f for c, f in points if c == corner)
        for sampler, (name, marker, style) in SAMPLERS.items():
            set_f, set_mv, open_f, open_mv = [], [], [], []
            for fmhz in frequencies:
                point = points[(corner, fmhz)]
                if sampler not in point:
                    continue
                ramp = point.get("ramp", float("inf"))
                if point[sampler] > ramp:
                    open_f.append(fmhz)
                    open_mv.append(ramp)
                else:
                    set_f.append(fmhz)
                    set_mv.append(point[sampler])
                top = max(top, point[sampler])
            axis.plot(set_f, set_mv, color=COLOURS[corner], marker=marker, ms=4, ls=style, lw=1,
                      label=f"{corner}, {name}")
            axis.plot(open_f, open_mv, color=COLOURS[corner], marker="^", ms=6, ls="none",
                      mfc="none")

    # Mark Vsw and finish the axes
    axis.axhline(VSW_MV, color="0.4", lw=0.8, ls=":")
    axis.text(11, VSW_MV + 1, "Vsw 20 mV", fontsize=7, color="0.3")
    axis.set_xscale("log")
    ticks = sorted({fmhz for _, fmhz in points})
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{fmhz:g}" for fmhz in ticks])
    axis.minorticks_off()
    axis.set_xlim(10, 800)
    axis.set_ylim(0, 1.1 * top)
    axis.set_xlabel("rail sine frequency (MHz)")
    axis.set_ylabel("sampler threshold (mV)")
    axis.set_title(f"Sampler threshold, band bench, {' and '.join(sorted(netlists))}, {run}",
                   fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    figure.text(0.99, 0.01, "155 MHz: worst of eight fixed phases, elsewhere the phase drifts; "
                "open triangle: not set by the end of the ramp", fontsize=6, ha="right",
                va="bottom", color="0.3")
    figure.tight_layout()
    figure.savefig(output)


def main(values, output, run):
    print(f"plot_band: reading {values}", file=sys.stderr)
    points, netlists = read(values)
    if not points:
        print(f"plot_band: no values in {values}", file=sys.stderr)
        return 1
    table(points)
    plot(points, netlists, run, output)
    print(f"plot_band: wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_band.py VALUES.csv OUTPUT.png RUN", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
