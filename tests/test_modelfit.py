# Model parameter fits on responses with known answers

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

import cli
import modelfit

FREQUENCY = np.logspace(3, 10, 7 * 50 + 1)
S = 2j * np.pi * FREQUENCY
PHOTODIODE = 200e-15

INPUT = {"gin": 4.4e-3, "gboost": 1.2e-3, "fboost": 1.3e9, "gcouple": 1.75e-3, "fcouple": 220e3}
CORE = {"rcore": 1675.0, "drise": 0.023, "frise": 220e3, "drise2": 0.012, "frise2": 2.3e6, "dfall": 0.023,
        "ffall": 16e6, "fcore": 2.0e9, "qcore": 0.58, "fcore3": 18e9}
FOLLOWERS = {"afollow": 0.858, "ffollow": 3.46e9, "ffollowz": 15.3e9}
NOISE = {"sw": 12.8e-12 ** 2, "kf": 3e-13, "af": 1.23, "sservo": 180e-12 ** 2, "fservo": 1.2e6, "sv": 3.3e-9 ** 2}


def input_impedance(values, capacitance):
    return 1 / (modelfit.admittance(values, S) + S * capacitance)


# Block corner

@pytest.mark.parametrize("pole", [400e6, 800e6, 1.6e9])
def test_corner_of_one_pole(pole):
    response = 10 / (1 + 1j * FREQUENCY / pole)
    assert modelfit.corner_frequency(FREQUENCY, response, 10e6) == pytest.approx(pole, rel=0.005)


def test_corner_refuses_a_response_that_never_falls():
    with pytest.raises(cli.MeasureError, match="never falls 3 dB"):
        modelfit.corner_frequency(FREQUENCY, 10 / (1 + 1j * FREQUENCY / 1e12), 10e6)


# Input admittance

@pytest.mark.parametrize("change", [{}, {"gboost": 0.6e-3, "fboost": 2.5e9}, {"gcouple": 1.0e-3, "fcouple": 80e3}])
def test_input_admittance_fits_back(change):
    values = INPUT | change
    result = modelfit.input_admittance(FREQUENCY, input_impedance(values, 465e-15), 1e3, 1e10)
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["capacitance"] == pytest.approx(465e-15, rel=0.01)


def test_input_admittance_refuses_a_resonance():
    impedance = input_impedance(INPUT, 465e-15) * (1 + 2 / (1 + 1j * (FREQUENCY / 1e8 - 1e8 / FREQUENCY)))
    with pytest.raises(cli.MeasureError, match="does not follow"):
        modelfit.input_admittance(FREQUENCY, impedance, 1e3, 1e10)


def test_input_admittance_refuses_nan():
    impedance = input_impedance(INPUT, 465e-15)
    impedance[100] = np.nan
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.input_admittance(FREQUENCY, impedance, 1e3, 1e10)


def test_input_admittance_refuses_swapped_frequencies():
    with pytest.raises(cli.MeasureError, match="positive and increasing"):
        modelfit.input_admittance(FREQUENCY[::-1], input_impedance(INPUT, 465e-15), 1e3, 1e10)


def test_input_admittance_refuses_a_band_outside_the_sweep():
    with pytest.raises(cli.MeasureError, match="only 0 points"):
        modelfit.input_admittance(FREQUENCY, input_impedance(INPUT, 465e-15), 2e10, 5e10)


# Core

@pytest.mark.parametrize("change", [{}, {"qcore": 0.72, "fcore": 1.6e9},
                                    {"drise": 0.02, "drise2": -0.01, "frise2": 0.7e6}])
def test_core_transimpedance_fits_back(change):
    values = CORE | change
    result = modelfit.core_transimpedance(FREQUENCY, modelfit.core_transfer(values, S), 1e3, 4e9)
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=0.02, abs=1e-4), name


def test_core_transimpedance_refuses_a_short_sweep():
    with pytest.raises(cli.MeasureError, match="only 5 frequency points"):
        modelfit.core_transimpedance(FREQUENCY[:5], modelfit.core_transfer(CORE, S[:5]), 1e3, 4e9)


