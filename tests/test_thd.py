# Harmonic distortion

import numpy as np
import pytest

import cli
import thd
from conftest import CASES, measured, refused


def root_sum(*amplitudes):
    return float(np.sqrt(np.sum(np.square(amplitudes))))


# Synthetic record with uneven steps, a start-up burst and a 10th harmonic outside the sum

def test_three_vectors_with_known_harmonics():
    figures = measured("thd.py", CASES / "thd_sine.dat", "--freq", "100e6", "--vectors", "vdiff,xp,xn")
    expected = {
        "thd_pct": 100 * root_sum(0.002, 0.002, 0.0008) / 0.2,
        "hd2_pct": 1.0,
        "hd3_pct": 1.0,
        "thd_xp_pct": 100 * root_sum(0.005, 0.001, 0.0004) / 0.1,
        "hd2_xp_pct": 5.0,
        "hd3_xp_pct": 1.0,
        "thd_xn_pct": 100 * root_sum(0.003, 0.001, 0.0004) / 0.1,
        "hd2_xn_pct": 3.0,
        "hd3_xn_pct": 1.0,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=5e-3), name


def test_vector_order_sets_the_unnamed_figures():
    figures = measured("thd.py", CASES / "thd_sine.dat", "--freq", "100e6", "--vectors", "xp,vdiff")
    assert figures["hd2_pct"] == pytest.approx(5.0, rel=5e-3)
    assert figures["hd2_vdiff_pct"] == pytest.approx(1.0, rel=5e-3)


def test_default_vector_and_periods():
    figures = measured("thd.py", CASES / "thd_sine.dat", "--freq", "100e6")
    assert set(figures) == {"thd_pct", "hd2_pct", "hd3_pct"}
    assert figures["hd2_pct"] == pytest.approx(1.0, rel=5e-3)


def test_burst_inside_a_longer_window_shows():
    figures = measured("thd.py", CASES / "thd_sine.dat", "--freq", "100e6", "--periods", "13")
    assert figures["hd2_pct"] > 1.5


# Real ngspice transient of polynomial sources

def test_ngspice_polynomial_sources():
    amplitude = 0.2
    fundamental = amplitude / 2 + 3 * 0.5 * amplitude ** 3 / 4
    third = 0.5 * amplitude ** 3 / 4
    figures = measured("thd.py", CASES / "thd_tran.dat", "--freq", "100e6", "--vectors", "vdiff,xp,xn")
    assert figures["hd2_xp_pct"] == pytest.approx(100 * 0.25 * amplitude ** 2 / 2 / fundamental, rel=5e-3)
    assert figures["hd2_xn_pct"] == pytest.approx(100 * 0.15 * amplitude ** 2 / 2 / fundamental, rel=5e-3)
    assert figures["hd3_xp_pct"] == pytest.approx(100 * third / fundamental, rel=5e-3)
    assert figures["hd2_pct"] == pytest.approx(100 * 0.1 * amplitude ** 2 / 2 / (2 * fundamental), rel=5e-3)
    assert figures["thd_pct"] == pytest.approx(np.hypot(figures["hd2_pct"], figures["hd3_pct"]), rel=1e-3)


# Function level

def test_exact_tones_on_a_uniform_grid():
    time = np.linspace(0, 4e-8, 4001)
    theta = 2 * np.pi * 1e8 * time
    values = 1.0 + np.cos(theta) + 0.03 * np.sin(2 * theta) + 0.04 * np.cos(9 * theta)
    result = thd.distortion(time, values, 1e8, 4)
    assert result["hd2"] == pytest.approx(3.0, rel=1e-3)
    assert result["hd3"] == pytest.approx(0.0, abs=1e-3)
    assert result["thd"] == pytest.approx(5.0, rel=1e-3)


def test_too_coarse_record():
    time = np.linspace(0, 1e-7, 101)
    with pytest.raises(cli.MeasureError, match="samples per period"):
        thd.distortion(time, np.sin(2 * np.pi * 1e8 * time), 1e8, 10)


# Refusals

def test_short_record():
    message = refused("thd.py", CASES / "thd_short.dat", "--freq", "100e6")
    assert "fewer than the 10 requested" in message


def test_no_fundamental_at_the_given_frequency():
    message = refused("thd.py", CASES / "thd_sine.dat", "--freq", "50e6", "--periods", "5")
    assert "no 5e+07 Hz fundamental" in message


def test_absent_further_vector():
    assert "no column 'xq'" in refused("thd.py", CASES / "thd_sine.dat", "--freq", "100e6",
                                       "--vectors", "vdiff,xq")


def test_frequency_required():
    assert "--freq" in refused("thd.py", CASES / "thd_sine.dat")
