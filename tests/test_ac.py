# Transimpedance, bandwidth and peaking

import sys

import numpy as np
import pytest

import ac
import cli
from conftest import CASES, INPUTS, measured, refused

sys.path.insert(0, str(INPUTS))
import make_cases  # noqa: E402

MID = 10e6


def db(response, frequency):
    return 20 * np.log10(np.abs(response(np.asarray(frequency, dtype=float))))


def expected(response, mid=MID):
    # Sample the response densely above the midband, then bisect the first -3 dB crossing
    mid_db = float(db(response, mid))
    grid = np.logspace(np.log10(mid), 11, 200001)
    level = db(response, grid)
    index = int(np.argmax(level <= mid_db - 3))
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if db(response, middle) > mid_db - 3:
            low = middle
        else:
            high = middle
    return {"rt_db": mid_db, "bw_mhz": low / 1e6, "peak_db": max(0.0, float(level.max() - mid_db))}


def check(figures, truth, bw_rel=2e-3, peak_abs=0.01):
    assert figures["rt_db"] == pytest.approx(truth["rt_db"], abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(truth["bw_mhz"], rel=bw_rel)
    assert figures["peak_db"] == pytest.approx(truth["peak_db"], abs=peak_abs)


# Log-f interpolation

def test_crossing_interpolates_in_log_frequency():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    magnitude = 10 ** (np.array([0.0, 0.0, 0.0, -6.0]) / 20)
    result = ac.analyse(frequency, magnitude, 1e7)
    assert result["bw_mhz"] == pytest.approx(10 ** 8.5 / 1e6, rel=1e-9)
    assert result["peak_db"] == 0


def test_midband_interpolates_in_log_frequency():
    frequency = np.array([1e6, 1e8, 1e10])
    magnitude = 10 ** (np.array([60.0, 70.0, 40.0]) / 20)
    result = ac.analyse(frequency, magnitude, 1e7)
    assert result["rt_db"] == pytest.approx(65.0)
    assert result["peak_db"] == pytest.approx(5.0)


def test_gain_below_midband_is_ignored():
    frequency = np.array([1e3, 1e5, 1e7, 1e8, 1e9])
    magnitude = 10 ** (np.array([20.0, 80.0, 60.0, 59.0, 50.0]) / 20)
    result = ac.analyse(frequency, magnitude, 1e7)
    assert result["peak_db"] == 0
    assert 100 < result["bw_mhz"] < 1000


# Known responses

def test_one_pole_with_dc_loop():
    check(measured("ac.py", CASES / "ac_onepole.dat"), expected(make_cases.one_pole))


def test_one_pole_bandwidth_is_the_pole():
    figures = measured("ac.py", CASES / "ac_onepole.dat")
    assert figures["rt_db"] == pytest.approx(20 * np.log10(2000), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(800, rel=5e-3)


def test_two_pole_q_of_one():
    figures = measured("ac.py", CASES / "ac_twopole.dat")
    check(figures, expected(make_cases.two_pole))

    # Q = 1 peaks at 1/sqrt(3/4) and falls 3 dB at sqrt((1 + sqrt 5) / 2) times fn
    assert figures["peak_db"] == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(500 * np.sqrt((1 + np.sqrt(5)) / 2), rel=3e-3)


def test_first_crossing_is_the_deep_dip():
    response = lambda f: make_cases.shaped(f, [(-4.0, 300e6, 0.02)])  # noqa: E731
    figures = measured("ac.py", CASES / "ac_dip_deep.dat")
    check(figures, expected(response))
    assert figures["bw_mhz"] < 300


def test_shallow_dip_leaves_the_roll_off():
    response = lambda f: make_cases.shaped(f, [(-2.5, 300e6, 0.02)])  # noqa: E731
    figures = measured("ac.py", CASES / "ac_dip_shallow.dat")
    check(figures, expected(response))
    assert figures["bw_mhz"] > 1900


@pytest.mark.parametrize("name", ["ac_peaks_low_high.dat", "ac_peaks_high_low.dat"])
def test_highest_of_two_peaks(name):
    figures = measured("ac.py", CASES / name)
    assert figures["peak_db"] == pytest.approx(1.0, abs=0.005)


def test_midband_option_moves_the_reference():
    figures = measured("ac.py", CASES / "ac_twopole.dat", "--mid", "100e6")
    check(figures, expected(make_cases.two_pole, mid=100e6))


# Real ngspice sweeps

def test_ngspice_rc_sweep():
    def network(frequency):
        omega = 2j * np.pi * frequency
        return 1 / (1 / 2e3 + omega * 100e-15 + 1 / (omega * 1e-3))

    check(measured("ac.py", CASES / "rc_ac.dat"), expected(network), bw_rel=1e-3, peak_abs=1e-3)


def test_ngspice_shunt_peaking():
    def network(frequency):
        s = 2j * np.pi * frequency
        return (2e3 + s * 240e-9) / (1 + s * 2e3 * 100e-15 + s * s * 240e-9 * 100e-15)

    figures = measured("ac.py", CASES / "peak_ac.dat")
    check(figures, expected(network), bw_rel=1e-3)
    assert figures["peak_db"] == pytest.approx(0.82, abs=0.01)


# Refusals

def test_no_roll_off():
    message = refused("ac.py", CASES / "ac_norolloff.dat")
    assert "never falls 3 dB" in message


def test_midband_outside_sweep():
    assert "outside the sweep" in refused("ac.py", CASES / "ac_onepole.dat", "--mid", "1e2")


def test_absent_vector():
    assert "no column 'vout'" in refused("ac.py", CASES / "ac_onepole.dat", "--vector", "vout")


def test_zero_frequency_refused():
    with pytest.raises(cli.MeasureError, match="0 Hz"):
        ac.analyse(np.array([0.0, 1e7, 1e9]), np.ones(3), 1e7)
