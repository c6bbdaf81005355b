# Figure reading of the temperature-drift sweep
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import temperature_drift as drift  # noqa: E402


def test_reads_the_named_figure():
    line = "trip tt temp=-40: t_done=3.7e-07, trim_code=9, vsw_mv=19.652, vsw_error_mv=-0.348"
    assert drift.figure(line, "trim_code") == 9
    assert drift.figure(line, "vsw_mv") == pytest.approx(19.652)
    assert drift.figure(line, "vsw_error_mv") == pytest.approx(-0.348)


def test_missing_figure_fails():
    with pytest.raises(drift.DriftError):
        drift.figure("trip tt: vsw_mv=19.6", "trim_code")


def test_repeated_figure_fails():
    with pytest.raises(drift.DriftError):
        drift.figure("offset_rise_mv=1.0, offset_rise_mv=2.0", "offset_rise_mv")