def test_core_transimpedance_refuses_a_zero():
    transfer = modelfit.core_transfer(CORE, S)
    transfer[50] = 0
    with pytest.raises(cli.MeasureError, match="is zero"):
        modelfit.core_transimpedance(FREQUENCY, transfer, 1e3, 4e9)


# Followers

@pytest.mark.parametrize("pole, zero", [(3.46e9, 15.3e9), (1.4e9, 9e9)])
def test_followers_fit_back(pole, zero):
    values = FOLLOWERS | {"ffollow": pole, "ffollowz": zero}
    result = modelfit.followers(FREQUENCY, modelfit.follower_transfer(values, S), 10e6, 1e10)
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=0.01), name


def test_followers_refuse_a_zero_below_their_pole():
    values = FOLLOWERS | {"ffollow": 8e9, "ffollowz": 2e9}
    with pytest.raises(cli.MeasureError, match="not above their pole"):
        modelfit.followers(FREQUENCY, modelfit.follower_transfer(values, S), 10e6, 1e10)


# DC loop

@pytest.mark.parametrize("unity, first, second", [(28e3, 300e3, 1.9e6), (31e3, 360e3, 3.1e6), (26e3, 270e3, 820e3)])
def test_loop_gain_fits_back(unity, first, second):
    values = {"rt": 1.0, "floop": unity, "ffilter": second, "ffilter2": first}
    result = modelfit.loop_gain(FREQUENCY, modelfit.sink_transfer(values, S), 1e3, 1e6)
    assert result["floop"] == pytest.approx(unity, rel=0.01)
    assert result["ffilter"] == pytest.approx(first, rel=0.01)
    assert result["ffilter2"] == pytest.approx(second, rel=0.01)


def test_loop_gain_refuses_an_infinite_value():
    gain = modelfit.sink_transfer({"rt": 1.0, "floop": 28e3, "ffilter": 3e5, "ffilter2": 2e6}, S)
    gain[10] = np.inf
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.loop_gain(FREQUENCY, gain, 1e3, 1e6)


# Input noise

NOISE_FREQUENCY = np.logspace(4, 10, 6 * 20 + 1)


@pytest.mark.parametrize("change", [{}, {"fservo": 0.9e6, "sservo": 230e-12 ** 2}, {"af": 1.0, "kf": 2e-15}])
def test_noise_fits_back(change):
    values = NOISE | change
    density = np.sqrt(modelfit.noise_power(values, NOISE_FREQUENCY, 290e-15))
    result = modelfit.noise_density(NOISE_FREQUENCY, density, 290e-15, 1e5, 1e9)
    for name in ("sw", "sservo", "fservo", "sv"):
        assert result[name] == pytest.approx(values[name], rel=0.05), name
    assert result["af"] == pytest.approx(values["af"], rel=0.05)
    fitted = np.sqrt(modelfit.noise_power(result, NOISE_FREQUENCY, 290e-15))
    assert fitted == pytest.approx(density, rel=0.01)


def test_noise_refuses_a_negative_density():
    density = np.full(NOISE_FREQUENCY.size, 13e-12)
    density[60] = -density[60]
    with pytest.raises(cli.MeasureError, match="positive real"):
        modelfit.noise_density(NOISE_FREQUENCY, density, 290e-15, 1e5, 1e9)


def test_noise_refuses_a_band_outside_the_sweep():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(cli.MeasureError, match="only 0 points"):
        modelfit.noise_density(frequency, np.full(frequency.size, 13e-12), 290e-15, 1e8, 1e9)


def test_noise_refuses_a_resonance():
    density = 13e-12 * (1 + 30 * np.exp(-np.log10(NOISE_FREQUENCY / 1e7) ** 2 / 0.01))
    with pytest.raises(cli.MeasureError, match="does not follow"):
        modelfit.noise_density(NOISE_FREQUENCY, density, 290e-15, 1e5, 1e9)


def test_noise_refuses_no_capacitance():
    density = np.sqrt(modelfit.noise_power(NOISE, NOISE_FREQUENCY, 290e-15))
    with pytest.raises(cli.MeasureError, match="must be positive"):
        modelfit.noise_density(NOISE_FREQUENCY, density, 0.0, 1e5, 1e9)


