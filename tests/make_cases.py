#!/usr/bin/env python3
# Synthetic bench records

import math
import os
import sys

import numpy as np

NS = 1e-9
PS = 1e-12
MV = 1e-3
MA = 1e-3
BANNER = "# made by tests/make_cases.py, which rewrites it"


def write_lines(folder, name, lines):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join([BANNER] + lines) + "\n")


def write_table(folder, name, signals, end, extra=()):
    # Sample all signals at the corners of each
    times = [t for points in signals.values() for t, _ in points] + list(extra)
    grid = np.unique(np.array([t for t in times if 0 <= t <= end] + [end]))
    columns = []
    for points in signals.values():
        corners = np.array(points)
        columns.append(np.interp(grid, corners[:, 0], corners[:, 1]))

    lines = [" ".join(["time"] + list(signals))]
    for row in range(len(grid)):
        values = [grid[row]] + [column[row] for column in columns]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    write_lines(folder, name, lines)


def write_marks(folder, marks):
    lines = [f"{name} {value if isinstance(value, str) else format(value, '.12g')}"
             for name, value in marks.items()]
    write_lines(folder, "marks.txt", lines)


def garble(folder, name, row, column, text):
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.read().splitlines()
    words = lines[row + 2].split()
    if text is None:
        del words[column]
    else:
        words[column] = text
    lines[row + 2] = " ".join(words)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pulses(vdd, crossings, end, width=2 * NS, edge=0.1 * NS, height=None):
    # Place each rising edge so that it crosses vdd/2 exactly at the given time
    points = [(0.0, 0.0)]
    for crossing, top in [(t, height or vdd) for t in crossings]:
        rise = crossing - edge * (vdd / 2) / top
        points += [(rise, 0.0), (rise + edge, top), (rise + edge + width, top),
                   (rise + 2 * edge + width, 0.0)]
    return points + [(end, 0.0)]


def resonance(folder, vdd, amplitudes, after_stop, leave_out=()):
    period = 1 / 155e6
    marks = {"vdd": vdd}
    runs = (("adaptive_a", 20 * NS, ("time", "v(vrail)", "v(decision)")),
            ("adaptive_b", 21.6 * NS, ("TIME", "V(VRAIL)", "DECISION")),
            ("forced", 20 * NS, ("time", "vrail", "decision")))
    for (run, start, names), amplitude, stops in zip(runs, amplitudes, after_stop):
        if run in leave_out:
            continue
        stop = start + 10 * period
        end = stop + 160 * NS
        marks[f"{run}_start"] = start
        marks[f"{run}_stop"] = stop

        # Build the burst with a spike before it and a dip after it
        vrail = [(0.0, vdd), (start - 8 * NS, vdd), (start - 7.5 * NS, vdd + 3 * amplitude),
                 (start - 7 * NS, vdd)]
        for step in range(81):
            t = start + step * period / 8
            vrail.append((t, vdd + amplitude * math.sin(2 * math.pi * step / 8)))
        vrail += [(stop + 4.5 * NS, vdd), (stop + 5 * NS, vdd - 2 * amplitude),
                  (stop + 5.5 * NS, vdd), (end, vdd)]

        # Add decision pulses in the burst and around the ring-down window
        decision = [(0.0, 0.0), (end, 0.0)]
        if stops:
            decision = pulses(vdd, [start + 10 * NS] + [stop + delay * NS for delay in stops], end)
        write_table(folder, f"{run}.txt", {names[1]: vrail, names[2]: decision}, end)
    write_marks(folder, marks)


