#!/usr/bin/env python3
# ORADET bench measurements

import os
import re
import sys

import numpy as np

# Let a window reach 1 ps past either end of a record, because ngspice rounds
# the times it prints and a window often ends exactly at the stop time.
END_SLACK = 1e-12


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns

    def __getitem__(self, column):
        return self.columns[column]


def fail(message):
    raise MeasureError(message)


def progress(message):
    print(f"measure: {message}", file=sys.stderr)


def data_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            lines.append((number, line.split()))
    return lines


def to_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not np.isfinite(value):
        fail(f"{path}, line {number}: '{text}' is not a number")
    return value


def column_name(word):
    name = word.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_table(folder, name, columns):
    path = os.path.join(folder, name)
    lines = data_lines(path)
    if len(lines) < 3:
        fail(f"{path}: needs a line of names and at least two rows")

    # Map the names
    names = [column_name(word) for word in lines[0][1]]
    if names[0] != "time":
        fail(f"{path}: first column is '{names[0]}', not time")
    if len(set(names)) != len(names):
        fail(f"{path}: repeated column names {names}")
    for column in columns:
        if column not in names:
            fail(f"{path}: no column '{column}' (has {', '.join(names)})")

    # Convert the rows
    body = lines[1:]
    for number, words in body:
        if len(words) != len(names):
            fail(f"{path}, line {number}: expected {len(names)} values, found {len(words)}")
    try:
        data = np.array([words for _, words in body], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, words in body:
            for word in words:
                to_number(word, path, number)
        fail(f"{path}: values that numpy cannot read")

    # Check the time axis
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        fail(f"{path}: time goes backwards")
    progress(f"read {path}: {len(time)} rows from {time[0]:.4g} s to {time[-1]:.4g} s")
    return Table(path, time, {column: data[:, names.index(column)] for column in columns})


def operating_point(folder):
    # Refuse a start from a transient op, which leaves latches metastable
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    for line in text.splitlines():
        if "Transient op started" in line or "Transient op failed" in line:
            fail(f"{path}: the operating point failed, and ngspice fell back to '{line.strip()}'")
    if "Initial Transient Solution" not in text:
        fail(f"{path}: no operating point before the transient")
    method = "gmin stepping" if "gmin stepping completed" in text else "Newton iteration"
    progress(f"{path}: operating point found by {method}")


def read_marks(folder):
    path = os.path.join(folder, "marks.txt")
    marks = {}
    for number, words in data_lines(path):
        if len(words) != 2:
            fail(f"{path}, line {number}: expected 'name value'")
        name = words[0].lower()
        if name in marks:
            fail(f"{path}, line {number}: mark '{name}' given twice")
        marks[name] = to_number(words[1], path, number)
    return marks


def mark(marks, name):
    if name not in marks:
        fail(f"marks.txt has no mark '{name}'")
    return marks[name]


def span(table, start, stop):
    time = table.time
    if not stop > start:
        fail(f"{table.path}: empty window from {start:.6g} s to {stop:.6g} s")
    if start < time[0] - END_SLACK or stop > time[-1] + END_SLACK:
        fail(f"{table.path}: window {start:.6g} s to {stop:.6g} s is outside the record "
             f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return max(start, time[0]), min(stop, time[-1])


def value_at(table, column, when):
    time = table.time
    if when < time[0] - END_SLACK or when > time[-1] + END_SLACK:
        fail(f"{table.path}: {column} is wanted at {when:.6g} s, outside the record")
    return float(np.interp(when, time, table[column]))


def window(table, column, start, stop):
    start, stop = span(table, start, stop)
    time, values = table.time, table[column]
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return times, samples


def crossings(table, column, level, rising=True):
    time, values = table.time, table[column]
    before, after = values[:-1], values[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[found]) / (after[found] - before[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def first_crossing(table, column, level, start, stop=None, rising=True):
    stop = table.time[-1] if stop is None else stop
    times = crossings(table, column, level, rising)
    times = times[(times >= start) & (times <= stop)]
    if len(times) == 0:
        direction = "rise" if rising else "fall"
        fail(f"{table.path}: {column} does not {direction} through {level:.6g} V "
             f"between {start:.6g} s and {stop:.6g} s")
    return float(times[0])


def rising_edges(table, column, vdd, start, stop):
    start, stop = span(table, start, stop)
    times = crossings(table, column, vdd / 2)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def peak_to_peak(table, column, start, stop):
    _, samples = window(table, column, start, stop)
    return float(samples.max() - samples.min())


def mean(table, column, start, stop):
    times, samples = window(table, column, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def resonance(folder, marks):
    vdd = mark(marks, "vdd")
    peaks = {}
    pulses = []

    # Take the adaptive runs that the record marks, at least one
    adaptive = [run for run in ("adaptive_a", "adaptive_b") if f"{run}_start" in marks]
    if not adaptive:
        fail("marks.txt has no adaptive run")
    for run in adaptive + ["forced"]:
        start = mark(marks, f"{run}_start")
        stop = mark(marks, f"{run}_stop")
        columns = ["vrail"] if run == "forced" else ["vrail", "decision"]
        table = read_table(folder, f"{run}.txt", columns)
        peaks[run] = peak_to_peak(table, "vrail", start, stop) * 1e3
        progress(f"{run}: {peaks[run]:.4g} mV p-p")

        # Count pulses during the ring-down
        if run != "forced":
            pulses.append(rising_edges(table, "decision", vdd, stop + 40e-9, stop + 140e-9))
            progress(f"{run}: {pulses[-1]} decision pulses after stop")

    if peaks["forced"] <= 0:
        fail("forced run has no peak-to-peak noise")
    worst = max(adaptive, key=lambda run: peaks[run])
    return {
        "pp_adaptive_mv": peaks[worst],
        "worst_phase": ("adaptive_a", "adaptive_b").index(worst),
        "pp_forced_mv": peaks["forced"],
        "reduction_pct": 100 * (1 - peaks[worst] / peaks["forced"]),
        "pulses_after_stop": max(pulses),
    }


def calibration(folder, marks):
    vdd = mark(marks, "vdd")
    period = mark(marks, "period")
    cycles = mark(marks, "cycles_after")
    bits = [f"trim{bit}" for bit in range(4)]
    table = read_table(folder, "calibration.txt", ["rst_n", "done", "decision", *bits, "isns"])

    # Time reset release to done
    released = first_crossing(table, "rst_n", vdd / 2, table.time[0])
    done = first_crossing(table, "done", vdd / 2, released)
    progress(f"reset released at {released:.6g} s, done at {done:.6g} s")

    # Read the trim code
    code = 0
    sampled = done + 2 * period
    for weight, bit in enumerate(bits):
        level = value_at(table, bit, sampled)
        if 0.1 * vdd < level < 0.9 * vdd:
            fail(f"{table.path}: {bit} is {level:.3g} V at {sampled:.6g} s, neither low nor high")
        code += int(level > vdd / 2) << weight

    # Average the sensor current after done
    stop = done + cycles * period
    return {
        "cal_cycles": (done - released) / period,
        "trim_code": code,
        "sensor_ma": abs(mean(table, "isns", done, stop)) * 1e3,
        "pulses_after_done": rising_edges(table, "decision", vdd, done, stop),
    }


def latch_threshold(table, column, vdd, start, stop):
    if not value_at(table, "dv", stop) > value_at(table, "dv", start):
        fail(f"{table.path}: dv does not rise from {start:.6g} s to {stop:.6g} s")
    if value_at(table, column, start) >= vdd / 2:
        fail(f"{table.path}: {column} is already high at {start:.6g} s")
    edge = first_crossing(table, column, vdd / 2, start, stop)
    threshold = value_at(table, "dv", edge) * 1e3
    progress(f"{table.path}: {column} trips at {threshold:.4g} mV")
    return threshold


def thresholds(folder, name, vdd, start, stop):
    table = read_table(folder, name, ["dv", "q_rise", "q_fall"])
    return (latch_threshold(table, "q_rise", vdd, start, stop),
            latch_threshold(table, "q_fall", vdd, start, stop))


def trip(folder, marks):
    vdd = mark(marks, "vdd")
    vsw_rise, vsw_fall = thresholds(folder, "trip.txt", vdd,
                                    mark(marks, "trip_from"), mark(marks, "trip_to"))
    offset_rise, offset_fall = thresholds(folder, "offset.txt", vdd,
                                          mark(marks, "offset_from"), mark(marks, "offset_to"))
    vsw = min(vsw_rise, vsw_fall)
    return {
        "vsw_mv": vsw,
        "vsw_error_mv": vsw - 20,
        "vsw_rise_mv": vsw_rise,
        "vsw_fall_mv": vsw_fall,
        "offset_pre_mv": min(offset_rise, offset_fall),
        "offset_rise_mv": offset_rise,
        "offset_fall_mv": offset_fall,
    }


def planted(folder, marks):
    vdd = mark(marks, "vdd")
    start, stop = mark(marks, "from"), mark(marks, "to")
    clean = min(thresholds(folder, "clean.txt", vdd, start, stop))
    fault = min(thresholds(folder, "planted.txt", vdd, start, stop))
    return {"planted_offset_mv": fault - clean}


def latency(folder, marks):
    vdd = mark(marks, "vdd")
    phases = mark(marks, "phases")
    if phases < 1 or phases != int(phases):
        fail(f"marks.txt: phases is {phases:g}, not a positive whole number")
    phases = int(phases)

    # Match the files to the phases: one record for all, or one each
    try:
        found = sorted(name for name in os.listdir(folder) if re.fullmatch(r"latency_\d+\.txt", name))
    except OSError as error:
        fail(f"cannot list {folder}: {error.strerror}")
    single = not found and os.path.exists(os.path.join(folder, "latency.txt"))
    expected = sorted(f"latency_{k}.txt" for k in range(phases))
    if not single and found != expected:
        fail(f"{folder}: found {found or 'no latency files'} for {phases} phases")

    gates = [(f"hg{i}", 0.9 * vdd, True) for i in range(7)]
    gates += [(f"fg{i}", 0.1 * vdd, False) for i in range(7)]
    columns = ["vrail"] + [gate for gate, _, _ in gates]
    shared = read_table(folder, "latency.txt", columns) if single else None
    results = []
    for k in range(phases):
        table = shared if single else read_table(folder, f"latency_{k}.txt", columns)

        # Keep each phase's search before the next burst in a shared record
        stop = mark(marks, f"{k + 1}_burst") if single and k + 1 < phases else None

        # Find the overshoot crossing
        quiet = mean(table, "vrail", mark(marks, f"{k}_quiet_from"), mark(marks, f"{k}_quiet_to"))
        crossed = first_crossing(table, "vrail", quiet + 0.020, mark(marks, f"{k}_burst"), stop)

        # Find the last gate off
        offs = {gate: first_crossing(table, gate, level, crossed, stop, rising=rising)
                for gate, level, rising in gates}
        last = max(offs, key=offs.get)
        results.append((offs[last] - crossed) * 1e9)
        progress(f"phase {k}: crossing at {crossed:.6g} s, {last} off last, {results[-1]:.4g} ns")

    worst = int(np.argmax(results))
    figures = {"latency_ns": results[worst], "worst_phase": worst}
    figures.update({f"latency_{k}_ns": value for k, value in enumerate(results)})
    return figures


def ripple(folder, marks):
    vdd = mark(marks, "vdd")
    table = read_table(folder, "ripple.txt", ["decision"])
    return {"damp_pulses": rising_edges(table, "decision", vdd, mark(marks, "from"), mark(marks, "to"))}


def kick(folder, marks):
    vdd = mark(marks, "vdd")
    start, stop = mark(marks, "kick"), mark(marks, "to")
    table = read_table(folder, "kick.txt", ["vrail", "decision"])
    quiet = mean(table, "vrail", mark(marks, "quiet_from"), mark(marks, "quiet_to"))

    # Take the rebound while the segments return, after the off edge has rung out
    _, samples = window(table, "vrail", mark(marks, "return_from"), stop)
    return {
        "pulses_after_kick": rising_edges(table, "decision", vdd, start, stop),
        "rebound_mv": (samples.max() - quiet) * 1e3,
    }


BENCHES = {
    "resonance": resonance,
    "calibration": calibration,
    "trip": trip,
    "planted": planted,
    "latency": latency,
    "ripple": ripple,
    "kick": kick,
}

# Decks that print their own figures still get their start checked
COMMANDS = ["start", *BENCHES]


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} [DIR]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")

    try:
        if not os.path.isdir(folder):
            fail(f"no folder {folder}")
        progress(f"{bench} in {folder}")
        operating_point(folder)
        figures = BENCHES[bench](folder, read_marks(folder)) if bench in BENCHES else {}
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.7g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
