# Model parameter fits on responses with known answers

import math

import numpy as np
import pytest

import cli
import loop
import modelfit

FREQUENCY = np.logspace(4, 10, 6 * 50 + 1)
PHOTODIODE = 200e-15


def rlc(frequency, r, l, c):
    s = 2j * np.pi * frequency
    return (r + s * l) / (1 + s * r * c + s * s * l * c)


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


# Block corner

@pytest.mark.parametrize("pole", [400e6, 800e6, 1.6e9])
def test_corner_of_one_pole(pole):
    assert modelfit.corner_frequency(FREQUENCY, one_pole(FREQUENCY, 10, pole), 10e6) == pytest.approx(pole, rel=0.005)


def test_corner_ignores_an_inverted_response():
    assert modelfit.corner_frequency(FREQUENCY, -one_pole(FREQUENCY, 10, 1e9), 10e6) == pytest.approx(1e9, rel=0.005)


def test_corner_refuses_a_response_that_never_falls():
    with pytest.raises(cli.MeasureError, match="never falls 3 dB"):
        modelfit.corner_frequency(FREQUENCY, one_pole(FREQUENCY, 10, 1e12), 10e6)


# Input network

@pytest.mark.parametrize("r, l, c", [(158, 6.2e-9, 577e-15), (120, 2e-9, 450e-15), (200, 0.0, 400e-15)])
def test_input_network_fits_back(r, l, c):
    result = modelfit.input_network(FREQUENCY, rlc(FREQUENCY, r, l, c), 10e6, PHOTODIODE)
    assert result["rin"] == pytest.approx(r, rel=0.01)
    assert result["cin"] == pytest.approx(c - PHOTODIODE, rel=0.01)
    assert result["lin"] == pytest.approx(l, rel=0.01, abs=0.02e-9)


def test_input_network_takes_out_the_photodiode():
    with_pd = modelfit.input_network(FREQUENCY, rlc(FREQUENCY, 150, 5e-9, 600e-15), 10e6, PHOTODIODE)
    without = modelfit.input_network(FREQUENCY, rlc(FREQUENCY, 150, 5e-9, 600e-15), 10e6, 0.0)
    assert without["cin"] - with_pd["cin"] == pytest.approx(PHOTODIODE, rel=0.01)


def test_input_network_refuses_less_than_the_photodiode():
    with pytest.raises(cli.MeasureError, match="not above the photodiode"):
        modelfit.input_network(FREQUENCY, rlc(FREQUENCY, 150, 0.0, 150e-15), 10e6, PHOTODIODE)


def test_input_network_refuses_a_shape_it_cannot_hold():
    # Two well-separated real poles with a notch between them are no RLC network
    response = rlc(FREQUENCY, 150, 0.0, 500e-15) * (1 + (FREQUENCY / 1e9) ** 2 * -0.9 + 1j * FREQUENCY / 3e9)
    with pytest.raises(cli.MeasureError, match="does not follow"):
        modelfit.input_network(FREQUENCY, response, 10e6, PHOTODIODE)


def test_input_network_refuses_nan():
    response = rlc(FREQUENCY, 150, 5e-9, 600e-15)
    response[100] = np.nan
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.input_network(FREQUENCY, response, 10e6, PHOTODIODE)


def test_input_network_refuses_a_short_sweep():
    with pytest.raises(cli.MeasureError, match="only 5 frequency points"):
        modelfit.input_network(FREQUENCY[:5], rlc(FREQUENCY[:5], 150, 5e-9, 600e-15), 10e6, PHOTODIODE)


def test_input_network_refuses_swapped_frequencies():
    with pytest.raises(cli.MeasureError, match="positive and increasing"):
        modelfit.input_network(FREQUENCY[::-1], rlc(FREQUENCY, 150, 5e-9, 600e-15), 10e6, PHOTODIODE)


# Curvature from a sine

def sine_record(c1, c2, c3, lag, periods=8, frequency=100e6, amplitude=200e-6, delay=5e-9):
    time = np.linspace(0, delay + (periods + 0.5) / frequency, 20001)
    current = amplitude * np.sin(2 * np.pi * frequency * (time - delay - lag)) * (time > delay + lag)
    return time, c1 * current + c2 * current ** 2 + c3 * current ** 3