def calibration(folder, cycles_recorded):
    vdd = 1.62
    period = 1 / 620e6
    released = 5.5 * NS
    done = released + 150.25 * period
    end = done + cycles_recorded * period
    signals = {}

    # Release reset slowly and raise done quickly
    signals["rst_n"] = [(0.0, 0.0), (5 * NS, 0.0), (6 * NS, vdd), (end + NS, vdd)]
    signals["v(done)"] = [(0.0, 0.0), (done - 0.05 * NS, 0.0), (done + 0.05 * NS, vdd),
                          (end + NS, vdd)]

    # Step the trim code through a search, then change it after done
    codes = [(0.0, 0), (released + period, 8), (released + 41 * period, 4),
             (released + 81 * period, 6), (done + period, 10), (done + 50 * period, 3)]
    for bit in range(4):
        points = [(0.0, vdd * (codes[0][1] >> bit & 1))]
        for (when, code), (_, previous) in zip(codes[1:], codes):
            if (code ^ previous) >> bit & 1:
                points += [(when, vdd * (previous >> bit & 1)),
                           (when + 50 * PS, vdd * (code >> bit & 1))]
        signals[f"trim{bit}"] = points + [(end + NS, points[-1][1])]

    # Draw less current in the first half of the average, sampled densely there
    half = done + 100 * period
    full = done + 200 * period
    signals["isns"] = [(0.0, -2 * MA), (done - NS, -2 * MA), (done - NS + PS, -0.3 * MA),
                       (half, -0.3 * MA), (half + PS, -0.5 * MA), (full + NS, -0.5 * MA),
                       (full + NS + PS, -3 * MA), (end + NS, -3 * MA)]
    dense = [done + step * period / 2 for step in range(200)]

    crossings = [released + n * period for n in (20, 60, 100)]
    crossings += [done + n * period for n in (30, 120, 205)]
    signals["decision"] = pulses(vdd, crossings, end + NS)
    write_table(folder, "calibration.txt", signals, end, dense)
    write_marks(folder, {"vdd": vdd, "period": period, "cycles_after": 200})


def ramp(folder, name, vdd, start, stop, low, high, rise_mv, fall_mv):
    end = stop + 120 * NS
    dv = [(0.0, 0.0), (start, low * MV), (stop, high * MV), (stop + 100 * NS, low * MV),
          (end, low * MV)]
    signals = {"v(dv)": dv}

    # Glitch each latch before the window, then trip it at its threshold
    for latch, threshold in (("q_rise", rise_mv), ("q_fall", fall_mv)):
        glitch = start - 30 * NS
        points = [(0.0, 0.0), (glitch, 0.0), (glitch + 50 * PS, vdd), (glitch + NS, vdd),
                  (glitch + NS + 50 * PS, 0.0)]
        if threshold is not None:
            trip = start + (threshold - low) / (high - low) * (stop - start)
            points += [(trip - 25 * PS, 0.0), (trip + 25 * PS, vdd), (stop + 50 * NS, vdd),
                       (stop + 50 * NS + 50 * PS, 0.0)]
        signals[latch] = points + [(end, 0.0)]
    write_table(folder, name, signals, end)


def trip(folder, vsw, offset, fall_missing=False):
    vdd = 1.8
    ramp(folder, "trip.txt", vdd, 100 * NS, 600 * NS, -40, 60, *vsw)
    ramp(folder, "offset.txt", vdd, 80 * NS, 580 * NS, -50, 30,
         offset[0], None if fall_missing else offset[1])
    write_marks(folder, {"vdd": vdd, "trip_from": 100 * NS, "trip_to": 600 * NS,
                         "offset_from": 80 * NS, "offset_to": 580 * NS})


def planted(folder, clean, fault):
    vdd = 1.8
    ramp(folder, "clean.txt", vdd, 50 * NS, 450 * NS, -60, 40, *clean)
    ramp(folder, "planted.txt", vdd, 50 * NS, 450 * NS, -60, 40, *fault)
    write_marks(folder, {"vdd": vdd, "from": 50 * NS, "to": 450 * NS})


def gate(vdd, name, off, release, end):
    # Reach 90 % of the off swing exactly at the given time
    on, high = (0.0, vdd) if name.startswith("hg") else (vdd, 0.0)
    points = [(0.0, on)]
    if off is not None:
        start = off - 0.18 * NS
        points += [(start, on), (start + 0.2 * NS, high), (release, high),
                   (release + 0.2 * NS, on)]
    return points + [(end, on)]


