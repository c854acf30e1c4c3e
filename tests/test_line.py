# Test-mode line fit

import numpy as np
import pytest

import cli
import line
from conftest import CASES, measured, refused

FILES = [CASES / f"line_{name}.dat" for name in ("0", "25", "50", "100")]
FREQS = "0,25e6,50e6,100e6"


def fitted(vector):
    return measured("line.py", *FILES, "--freqs", FREQS, "--vector", vector, "--skip", "100e-9")


def test_straight_rising_line():
    figures = fitted("vdiff")
    assert figures["line_err_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(20, abs=1e-4)
    for name, value in {"mean_0_mv": 100, "mean_25_mv": 105, "mean_50_mv": 110, "mean_100_mv": 120}.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_straight_falling_line():
    figures = fitted("vdown")
    assert figures["line_err_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(-20, abs=1e-4)


# Largest residual at either inner point; worked by hand from the normal equations

def test_bend_at_25_mhz():
    figures = fitted("vbend25")
    assert figures["mean_25_mv"] == pytest.approx(105.6, abs=1e-4)
    assert figures["line_err_pct"] == pytest.approx(100 * 0.411429 / 20, abs=1e-3)


def test_bend_at_50_mhz():
    figures = fitted("vbend50")
    assert figures["mean_50_mv"] == pytest.approx(110.6, abs=1e-4)
    assert figures["line_err_pct"] == pytest.approx(100 * 0.445714 / 20, abs=1e-3)


def test_fit_against_numpy_in_both_orders():
    frequencies = [0, 25e6, 50e6, 100e6]
    for means in ([0.1, 0.1056, 0.110, 0.120], [0.1, 0.105, 0.1106, 0.120], [0.12, 0.1144, 0.110, 0.100]):
        slope, offset = np.polyfit(frequencies, means, 1)
        worst = np.abs(np.array(means) - slope * np.array(frequencies) - offset).max()
        error, step = line.fit(frequencies, means)
        assert error == pytest.approx(100 * worst / abs(means[3] - means[0]), rel=1e-9)
        assert step == pytest.approx(means[3] - means[0])


def test_whole_periods_only():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.1 + 0.05 * np.sin(2 * np.pi * 25e6 * time)
    assert line.window_mean(time, values, 25e6, 0.1e-6) == pytest.approx(0.1, abs=1e-7)
    assert line.window_mean(time, values, 0.0, 0.5e-6) != pytest.approx(0.1, abs=1e-5)


def test_time_weighted_mean():
    time = np.array([0.0, 1.0, 1.1, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert line.window_mean(time, values, 0.0, 0.0) == pytest.approx((0.05 + 1.9) / 3)


# Refusals

def test_fewer_than_three_points():
    assert "at least 3 points" in refused("line.py", *FILES[:2], "--freqs", "0,25e6", "--skip", "100e-9")


def test_file_count_must_match():
    assert "4 files but 3 frequencies" in refused("line.py", *FILES, "--freqs", "0,25e6,50e6")


def test_zero_step():
    message = refused("line.py", FILES[0], FILES[0], FILES[0], "--freqs", "0,25e6,50e6", "--skip", "100e-9")
    assert "does not step" in message


def test_step_at_solver_tolerance():
    # a dead injector's means, 48 mV each with a 1e-7 mV spread
    means = [0.048377, 0.048377 + 1e-10, 0.048377 - 1e-10, 0.048377 + 2e-10]
    with pytest.raises(cli.MeasureError, match="does not step"):
        line.fit([0, 25e6, 50e6, 100e6], means)


def test_short_file():
    message = refused("line.py", FILES[0], CASES / "line_short.dat", *FILES[2:], "--freqs", FREQS,
                      "--skip", "100e-9")
    assert "line_short.dat: the record holds less than one" in message


def test_skip_beyond_the_record():
    assert "before the" in refused("line.py", *FILES, "--freqs", FREQS, "--skip", "1e-6")


def test_repeated_frequency():
    with pytest.raises(cli.MeasureError, match="repeat"):
        line.fit([0, 25e6, 25e6], [0.1, 0.2, 0.3])


def test_bad_frequency_list():
    assert "not a comma-separated list" in refused("line.py", *FILES, "--freqs", "0,25M,50e6,100e6")
