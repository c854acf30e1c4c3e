# Square-wave droop

import sys

import numpy as np
import pytest

import cli
import droop
from conftest import CASES, INPUTS, measured, refused

sys.path.insert(0, str(INPUTS))
import make_cases  # noqa: E402

TIMING = ("--period", "1e-6", "--first-rise", "100e-9")
HIGH_PASS = CASES / "droop_highpass.dat"
LEVELS = CASES / "droop_levels.dat"


def high_pass_droop():
    # Steady state of a first-order high-pass, where each run decays by exp(-t / tau) about zero
    return 50 * (1 - np.exp(-(make_cases.DROOP_LATE - make_cases.DROOP_EARLY) / make_cases.DROOP_TAU))


def high_pass_step():
    half = make_cases.DROOP_PERIOD / 2 / make_cases.DROOP_TAU
    start = make_cases.DROOP_SWING / (1 + np.exp(-half))
    return 2 * start * np.exp(-make_cases.DROOP_EARLY / make_cases.DROOP_TAU)


# Known answers

def test_first_order_high_pass():
    figures = measured("droop.py", HIGH_PASS, *TIMING)
    assert figures["droop_high_pct"] == pytest.approx(high_pass_droop(), rel=1e-5)
    assert figures["droop_low_pct"] == pytest.approx(high_pass_droop(), rel=1e-5)
    assert figures["droop_pct"] == pytest.approx(high_pass_droop(), rel=1e-5)
    assert figures["step_mv"] == pytest.approx(1e3 * high_pass_step(), rel=1e-5)


def test_inverted_output_droops_the_same():
    figures = measured("droop.py", HIGH_PASS, *TIMING, "--vector", "vinv")
    assert figures["droop_high_pct"] == pytest.approx(high_pass_droop(), rel=1e-5)
    assert figures["droop_low_pct"] == pytest.approx(high_pass_droop(), rel=1e-5)
    assert figures["step_mv"] == pytest.approx(-1e3 * high_pass_step(), rel=1e-5)


@pytest.mark.parametrize("vector, high, low, worst", [
    ("vhigh", 10.0, 3.0, 10.0),
    ("vlow", 3.0, 10.0, 10.0),
    ("vaway", 4.0, -7.0, 7.0),
])
def test_unequal_runs(vector, high, low, worst):
    figures = measured("droop.py", LEVELS, *TIMING, "--vector", vector)
    assert figures["droop_high_pct"] == pytest.approx(high, abs=1e-5)
    assert figures["droop_low_pct"] == pytest.approx(low, abs=1e-5)
    assert figures["droop_pct"] == pytest.approx(worst, abs=1e-5)
    assert figures["step_mv"] == pytest.approx(200, abs=1e-4)


def test_later_point_sees_more_droop():
    # The runs are straight, so the droop grows in proportion to late - early
    figures = measured("droop.py", LEVELS, *TIMING, "--vector", "vhigh", "--late", "252.5e-9")
    assert figures["droop_high_pct"] == pytest.approx(5.0, abs=1e-5)
    assert figures["droop_low_pct"] == pytest.approx(1.5, abs=1e-5)


def test_levels_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 2.25, 3.0, 4.0])
    values = np.array([1.0, 0.9, 0.8, -1.0, -0.97, -0.95])
    result = droop.droop(time, values, 4.0, 0.0, 0.5, 1.5)
    assert result["step_mv"] == pytest.approx(1940)
    assert result["droop_high_pct"] == pytest.approx(100 * 0.1 / 1.94)
    assert result["droop_low_pct"] == pytest.approx(100 * 0.03 / 1.94)
    assert result["rise"] == 0.0 and result["fall"] == 2.0


def test_last_runs_are_taken():
    # Two periods whose high runs sag by 0.1 and then 0.3, and whose low runs stay flat
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0, 3.001, 4.0, 4.5])
    values = np.array([1.0, 0.9, -1.0, -1.0, 1.0, 0.7, -1.0, -1.0, -1.0])
    result = droop.droop(time, values, 2.0, 0.0, 0.001, 0.999)
    assert result["rise"] == 2.0 and result["fall"] == 3.0
    assert result["droop_high_pct"] == pytest.approx(100 * 0.3 * 0.998 / 0.999 / 2.0)
    assert result["droop_low_pct"] == pytest.approx(0.0, abs=1e-9)


# Refusals

def test_record_too_short():
    assert "too short" in refused("droop.py", CASES / "droop_short.dat", *TIMING)


def test_step_below_one_millivolt():
    assert "smaller than 1 mV" in refused("droop.py", LEVELS, *TIMING, "--vector", "vsmall")


def test_late_point_past_the_half_period():
    assert "inside a half period" in refused("droop.py", HIGH_PASS, *TIMING, "--late", "600e-9")


def test_first_rise_before_the_record():
    assert "before the record starts" in refused("droop.py", HIGH_PASS, "--period", "1e-6",
                                                "--first-rise=-1e-7")


def test_absent_vector():
    assert "no column 'vout'" in refused("droop.py", LEVELS, *TIMING, "--vector", "vout")


def test_missing_timing():
    assert "--first-rise" in refused("droop.py", HIGH_PASS, "--period", "1e-6")


@pytest.mark.parametrize("name, words", [
    ("no_such_droop.dat", "file not found"),
    ("fault_garbled.dat", "is not a number"),
    ("fault_nan.dat", "NaN in column"),
    ("fault_decreasing.dat", "does not increase"),
    ("fault_empty.dat", "file is empty"),
])
def test_broken_file(name, words):
    message = refused("droop.py", CASES / name, *TIMING)
    assert words in message and name in message


def test_nonpositive_period():
    with pytest.raises(cli.MeasureError, match="must be positive"):
        droop.droop(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.0, 0.0, 0.1, 0.2)
