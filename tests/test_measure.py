# Bench measurement tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
GENERATOR = ROOT / "tests" / "make_cases.py"
CASES = ROOT / "tests" / "cases"

# Figures are printed to 7 digits, and each record is built to within 0.1 uV and 0.01 ps
TOLERANCE = 1e-3

KNOWN = [
    ("resonance_a_worse", "resonance", {"pp_adaptive_mv": 120, "worst_phase": 0,
                                        "pp_forced_mv": 250, "reduction_pct": 52,
                                        "pulses_after_stop": 3}),
    ("resonance_b_worse", "resonance", {"pp_adaptive_mv": 140, "worst_phase": 1,
                                        "pp_forced_mv": 200, "reduction_pct": 30,
                                        "pulses_after_stop": 2}),
    ("resonance_b_only", "resonance", {"pp_adaptive_mv": 140, "worst_phase": 1,
                                       "pp_forced_mv": 200, "reduction_pct": 30,
                                       "pulses_after_stop": 1}),
    ("calibration", "calibration", {"cal_cycles": 150.25, "trim_code": 10, "sensor_ma": 0.4,
                                    "pulses_after_done": 2}),
    ("trip_rise_lower", "trip", {"vsw_mv": 18, "vsw_error_mv": -2, "vsw_rise_mv": 18,
                                 "vsw_fall_mv": 23, "offset_pre_mv": -12, "offset_rise_mv": -7,
                                 "offset_fall_mv": -12}),
    ("trip_fall_lower", "trip", {"vsw_mv": 21, "vsw_error_mv": 1, "vsw_rise_mv": 26,
                                 "vsw_fall_mv": 21, "offset_pre_mv": 4, "offset_rise_mv": 4,
                                 "offset_fall_mv": 9}),
    ("planted_negative", "planted", {"planted_offset_mv": -25}),
    ("latency_middle_worst", "latency", {"latency_ns": 3.1, "worst_phase": 1,
                                         "latency_0_ns": 2.5, "latency_1_ns": 3.1,
                                         "latency_2_ns": 2.8}),
    ("latency_first_worst", "latency", {"latency_ns": 3.6, "worst_phase": 0,
                                        "latency_0_ns": 3.6, "latency_1_ns": 2.2}),
    ("ripple_count", "ripple", {"damp_pulses": 3}),
    ("ripple_quiet", "ripple", {"damp_pulses": 0}),
    ("kick", "kick", {"pulses_after_kick": 1, "rebound_mv": 12}),
    ("kick_late_return", "kick", {"pulses_after_kick": 1, "rebound_mv": 0}),
]

BROKEN = [
    ("bad_no_adaptive", "resonance", "no adaptive run"),
    ("bad_missing_file", "ripple", "cannot read"),
    ("bad_missing_column", "ripple", "no column 'decision'"),
    ("bad_garbled_number", "ripple", "'1.2.5e-9' is not a number"),
    ("bad_nan_value", "ripple", "'nan' is not a number"),
    ("bad_short_row", "ripple", "expected 2 values, found 1"),
    ("bad_garbled_mark", "ripple", "'3.4e-7x' is not a number"),
    ("bad_missing_mark", "ripple", "no mark 'to'"),
    ("bad_empty_window", "ripple", "empty window"),
    ("bad_no_crossing", "trip", "q_fall does not rise"),
    ("calibration_short", "calibration", "outside the record"),
    ("latency_gate_stuck", "latency", "fg2 does not fall"),
    ("latency_missing_phase", "latency", "for 3 phases"),
    ("latency_extra_phase", "latency", "for 2 phases"),
    ("latency_no_crossing", "latency", "vrail does not rise"),
    ("bad_op_fallback", "kick", "the operating point failed"),
    ("bad_no_log", "kick", "cannot read"),
    ("bad_no_transient", "kick", "no operating point before the transient"),
]


