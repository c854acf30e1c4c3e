# Step settling

import numpy as np
import pytest

import settle
from conftest import CASES, measured, refused

STEPS = CASES / "settle_steps.dat"
TAU = 4e-6
BAND = 40e-6


def settled(vector, *options):
    return measured("settle.py", STEPS, "--vector", vector, "--start", "1e-6", "--band", str(BAND), *options)


def window_share(begin, end):
    # Mean of 1 - exp(-t / tau) over the window, worked by hand
    return 1 - TAU / (end - begin) * (np.exp(-begin / TAU) - np.exp(-end / TAU))


def test_rising_exponential():
    figures = settled("vrise", "--window", "300e-9,700e-9")
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * np.log(0.03 / BAND), rel=2e-3)
    assert figures["initial_mv"] == pytest.approx(100, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(30, abs=1e-4)
    assert figures["window_share"] == pytest.approx(window_share(300e-9, 700e-9), rel=1e-4)


def test_falling_exponential():
    figures = settled("vfall", "--window", "300e-9,700e-9")
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * np.log(0.03 / BAND), rel=2e-3)
    assert figures["step_mv"] == pytest.approx(-30, abs=1e-4)
    assert figures["window_share"] == pytest.approx(window_share(300e-9, 700e-9), rel=1e-4)


def test_wider_band_settles_sooner_in_both_orders():
    narrow = settled("vrise")["settle_us"]
    wide = measured("settle.py", STEPS, "--vector", "vrise", "--start", "1e-6", "--band", str(4 * BAND))["settle_us"]
    assert narrow - wide == pytest.approx(1e6 * TAU * np.log(4), rel=5e-3)


def test_later_window_sees_more():
    early = settled("vrise", "--window", "300e-9,700e-9")["window_share"]
    late = settled("vrise", "--window", "3e-6,5e-6")["window_share"]
    assert early < 0.2 < 0.5 < late


def test_named_figures():
    figures = settled("vrise", "--name", "Power Up")
    assert set(figures) == {"power_up_settle_us", "power_up_initial_mv", "power_up_final_mv", "power_up_step_mv"}


def test_flat_record_settles_at_once():
    assert settled("vflat")["settle_us"] == 0


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 20.0])
    values = np.array([0.0, 1.0, 0.5, 0.0, 0.0])
    assert settle.settle_time(time, values, 0.0, 0.25) == pytest.approx(2.5)


def test_reference_replaces_the_final_value():
    # The record ends at 0.5; about 0.4 it leaves the 0.25 band later, and about 0 it never settles
    time = np.array([0.0, 1.0, 2.0, 3.0, 20.0])
    values = np.array([0.0, 1.0, 0.5, 0.5, 0.5])
    assert settle.settle_time(time, values, 0.0, 0.25) == pytest.approx(1.5)
    assert settle.settle_time(time, values, 0.0, 0.25, reference=0.4) == pytest.approx(1.7)
    with pytest.raises(settle.cli.MeasureError, match="ends outside"):
        settle.settle_time(time, values, 0.0, 0.25, reference=0.0)


# Refusals

def test_record_that_has_not_settled():
    assert "last tenth" in refused("settle.py", STEPS, "--vector", "vlate", "--start", "1e-6", "--band", str(BAND))


def test_window_share_of_no_step():
    assert "inside the" in refused("settle.py", STEPS, "--vector", "vflat", "--start", "1e-6", "--band", str(BAND),
                                   "--window", "300e-9,700e-9")


def test_window_outside_record():
    assert "outside the record" in refused("settle.py", STEPS, "--vector", "vrise", "--start", "1e-6",
                                           "--band", str(BAND), "--window", "70e-6,90e-6")


def test_step_after_record():
    assert "before the step" in refused("settle.py", STEPS, "--vector", "vrise", "--start", "1e-3", "--band", str(BAND))


def test_missing_band():
    refused("settle.py", STEPS, "--vector", "vrise")


def test_garbled_file():
    refused("settle.py", CASES / "fault_garbled.dat", "--band", "1e-3")


def test_missing_file():
    assert "not found" in refused("settle.py", CASES / "no_such.dat", "--band", "1e-3")