@pytest.mark.parametrize("c1, c2, c3", [(1500, 4e5, 2e8), (1500, -4e5, 2e8), (1500, 4e5, -2e8), (-1500, 4e5, 2e8)])
def test_curvature_fits_back(c1, c2, c3):
    time, output = sine_record(c1, c2, c3, lag=0.2e-9)
    result = modelfit.curvature(time, output, 100e6, 200e-6, 5e-9, 6)
    assert result["c1"] == pytest.approx(c1, rel=1e-3)
    assert result["k2"] == pytest.approx(c2 / c1, rel=1e-3)
    assert result["k3"] == pytest.approx(c3 / c1, rel=1e-3)
    assert result["lag_deg"] == pytest.approx(-360 * 100e6 * 0.2e-9, abs=0.1)


def test_curvature_reads_hd2():
    # HD2 of c1 i + c2 i^2 is c2 A / (2 c1)
    time, output = sine_record(1000, 2e5, 0, lag=0)
    result = modelfit.curvature(time, output, 100e6, 200e-6, 5e-9, 6)
    assert result["hd2_pct"] == pytest.approx(100 * 2e5 * 200e-6 / 2000, rel=1e-3)


def test_curvature_refuses_too_few_periods():
    time, output = sine_record(1500, 4e5, 2e8, lag=0, periods=3)
    with pytest.raises(cli.MeasureError, match="fewer than the 6 requested"):
        modelfit.curvature(time, output, 100e6, 200e-6, 5e-9, 6)


def test_curvature_refuses_nan():
    time, output = sine_record(1500, 4e5, 2e8, lag=0)
    output[5000] = np.nan
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.curvature(time, output, 100e6, 200e-6, 5e-9, 6)


def test_curvature_refuses_a_flat_record():
    time, _ = sine_record(1500, 4e5, 2e8, lag=0)
    with pytest.raises(cli.MeasureError, match="no 1e\\+08 Hz fundamental"):
        modelfit.curvature(time, np.full(time.size, 0.4), 100e6, 200e-6, 5e-9, 6)


# DC loop

@pytest.mark.parametrize("unity, pole", [(28e3, 80e3), (10e3, 100e3), (30e3, 30e3)])
def test_loop_filter_fits_back(unity, pole):
    frequency = np.logspace(1, 9, 8 * 50 + 1)
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))
    crossover, margin, _ = loop.analyse(frequency, gain)
    result = modelfit.loop_filter(crossover, margin)
    assert result["floop"] == pytest.approx(unity, rel=0.01)
    assert result["ffilter"] == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("margin", [0.0, 90.0, 120.0, -30.0])
def test_loop_filter_refuses_a_margin_out_of_reach(margin):
    with pytest.raises(cli.MeasureError, match="outside 0 to 90"):
        modelfit.loop_filter(27e3, margin)


# Input noise

@pytest.mark.parametrize("white, corner, slope", [(13e-12, 17e6, 1.5), (10e-12, 1e6, 1.0), (20e-12, 50e6, 2.0)])
def test_noise_fits_back(white, corner, slope):
    frequency = np.logspace(4, 10, 6 * 20 + 1)
    kf = white ** 2 * corner ** slope
    density = np.sqrt(white ** 2 + kf / frequency ** slope)
    result = modelfit.noise_density(frequency, density, 1e5, 1e9)
    assert math.sqrt(result["sw"]) == pytest.approx(white, rel=0.01)
    assert result["af"] == pytest.approx(slope, rel=0.01)
    assert (result["kf"] / result["sw"]) ** (1 / result["af"]) == pytest.approx(corner, rel=0.02)


def test_noise_refuses_a_negative_density():
    frequency = np.logspace(4, 10, 121)
    density = np.full(frequency.size, 13e-12)
    density[60] = -density[60]
    with pytest.raises(cli.MeasureError, match="positive real"):
        modelfit.noise_density(frequency, density, 1e5, 1e9)


def test_noise_refuses_a_band_outside_the_sweep():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(cli.MeasureError, match="only 0 points"):
        modelfit.noise_density(frequency, np.full(frequency.size, 13e-12), 1e8, 1e9)


def test_noise_refuses_a_resonance():
    frequency = np.logspace(4, 10, 121)
    density = 13e-12 * (1 + 30 * np.exp(-np.log10(frequency / 1e7) ** 2 / 0.01))
    with pytest.raises(cli.MeasureError, match="does not follow"):
        modelfit.noise_density(frequency, density, 1e5, 1e9)
