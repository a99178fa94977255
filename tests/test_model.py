import math
from pathlib import Path

import numpy as np
import pytest

from etaquad.model import (LEVEL_LENGTH, LEVEL_START, LEVELS, agree_db, fit_pair, fit_pole, level_means,
                           model_card, pair_current, read_record)
from etaquad.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
THERMAL = 0.0257
KNOWN = {"beta": 124e-6, "nslope": 1.36, "theta": 1.6, "vbias": -0.014}
GATE_SLOPE = 0.48
SOURCE_SLOPE = 0.38
KNOWN_KEQ = 0.5 * (GATE_SLOPE + KNOWN["nslope"] * SOURCE_SLOPE)


def known_pair(scale=1.0):
    diff = np.array(LEVELS, float)
    current = pair_current(diff, KNOWN["beta"], KNOWN_KEQ, KNOWN["nslope"], KNOWN["theta"], KNOWN["vbias"], THERMAL)
    return diff, scale * current


# SQUARE-LAW FIT

def test_fit_returns_the_known_parameters():
    diff, current = known_pair()
    params = fit_pair(diff, current, GATE_SLOPE, SOURCE_SLOPE, THERMAL)
    assert params["beta"] == pytest.approx(KNOWN["beta"], rel=0.01)
    assert params["keq"] == pytest.approx(KNOWN_KEQ, rel=0.01)
    assert params["nslope"] == pytest.approx(KNOWN["nslope"], rel=0.01)
    assert params["theta"] == pytest.approx(KNOWN["theta"], rel=0.02)
    assert params["vbias"] == pytest.approx(KNOWN["vbias"], abs=1e-3)
    assert params["fit_error"] < 1e-3


def test_twice_the_current_reads_twice_beta():
    diff, current = known_pair(2.0)
    params = fit_pair(diff, current, GATE_SLOPE, SOURCE_SLOPE, THERMAL)
    assert params["beta"] == pytest.approx(2 * KNOWN["beta"], rel=0.01)
    assert params["keq"] == pytest.approx(KNOWN_KEQ, rel=0.01)


def test_follower_slope_of_the_wrong_sign_fails():
    diff, current = known_pair()
    with pytest.raises(MeasurementError, match="no positive k_eq"):
        fit_pair(diff, current, GATE_SLOPE, -SOURCE_SLOPE, THERMAL)


def test_current_that_is_no_square_law_fails():
    diff, _ = known_pair()
    with pytest.raises(MeasurementError, match="leaves"):
        fit_pair(diff, 1e-6 * (1 + np.abs(diff)), GATE_SLOPE, SOURCE_SLOPE, THERMAL)


def test_negative_current_fails():
    diff, current = known_pair()
    with pytest.raises(MeasurementError, match="not positive"):
        fit_pair(diff, -current, GATE_SLOPE, SOURCE_SLOPE, THERMAL)


# AVERAGER POLE

def step_record(resistance, tau, current=1e-6, step=2.0002e-6, stop=40e-6):
    time = np.linspace(0, stop, 4001)
    vout = np.where(time > step, resistance * current * (1 - np.exp(-(time - step) / tau)), 0.0)
    return time, vout


def test_pole_fit_returns_resistance_and_tau():
    params = fit_pole(*step_record(500e3, 3.2e-6))
    assert params["rout"] == pytest.approx(500e3, rel=0.005)
    assert params["tau"] == pytest.approx(3.2e-6, rel=0.005)


def test_pole_fit_sees_a_doubled_capacitor():
    assert fit_pole(*step_record(500e3, 6.4e-6))["tau"] == pytest.approx(6.4e-6, rel=0.005)


def test_falling_step_fails():
    time, vout = step_record(500e3, 3.2e-6)
    with pytest.raises(MeasurementError, match="positive current step"):
        fit_pole(time, -vout)


def test_record_ending_within_five_tau_fails():
    with pytest.raises(MeasurementError, match="5 tau"):
        fit_pole(*step_record(500e3, 10e-6))


# RECORDS

def staircase_record(path):
    time = np.linspace(0, LEVEL_START + len(LEVELS) * LEVEL_LENGTH, 20001)
    # each level starts 20 ns after its boundary, as the deck's steps do
    index = np.clip(np.floor((time - LEVEL_START - 20e-9) / LEVEL_LENGTH).astype(int), 0, len(LEVELS) - 1)
    diff = np.where(time < LEVEL_START + 20e-9, 0.0, np.array(LEVELS)[index])
    current = 1e-7 + 2e-6 * diff**2
    np.savetxt(path, np.column_stack([time, diff, time, current]))


def test_level_means_read_each_level(tmp_path):
    staircase_record(tmp_path / "pair.dat")
    time, columns = read_record(tmp_path / "pair.dat", ("diff", "ipair"))
    means = level_means(time, columns)
    assert means["diff"] == pytest.approx(np.array(LEVELS), abs=1e-9)
    assert means["ipair"] == pytest.approx(1e-7 + 2e-6 * np.array(LEVELS)**2, rel=1e-6)


def test_staircase_of_other_levels_fails(tmp_path):
    staircase_record(tmp_path / "pair.dat")
    time, columns = read_record(tmp_path / "pair.dat", ("diff", "ipair"))
    columns["diff"] = 2 * columns["diff"]
    with pytest.raises(MeasurementError, match="staircase"):
        level_means(time, columns)


@pytest.mark.parametrize("case, columns, message", [
    ("missing.dat", ("vout",), "no such record"),
    ("empty.log", ("vout",), "too short"),
    ("model_averager_nan.dat", ("vout",), "finite"),
    ("model_pair_short_row.dat", ("diff", "ipair", "iout"), "expected 6"),
    ("linearity_garbled.log", ("vout",), "not a row of numbers"),
])
def test_bad_records_fail(case, columns, message):
    with pytest.raises(MeasurementError, match=message):
        read_record(CASES / case, columns)


# MODEL CARD AND AGREEMENT

def test_agreement_in_db():
    assert agree_db(0.2, 0.1) == pytest.approx(20 * math.log10(2))
    assert agree_db(0.1, 0.2) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(MeasurementError):
        agree_db(-0.1, 0.1)


def test_model_card_needs_every_parameter():
    params = dict(KNOWN, keq=0.5, kmirror=0.5, rout=5e5, voffset=1e-3, tau=3.2e-6)
    assert model_card(params).startswith(".model etaquad_fit etaquad_model beta=0.000124 ")
    del params["tau"]
    with pytest.raises(MeasurementError, match="tau"):
        model_card(params)