def latency(folder, vdd, plans, phases=None, amplitude=60 * MV):
    names = [f"hg{i}" for i in range(7)] + [f"fg{i}" for i in range(7)]
    marks = {"vdd": vdd, "phases": len(plans) if phases is None else phases}
    for k, (delay, last, options) in enumerate(plans):
        burst = 30 * NS + 0.1 * NS * k
        crossing = burst + NS
        end = burst + 30 * NS
        marks.update({f"{k}_quiet_from": 5 * NS, f"{k}_quiet_to": 25 * NS, f"{k}_burst": burst})

        # Sit above the mean in the densely sampled first half of the quiet window
        vrail = [(0.0, vdd), (1.5 * NS, vdd), (2 * NS, vdd + 40 * MV), (2.5 * NS, vdd),
                 (4.999 * NS, vdd), (5 * NS, vdd + 4 * MV), (15 * NS, vdd + 4 * MV),
                 (15.001 * NS, vdd - 4 * MV), (burst, vdd - 4 * MV),
                 (burst + (amplitude + 4 * MV) / (24 * MV / NS), vdd + amplitude),
                 (burst + 5 * NS, vdd), (end, vdd)]
        dense = [5 * NS + step * 0.1 * NS for step in range(100)]
        signals = {"v(vrail)": vrail}

        # Turn the other gates off early and the named one last
        others = iter(range(13))
        for name in names:
            if name == options.get("stuck"):
                off = None
            elif name == last:
                off = crossing + delay * NS
            else:
                off = crossing + 0.9 * NS + 0.08 * NS * next(others)
            points = gate(vdd, name, off, burst + 20 * NS, end)
            if name == options.get("glitch"):
                points = gate(vdd, name, 8.18 * NS, 9 * NS, 9.5 * NS)[:-1] + points[1:]
            signals[f"v({name})"] = points
        write_table(folder, f"latency_{k}.txt", signals, end, dense)
    write_marks(folder, marks)


def ripple(folder, crossings, marks=None, names=("time", "v(decision)")):
    vdd = 1.98
    end = 360 * NS
    decision = pulses(vdd, [t * NS for t in crossings], end)

    # Rise before the window and fall inside it
    decision += pulses(vdd, [18 * NS], end, width=7 * NS)[1:-1]

    # Glitch to just under half of the supply, above half of 1.8 V
    decision += pulses(vdd, [200 * NS], end, height=0.95)[1:-1]
    decision.sort()
    write_table(folder, "ripple.txt", {names[1]: decision}, end)
    write_marks(folder, marks or {"vdd": vdd, "from": 20 * NS, "to": 340 * NS})


def kick(folder, returns=52 * NS):
    vdd = 1.8
    end = 170 * NS
    rail = vdd - 5 * MV

    # Sit 5 mV below the supply, and above that mean in the densely sampled first half
    vrail = [(0.0, rail), (9.999 * NS, rail), (10 * NS, rail + 3 * MV), (25 * NS, rail + 3 * MV),
             (25.001 * NS, rail - 3 * MV), (40 * NS, rail - 3 * MV), (40.5 * NS, rail),
             (44.5 * NS, rail), (45 * NS, rail + 30 * MV), (45.5 * NS, rail), (50 * NS, rail),
             (51 * NS, rail - 60 * MV), (53 * NS, rail + 12 * MV), (60 * NS, rail),
             (159.5 * NS, rail), (160 * NS, rail + 50 * MV), (160.5 * NS, rail), (end, rail)]
    dense = [10 * NS + step * 0.1 * NS for step in range(150)]
    decision = pulses(vdd, [45 * NS, 80 * NS, 155 * NS], end)
    write_table(folder, "kick.txt", {"v(vrail)": vrail, "v(decision)": decision}, end, dense)
    write_marks(folder, {"vdd": vdd, "quiet_from": 10 * NS, "quiet_to": 40 * NS,
                         "kick": 50 * NS, "return_from": returns, "to": 150 * NS})