def run(*arguments, env=None, cwd=None):
    return subprocess.run([sys.executable, str(MEASURE), *arguments], capture_output=True,
                          text=True, env=env, cwd=cwd, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line '{line}'"
        found[name] = float(value)
    return found


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def load_measure():
    spec = importlib.util.spec_from_file_location("measure", MEASURE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp_table(module):
    time = np.arange(11.0)
    return module.Table("ramp", time, {"y": time.copy()})


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True, timeout=120)
    assert files(tmp_path) == files(CASES)
    for name in files(CASES):
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_every_case_is_used():
    named = {case for case, _, _ in KNOWN} | {case for case, _, _ in BROKEN}
    assert named == {path.name for path in CASES.iterdir() if path.is_dir()}


def test_cases_say_where_they_come_from():
    for name in files(CASES):
        first = (CASES / name).read_text().splitlines()[0]
        assert "make_cases.py" in first, name


@pytest.mark.parametrize("case, bench, expected", KNOWN, ids=[case for case, _, _ in KNOWN])
def test_known_answer(case, bench, expected):
    result = run(bench, str(CASES / case))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE), name


@pytest.mark.parametrize("case, bench, message", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_input_fails(case, bench, message):
    result = run(bench, str(CASES / case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_folder_from_environment(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "ripple_count"))
    result = run("ripple", env=env, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"damp_pulses": 3}


def test_folder_defaults_to_working_directory():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run("kick", env=env, cwd=CASES / "kick")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pulses_after_kick"] == 1


def test_start_alone_prints_nothing():
    result = run("start", str(CASES / "kick"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert "operating point found by gmin stepping" in result.stderr


def test_start_alone_fails_on_fallback():
    result = run("start", str(CASES / "bad_op_fallback"))
    assert result.returncode != 0
    assert "Transient op started" in result.stderr


def test_unknown_bench_fails():
    result = run("nonesuch", str(CASES / "kick"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_window_interpolates_its_ends():
    module = load_measure()
    table = ramp_table(module)
    assert module.peak_to_peak(table, "y", 2.5, 7.5) == pytest.approx(5.0)
    assert module.mean(table, "y", 2.5, 7.5) == pytest.approx(5.0)


def test_crossings_interpolate_and_keep_direction():
    module = load_measure()
    table = module.Table("tri", np.array([0.0, 1.0, 2.0, 3.0]), {"y": np.array([0.0, 4.0, 0.0, 4.0])})
    assert module.crossings(table, "y", 1.0).tolist() == pytest.approx([0.25, 2.25])
    assert module.crossings(table, "y", 1.0, rising=False).tolist() == pytest.approx([1.75])


def test_window_past_record_fails():
    module = load_measure()
    with pytest.raises(module.MeasureError):
        module.mean(ramp_table(module), "y", 5.0, 10.5)


def test_latency_single_record(tmp_path):
    # Join the per-phase records of a known case into one record, each phase later than the last
    source = CASES / "latency_middle_worst"
    shift = 100e-9
    names, rows = None, []
    marks = {}
    for line in (source / "marks.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            marks[name] = float(value)
    for k in range(int(marks["phases"])):
        lines = [line for line in (source / f"latency_{k}.txt").read_text().splitlines()
                 if line and not line.startswith("#")]
        names = lines[0]
        for line in lines[1:]:
            values = line.split()
            rows.append(" ".join([repr(float(values[0]) + k * shift)] + values[1:]))
        for suffix in ("quiet_from", "quiet_to", "burst"):
            marks[f"{k}_{suffix}"] += k * shift
    (tmp_path / "run.log").write_text((source / "run.log").read_text())
    (tmp_path / "latency.txt").write_text("\n".join([names] + rows) + "\n")
    (tmp_path / "marks.txt").write_text("".join(f"{name} {value!r}\n" for name, value in marks.items()))
    result = run("latency", str(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for name, value in {"latency_ns": 3.1, "worst_phase": 1, "latency_0_ns": 2.5,
                        "latency_1_ns": 3.1, "latency_2_ns": 2.8}.items():
        assert abs(found[name] - value) < TOLERANCE, name