# Harmonics and intermodulation

def test_harmonics_read_back_their_phasors():
    # Harmonic k is referred to the k-th power of the drive's phasor, sin(theta) = Re(exp(j (theta - pi/2)))
    time = np.linspace(0, 80e-9, 8001)
    drive = np.exp(1j * (2 * np.pi * 100e6 * (time - 5e-9) - np.pi / 2))
    phasors = {1: 0.3 * np.exp(-0.2j), 2: 0.002 * np.exp(1.0j), 3: 0.001 * np.exp(-0.5j)}
    values = sum((phasor * drive ** order).real for order, phasor in phasors.items()) + 0.4
    result = modelfit.harmonics(time, values, 100e6, 5e-9, 6)
    for order, phasor in phasors.items():
        assert result[order] == pytest.approx(phasor, abs=1e-6), order


def test_harmonics_refuse_too_few_periods():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(cli.MeasureError, match="fewer than the 6 requested"):
        modelfit.harmonics(time, np.sin(2 * np.pi * 100e6 * time), 100e6, 5e-9, 6)


def test_harmonics_refuse_a_flat_record():
    time = np.linspace(0, 80e-9, 8001)
    with pytest.raises(cli.MeasureError, match="no 1e\\+08 Hz fundamental"):
        modelfit.harmonics(time, np.full(time.size, 0.4), 100e6, 5e-9, 6)


def test_harmonics_refuse_nan():
    time = np.linspace(0, 80e-9, 8001)
    values = np.sin(2 * np.pi * 100e6 * time)
    values[4000] = np.nan
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.harmonics(time, values, 100e6, 5e-9, 6)


def tones(cubic, time):
    # A cubic on two equal tones gives 3/4 cubic A^2 at 2 f1 - f2 and 2 f2 - f1, against A
    x = 0.1 * np.sin(2 * np.pi * 90e6 * time) + 0.1 * np.sin(2 * np.pi * 110e6 * time + 0.3)
    return x + cubic * x ** 3


@pytest.mark.parametrize("cubic", [0.05, -0.2])
def test_intermodulation_of_a_cubic(cubic):
    time = np.linspace(0, 115e-9, 23001)
    result = modelfit.intermodulation(time, tones(cubic, time), 90e6, 110e6, 100e-9)
    wanted = 20 * math.log10(abs(0.75 * cubic * 0.1 ** 2) / (1 + 2.25 * cubic * 0.1 ** 2))
    assert result["im3_lower_dbc"] == pytest.approx(wanted, abs=0.05)
    assert result["im3_upper_dbc"] == pytest.approx(wanted, abs=0.05)


def test_intermodulation_refuses_a_window_of_broken_periods():
    time = np.linspace(0, 115e-9, 23001)
    with pytest.raises(cli.MeasureError, match="whole periods"):
        modelfit.intermodulation(time, tones(0.05, time), 90e6, 110e6, 95e-9)


def test_intermodulation_refuses_a_short_record():
    time = np.linspace(0, 60e-9, 12001)
    with pytest.raises(cli.MeasureError, match="does not hold"):
        modelfit.intermodulation(time, tones(0.05, time), 90e6, 110e6, 100e-9)


def test_intermodulation_refuses_a_record_without_products():
    time = np.linspace(0, 115e-9, 23001)
    with pytest.raises(cli.MeasureError, match="exactly zero|no tones"):
        modelfit.intermodulation(time, np.zeros(time.size), 90e6, 110e6, 100e-9)


# Distortion

# At 50 uA the input swings 9 mV, where the terms of fourth order and up stay under 2 %
DISTORTION = {"a2": -1.9, "a3": -22.0, "k2": -11.0, "k3": 1.5e5}
AMPLITUDE = 50e-6
BYPASS = 290e-15
TOTAL = 460e-15


