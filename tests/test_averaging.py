# Averaging errors of a mean reading

import numpy as np
import pytest

import averaging
from conftest import CASES, measured, refused


def test_white_noise_mean():
    figures = measured("averaging.py", "noise", CASES / "averaging_white.dat", "--durations", "10e-6,40e-6")
    # sigma^2 = S / (2 T) for a one-sided white density S
    assert figures["sigma_uv_10us"] == pytest.approx(1e6 * 10e-9 * np.sqrt(1 / (2 * 10e-6)), rel=2e-3)
    assert figures["sigma_uv_40us"] == pytest.approx(figures["sigma_uv_10us"] / 2, rel=2e-3)


def test_noise_against_direct_sum():
    frequency = np.logspace(2, 8, 601)
    density = 1e-8 * np.sqrt(1 + 1e4 / frequency)
    fine = np.linspace(100, 1e8, 4_000_001)
    power = 1e-16 * (1 + 1e4 / fine)
    direct = np.sqrt(np.trapezoid(power * np.sinc(fine * 20e-6) ** 2, fine))
    assert averaging.mean_sigma(frequency, density, 20e-6) == pytest.approx(direct, rel=5e-3)


def test_triangle_ripple_area():
    # A +/-40 mV triangle gives a running integral of 0.01 V times the period, peak to peak
    slow = measured("averaging.py", "ripple", CASES / "line_25.dat", "--freq", "25e6", "--skip", "100e-9")
    fast = measured("averaging.py", "ripple", CASES / "line_50.dat", "--freq", "50e6", "--skip", "100e-9")
    assert slow["ripple_area_mv_ns"] == pytest.approx(400, rel=1e-3)
    assert fast["ripple_area_mv_ns"] == pytest.approx(200, rel=1e-3)


# Refusals

def test_ripple_needs_a_whole_period():
    message = refused("averaging.py", "ripple", CASES / "line_short.dat", "--freq", "25e6", "--skip", "100e-9")
    assert "no whole" in message


def test_ripple_needs_a_clock():
    refused("averaging.py", "ripple", CASES / "line_25.dat", "--freq", "0")


def test_noise_needs_durations():
    assert "--durations" in refused("averaging.py", "noise", CASES / "averaging_white.dat")


def test_negative_density():
    with pytest.raises(Exception, match="not a real"):
        averaging.mean_sigma(np.array([1.0, 2.0]), np.array([1e-9, -1e-9]), 1e-6)


def test_garbled_file():
    refused("averaging.py", "noise", CASES / "fault_garbled.dat", "--durations", "1e-6")


def test_white_noise_chopped_step():
    figures = measured("averaging.py", "noise", CASES / "averaging_white.dat", "--durations", "10e-6",
                       "--settle", "20e-6", "--cycles", "1,16")
    # Two independent means per cycle: sigma^2 = 2 S / (2 T) / N
    single = 1e6 * 10e-9 * np.sqrt(1 / 10e-6)
    assert figures["step_sigma_uv_10us_1x"] == pytest.approx(single, rel=5e-3)
    assert figures["step_sigma_uv_10us_16x"] == pytest.approx(single / 4, rel=5e-3)


def test_chopped_step_against_direct_sum():
    frequency = np.logspace(1, 7, 601)
    density = 1e-8 * np.sqrt(1 + 1e5 / frequency)
    duration, settle, cycles = 20e-6, 30e-6, 4
    spacing = settle + duration
    fine = np.linspace(10, 1e7, 4_000_001)
    power = 1e-16 * (1 + 1e5 / fine)
    weight = np.sinc(fine * duration) ** 2 * 4 * np.sin(np.pi * fine * spacing) ** 2
    kernel = np.abs(sum(np.exp(-2j * np.pi * fine * 2 * spacing * index) for index in range(cycles)) / cycles) ** 2
    direct = np.sqrt(np.trapezoid(power * weight * kernel, fine))
    assert averaging.step_sigma(frequency, density, duration, settle, cycles) == pytest.approx(direct, rel=1e-2)


def test_chopping_needs_whole_cycles():
    refused("averaging.py", "noise", CASES / "averaging_white.dat", "--durations", "10e-6", "--cycles", "1.5")