OPERATING_POINT = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                   "", "Initial Transient Solution", "--------------------------"]
FALLBACK = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
            "Warning: True gmin stepping failed", "Note: Starting source stepping",
            "Warning: source stepping failed", "Note: Transient op started",
            "Note: Transient op finished successfully",
            "", "Initial Transient Solution", "--------------------------"]


def make(root):
    def case(name, log=OPERATING_POINT):
        folder = os.path.join(root, name)
        print(f"make_cases: writing {folder}", file=sys.stderr)
        if log is not None:
            write_lines(folder, "run.log", log)
        return folder

    # Cases with known answers
    resonance(case("resonance_a_worse"), 1.8, (60 * MV, 50 * MV, 125 * MV),
              ((30, 60, 100, 150), (45, 75, 110), ()))
    resonance(case("resonance_b_worse"), 1.8, (45 * MV, 70 * MV, 100 * MV),
              ((50, 90), (39, 80, 141), ()))
    resonance(case("resonance_b_only"), 1.8, (45 * MV, 70 * MV, 100 * MV),
              ((50, 90), (39, 80, 141), ()), leave_out=("adaptive_a",))
    calibration(case("calibration"), 210)
    trip(case("trip_rise_lower"), (18, 23), (-7, -12))
    trip(case("trip_fall_lower"), (26, 21), (4, 9))
    planted(case("planted_negative"), (20, 22), (-3, -5))
    latency(case("latency_middle_worst"), 1.62,
            [(2.5, "hg4", {"glitch": "hg4"}), (3.1, "fg5", {}), (2.8, "hg6", {})])
    latency(case("latency_first_worst"), 1.98, [(3.6, "fg0", {}), (2.2, "hg1", {})])
    ripple(case("ripple_count"), [15, 50, 120, 300, 350])
    ripple(case("ripple_quiet"), [10, 350])
    kick(case("kick"))
    kick(case("kick_late_return"), returns=60 * NS)

    # Cases that must fail
    resonance(case("bad_no_adaptive"), 1.8, (45 * MV, 70 * MV, 100 * MV),
              ((50, 90), (39, 80, 141), ()), leave_out=("adaptive_a", "adaptive_b"))
    ripple(case("bad_missing_column"), [50], names=("time", "v(damp)"))
    folder = case("bad_missing_file")
    ripple(folder, [50])
    os.remove(os.path.join(folder, "ripple.txt"))
    folder = case("bad_garbled_number")
    ripple(folder, [50])
    garble(folder, "ripple.txt", 5, 1, "1.2.5e-9")
    folder = case("bad_nan_value")
    ripple(folder, [50])
    garble(folder, "ripple.txt", 7, 1, "nan")
    folder = case("bad_short_row")
    ripple(folder, [50])
    garble(folder, "ripple.txt", 3, 1, None)
    ripple(case("bad_garbled_mark"), [50], {"vdd": 1.98, "from": 20 * NS, "to": "3.4e-7x"})
    ripple(case("bad_missing_mark"), [50], {"vdd": 1.98, "from": 20 * NS})
    ripple(case("bad_empty_window"), [50], {"vdd": 1.98, "from": 200 * NS, "to": 200 * NS})
    trip(case("bad_no_crossing"), (18, 23), (-7, -12), fall_missing=True)
    calibration(case("calibration_short"), 190)
    latency(case("latency_gate_stuck"), 1.62, [(2.5, "hg4", {}), (3.1, "fg5", {"stuck": "fg2"})])
    latency(case("latency_missing_phase"), 1.62, [(2.5, "hg4", {}), (3.1, "fg5", {})], phases=3)
    latency(case("latency_extra_phase"), 1.62,
            [(2.5, "hg4", {}), (3.1, "fg5", {}), (2.8, "hg6", {})], phases=2)
    latency(case("latency_no_crossing"), 1.62, [(2.5, "hg4", {})], amplitude=15 * MV)
    kick(case("bad_op_fallback", log=FALLBACK))
    kick(case("bad_no_log", log=None))
    kick(case("bad_no_transient", log=OPERATING_POINT[:2]))


if __name__ == "__main__":
    default = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    make(sys.argv[1] if len(sys.argv) > 1 else default)