def sine_phasors(params, bypass, frequency=100e6, amplitude=AMPLITUDE):
    # Integrate the input node of a model with flat blocks, gin phi(u) + C u' = A sin, and take
    # the core's curvature on the current gin phi(u) + ccore u'
    period = 1 / frequency

    def slope(time, state):
        u = state[0]
        return [(amplitude * math.sin(2 * math.pi * frequency * time)
                 - params["gin"] * (u + params["a2"] * u ** 2 + params["a3"] * u ** 3)) / TOTAL]

    time = np.linspace(0, 20 * period, 20 * 512 + 1)
    solved = solve_ivp(slope, (0, time[-1]), [0.0], t_eval=time, rtol=1e-10, atol=1e-12, method="DOP853",
                       max_step=period / 64)
    u = solved.y[0]
    du = np.gradient(u, time)
    current = amplitude * np.sin(2 * np.pi * frequency * time) - bypass * du
    output = params["rcore"] * params["afollow"] * (current + params["k2"] * current ** 2 + params["k3"] * current ** 3)
    return (modelfit.harmonics(time, u, frequency, 0.0, 6, 3),
            modelfit.harmonics(time, output, frequency, 0.0, 6, 3))


def flat_blocks():
    # Blocks with no poles in reach of 300 MHz, so only the input capacitance turns the harmonics
    return {"gin": 5.6e-3, "gboost": 0.0, "fboost": 1e12, "gcouple": 0.0, "fcouple": 1.0, "rcore": 1675.0,
            "drise": 0.0, "frise": 1.0, "drise2": 0.0, "frise2": 1.0, "dfall": 0.0, "ffall": 1e15, "fcore": 1e15,
            "qcore": 0.5, "fcore3": 1e15, "afollow": 0.86, "ffollow": 1e15, "ffollowz": 2e15,
            "cin": BYPASS - PHOTODIODE, "ccore": TOTAL - BYPASS}


def test_distortion_fits_back():
    params = flat_blocks() | DISTORTION
    vin, out = sine_phasors(params, BYPASS)
    result = modelfit.distortion(flat_blocks(), 100e6, AMPLITUDE, vin, out, PHOTODIODE)
    assert result["a2"] == pytest.approx(DISTORTION["a2"], rel=0.03)
    assert result["a3"] == pytest.approx(DISTORTION["a3"], rel=0.1)
    assert result["k2"] == pytest.approx(DISTORTION["k2"], rel=0.1)
    assert result["k3"] == pytest.approx(DISTORTION["k3"], rel=0.05)
    assert result["cin"] + PHOTODIODE == pytest.approx(BYPASS, rel=0.03)
    assert result["ccore"] + result["cin"] + PHOTODIODE == pytest.approx(TOTAL, rel=1e-9)
    assert not result["clipped"]


def test_distortion_holds_the_photodiode_as_least_bypass():
    params = flat_blocks() | DISTORTION | {"k2": 0.0}
    vin, out = sine_phasors(params, 100e-15)
    result = modelfit.distortion(flat_blocks(), 100e6, AMPLITUDE, vin, out, PHOTODIODE)
    assert result["clipped"]
    assert result["cin"] == 0.0


def test_distortion_refuses_a_missing_harmonic():
    params = flat_blocks() | DISTORTION
    vin, out = sine_phasors(params, BYPASS)
    del out[3]
    with pytest.raises(cli.MeasureError, match="no phasor for harmonic 3"):
        modelfit.distortion(flat_blocks(), 100e6, AMPLITUDE, vin, out, PHOTODIODE)


def test_distortion_refuses_nan():
    params = flat_blocks() | DISTORTION
    vin, out = sine_phasors(params, BYPASS)
    vin[2] = complex(np.nan, 0)
    with pytest.raises(cli.MeasureError, match="not a finite number"):
        modelfit.distortion(flat_blocks(), 100e6, AMPLITUDE, vin, out, PHOTODIODE)


# Reference equations

def test_response_opens_the_loop_at_the_input():
    params = INPUT | CORE | FOLLOWERS | {"cin": 90e-15, "ccore": 170e-15, "rt": 1470.0, "floop": 28e3,
                                         "ffilter": 3e5, "ffilter2": 1.9e6}
    result = modelfit.response(params, FREQUENCY, PHOTODIODE)
    assert result["z"] == pytest.approx(result["forward"] / (1 + result["loop"]))
    assert result["z"] / result["zin"] == pytest.approx(result["core"] * modelfit.follower_transfer(params, S))
