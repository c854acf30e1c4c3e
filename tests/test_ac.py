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

# A one-pole high-pass falls exactly 3 dB, rather than 10 log10(2) dB, at this multiple of its pole
THREE_DB = 1 / np.sqrt(10 ** 0.3 - 1)


def db(response, frequency):
    return 20 * np.log10(np.abs(response(np.asarray(frequency, dtype=float))))


def first_crossing(response, mid, mid_db, end):
    # Sample from the midband toward end, then bisect the first point 3 dB below the midband
    grid = np.logspace(np.log10(mid), end, 200001)
    level = db(response, grid)
    index = int(np.argmax(level <= mid_db - 3))
    inside, outside = grid[index - 1], grid[index]
    for _ in range(60):
        middle = np.sqrt(inside * outside)
        if db(response, middle) > mid_db - 3:
            inside = middle
        else:
            outside = middle
    return inside, level


def expected(response, mid=MID):
    mid_db = float(db(response, mid))
    corner, level = first_crossing(response, mid, mid_db, 11)
    return {"rt_db": mid_db, "bw_mhz": corner / 1e6, "peak_db": max(0.0, float(level.max() - mid_db))}


def check(figures, truth, bw_rel=2e-3, peak_abs=0.01):
    assert figures["rt_db"] == pytest.approx(truth["rt_db"], abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(truth["bw_mhz"], rel=bw_rel)
    assert figures["peak_db"] == pytest.approx(truth["peak_db"], abs=peak_abs)


def expected_low(response, mid=MID, start=1e5, stop=1e8):
    # Take the low corner as the first crossing below the midband, and the flat band's extremes on a dense grid
    mid_db = float(db(response, mid))
    corner, _ = first_crossing(response, mid, mid_db, 2)
    band = db(response, np.logspace(np.log10(start), np.log10(stop), 300001)) - mid_db
    return {"low_corner_khz": corner / 1e3, "flat_max_db": float(band.max()), "flat_min_db": float(band.min())}


def check_low(figures, truth, corner_rel=2e-3, flat_abs=2e-3):
    assert figures["low_corner_khz"] == pytest.approx(truth["low_corner_khz"], rel=corner_rel)
    assert figures["flat_max_db"] == pytest.approx(truth["flat_max_db"], abs=flat_abs)
    assert figures["flat_min_db"] == pytest.approx(truth["flat_min_db"], abs=flat_abs)
    assert figures["flat_dev_db"] == pytest.approx(max(figures["flat_max_db"], -figures["flat_min_db"]), abs=1e-6)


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


def test_low_end_interpolates_in_log_frequency():
    # The flat band's ends fall between points, and the corner lies between 10 kHz and 1 MHz
    frequency = np.array([1e4, 1e6, 1e7, 1e9])
    magnitude = 10 ** (np.array([-10.0, 1.0, 0.0, -6.0]) / 20)
    result = ac.low_end(frequency, magnitude, 1e7, 1e5, 1e8)
    assert result["flat_max_db"] == pytest.approx(1.0)
    assert result["flat_min_db"] == pytest.approx(-4.5)
    assert result["flat_dev_db"] == pytest.approx(4.5)
    assert result["low_corner_khz"] == pytest.approx(10 ** (6 - 8 / 11) / 1e3, rel=1e-9)


def test_low_end_scans_down_from_the_midband():
    # A notch above the midband and a gain bump below the corner are both left out of the corner
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 3e7, 1e8])
    magnitude = 10 ** (np.array([10.0, -6.0, 0.0, 0.0, 0.0, -20.0, 0.0]) / 20)
    result = ac.low_end(frequency, magnitude, 1e7, 1e5, 1e7)
    assert result["low_corner_khz"] == pytest.approx(10 ** 4.5 / 1e3, rel=1e-9)
    assert result["flat_min_db"] == 0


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


# Response below the midband

def test_band_pass_low_corner():
    figures = measured("ac.py", CASES / "ac_band_pass.dat")
    check_low(figures, expected_low(make_cases.band_pass))
    assert figures["low_corner_khz"] == pytest.approx(20 * THREE_DB, rel=5e-4)

    # The one-pole high-pass is down 10 log10(1 + 0.2^2) at the flat band's start
    assert figures["flat_min_db"] == pytest.approx(-10 * np.log10(1.04), abs=2e-3)
    assert figures["flat_max_db"] == pytest.approx(0, abs=2e-3)
    assert figures["flat_dev_db"] == pytest.approx(10 * np.log10(1.04), abs=2e-3)


def test_flat_start_option_moves_the_band():
    figures = measured("ac.py", CASES / "ac_band_pass.dat", "--flat-start", "1e6")
    assert figures["flat_min_db"] == pytest.approx(-10 * np.log10(1.0004), abs=2e-4)
    assert figures["low_corner_khz"] == pytest.approx(20 * THREE_DB, rel=5e-4)


