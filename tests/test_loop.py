# Phase margin of a broken loop

import numpy as np
import pytest

import loop
from conftest import CASES, measured, refused


def write_loop(path, frequency, gain):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("frequency loop loop\n")
        for f, g in zip(frequency, gain):
            handle.write(f"{f:.12e} {g.real:.12e} {g.imag:.12e}\n")
    return path


def integrator(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


# Known answers

def test_integrator_with_one_pole(tmp_path):
    # |L| = 1 where (f/fu) * sqrt(1 + (f/p)^2) = 1; the margin is 90 - atan(fc/p)
    frequency = np.logspace(1, 9, 1601)
    gain = integrator(frequency, 20e3, 60e3)
    figures = measured("loop.py", write_loop(tmp_path / "loop.dat", frequency, gain))
    fc = 60e3 * np.sqrt((np.sqrt(1 + 4 * (20e3 / 60e3) ** 2) - 1) / 2)
    assert figures["crossover_hz"] == pytest.approx(fc, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(fc / 60e3)), abs=0.1)


def test_pole_below_crossover_gives_a_small_margin(tmp_path):
    frequency = np.logspace(1, 9, 1601)
    gain = integrator(frequency, 20e3, 2e3)
    figures = measured("loop.py", write_loop(tmp_path / "loop.dat", frequency, gain))
    assert figures["pm_deg"] < 20


def test_gain_margin_of_three_equal_poles(tmp_path):
    # K / (1 + s/p)^3 reaches -180 degrees at sqrt(3) p, where |L| = K / 8
    frequency = np.logspace(1, 9, 3201)
    gain = 20.0 / (1 + 1j * frequency / 1e5) ** 3
    figures = measured("loop.py", write_loop(tmp_path / "loop.dat", frequency, gain))
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(20 / 8), abs=0.02)
    assert figures["pm_deg"] < 0


def test_sign_of_the_loop_matters(tmp_path):
    # A loop that is positive feedback at low frequency must come out with a negative margin
    frequency = np.logspace(1, 9, 801)
    gain = -integrator(frequency, 20e3, 1e12)
    margin = loop.analyse(frequency, gain)[1]
    assert margin == pytest.approx(-90, abs=0.5)
    assert loop.analyse(frequency, integrator(frequency, 20e3, 1e12))[1] == pytest.approx(90, abs=0.5)


def test_worst_of_two_crossings_is_taken_in_both_orders():
    # One crossing near 10 kHz at -60 degrees and one near 1 MHz at -150 degrees, then swapped
    frequency = np.logspace(2, 8, 601)
    level = np.where(frequency < 10e3, 2.0, np.where(frequency < 100e3, 0.5, np.where(frequency < 1e6, 2.0, 0.5)))
    early = np.where(frequency < 100e3, -60.0, -150.0)
    late = np.where(frequency < 100e3, -150.0, -60.0)
    first = loop.analyse(frequency, level * np.exp(1j * np.radians(early)))
    assert first[0] == pytest.approx(1e6, rel=0.03) and first[1] == pytest.approx(30, abs=0.5)
    second = loop.analyse(frequency, level * np.exp(1j * np.radians(late)))
    assert second[0] == pytest.approx(10e3, rel=0.03) and second[1] == pytest.approx(30, abs=0.5)


def test_gain_that_starts_below_unity_and_peaks_above(tmp_path):
    # A local loop at 0.9 with a resonant bump above unity: its falling crossing sets the margin
    frequency = np.logspace(5, 11, 601)
    s = 1j * frequency / 3e8
    gain = 0.9 / (1 + 0.5 * s + s ** 2)
    path = write_loop(tmp_path / "loop.dat", frequency, gain)
    assert "does not start inside the loop" in refused("loop.py", path)
    figures = measured("loop.py", path, "--below-unity")
    fall = frequency[np.nonzero(np.abs(gain) >= 1)[0][-1]]
    assert figures["crossover_hz"] == pytest.approx(fall, rel=0.03)
    assert 0 < figures["pm_deg"] < 180


def test_below_unity_is_accepted_only_when_asked(tmp_path):
    frequency = np.logspace(5, 11, 301)
    gain = 0.7 / (1 + 1j * frequency / 1e9)
    path = write_loop(tmp_path / "loop.dat", frequency, gain)
    figures = measured("loop.py", path, "--below-unity")
    assert figures["pm_deg"] == 180
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(0.7), abs=0.01)
    assert "does not start inside the loop" in refused("loop.py", path)


# Bad input

def test_missing_file_fails(tmp_path):
    assert "file not found" in refused("loop.py", tmp_path / "absent.dat")


def test_real_column_fails():
    assert "real" in refused("loop.py", CASES / "noise_white.dat", "--vector", "onoise_spectrum")


def test_loop_that_never_falls_fails(tmp_path):
    frequency = np.logspace(1, 3, 21)
    path = write_loop(tmp_path / "loop.dat", frequency, np.full(21, 10 + 0j))
    assert "never falls to 0 dB" in refused("loop.py", path)
