from pathlib import Path

import pytest

from etaquad.hold import drift
from etaquad.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_slopes_scale_to_the_refresh_period():
    figures = drift(CASES / "hold_known.log", 490)
    assert figures["drift_zero_pct"] == pytest.approx(100 * 0.0005 * 10 / 0.4491)
    assert figures["drift_fs_pct"] == pytest.approx(-100 * 0.0009 * 10 / 0.4491)
    assert figures["fg1_mv"] == pytest.approx(-1.0)
    assert figures["a_gate_mv"] == pytest.approx(-4.9)


def test_drift_takes_the_larger_of_either_sign():
    full_scale_worse = drift(CASES / "hold_known.log", 490)
    assert full_scale_worse["drift_pct"] == full_scale_worse["drift_fs_pct"] < 0
    zero_worse = drift(CASES / "hold_zero_worse.log", 490)
    assert zero_worse["drift_pct"] == zero_worse["drift_zero_pct"] > 0
    assert abs(zero_worse["drift_fs_pct"]) < zero_worse["drift_zero_pct"]


def test_step_keeps_its_sign():
    assert drift(CASES / "hold_known.log", 490)["step_pct"] == pytest.approx(-100 * 0.0009 / 0.4491)


@pytest.mark.parametrize("case, message", [
    ("missing.log", "no such log"),
    ("empty.log", "empty"),
    ("hold_no_step.log", "no value for step_worst_v"),
    ("hold_garbled.log", "holds no number"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        drift(CASES / case, 490)