def test_flat_stop_option_drops_a_late_bump():
    figures = measured("ac.py", CASES / "ac_dip_then_bump.dat", "--flat-stop", "1e7")
    assert figures["flat_max_db"] == pytest.approx(0, abs=2e-3)
    assert figures["flat_min_db"] == pytest.approx(-1.2, abs=2e-3)


@pytest.mark.parametrize("name, high, low", [
    ("ac_flat_dip.dat", 0.0, -1.6),
    ("ac_flat_rise.dat", 0.7, 0.0),
    ("ac_dip_then_bump.dat", 0.5, -1.2),
    ("ac_bump_then_dip.dat", 0.9, -0.4),
])
def test_flat_band_extremes(name, high, low):
    figures = measured("ac.py", CASES / name)
    response = lambda f: make_cases.flat(f, make_cases.AC_FLAT_CASES[name])  # noqa: E731
    check_low(figures, expected_low(response))
    assert figures["flat_max_db"] == pytest.approx(high, abs=3e-3)
    assert figures["flat_min_db"] == pytest.approx(low, abs=3e-3)
    assert figures["flat_dev_db"] == pytest.approx(max(high, -low), abs=3e-3)
    assert figures["low_corner_khz"] == pytest.approx(make_cases.AC_FLAT_CORNER / 1e3 * THREE_DB, rel=5e-4)


def test_deep_dip_is_the_low_corner():
    # The first point 3 dB down on the way from the midband lies on the dip's upper flank
    figures = measured("ac.py", CASES / "ac_deep_dip.dat")
    response = lambda f: make_cases.flat(f, make_cases.AC_FLAT_CASES["ac_deep_dip.dat"])  # noqa: E731
    check_low(figures, expected_low(response))
    flank = 10 ** (6.5 + 0.1 * np.sqrt(np.log(4 / 3)))
    assert figures["low_corner_khz"] == pytest.approx(flank / 1e3, rel=2e-3)
    assert figures["flat_min_db"] == pytest.approx(-4.0, abs=3e-3)


# Real ngspice sweeps

def test_ngspice_rc_sweep():
    def network(frequency):
        omega = 2j * np.pi * frequency
        return 1 / (1 / 2e3 + omega * 100e-15 + 1 / (omega * 1e-3))

    figures = measured("ac.py", CASES / "rc_ac.dat")
    check(figures, expected(network), bw_rel=1e-3, peak_abs=1e-3)
    check_low(figures, expected_low(network), corner_rel=1e-3)

    # The 1 mH shunt sets the corner at R / (2 pi L)
    assert figures["low_corner_khz"] == pytest.approx(2e3 / (2 * np.pi * 1e-3) / 1e3 * THREE_DB, rel=2e-3)


def test_ngspice_shunt_peaking():
    def network(frequency):
        s = 2j * np.pi * frequency
        peaked = (2e3 + s * 240e-9) / (1 + s * 2e3 * 100e-15 + s * s * 240e-9 * 100e-15)
        return 1 / (1 / peaked + 1 / (s * 10e-3))

    figures = measured("ac.py", CASES / "peak_ac.dat")
    check(figures, expected(network), bw_rel=1e-3)
    check_low(figures, expected_low(network), corner_rel=1e-3)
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


def test_sweep_starting_above_the_flat_band():
    assert "above the flat band start" in refused("ac.py", CASES / "ac_late_start.dat")


def test_sweep_ending_below_the_flat_band():
    assert "below the flat band stop" in refused("ac.py", CASES / "ac_band_pass.dat", "--flat-stop", "2e10")


def test_flat_start_not_below_the_midband():
    assert "not below the midband" in refused("ac.py", CASES / "ac_band_pass.dat", "--flat-start", "2e7",
                                              "--flat-stop", "1e8")


def test_no_low_corner():
    assert "never falls 3 dB below its midband value down to" in refused("ac.py", CASES / "ac_no_low_corner.dat")


def test_nan_in_the_sweep(tmp_path):
    lines = (CASES / "ac_band_pass.dat").read_text().splitlines()
    fields = lines[100].split()
    lines[100] = " " + "  ".join(fields[:1] + ["nan"] + fields[2:])
    broken = tmp_path / "ac_nan.dat"
    broken.write_text("\n".join(lines) + "\n")
    assert "NaN" in refused("ac.py", broken)


def test_nan_refused_by_the_functions():
    frequency = np.logspace(3, 10, 351)
    magnitude = np.abs(make_cases.band_pass(frequency))
    magnitude[50] = np.nan
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        ac.low_end(frequency, magnitude, MID, 1e5, 1e8)
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        ac.analyse(frequency, magnitude, MID)


def test_missing_file():
    assert "file not found" in refused("ac.py", CASES / "no_such_ac.dat")
