# Integrated input-referred noise

import numpy as np
import pytest

import noise
from conftest import CASES, measured, refused

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


def test_white_density_with_groups():
    figures = measured("noise.py", CASES / "noise_white.dat", "--rt", "1000", "--groups", "grp_input,grp_load")
    band = np.sqrt(1e9 - 1e5)
    assert figures["irn_ua"] == pytest.approx(10e-9 * band / 1000 * 1e6, rel=1e-5)
    assert figures["share_grp_input_ua"] == pytest.approx(6e-9 * band / 1000 * 1e6, rel=1e-5)
    assert figures["share_grp_load_ua"] == pytest.approx(8e-9 * band / 1000 * 1e6, rel=1e-5)


def test_transimpedance_divides():
    low = measured("noise.py", CASES / "noise_white.dat", "--rt", "1000")
    high = measured("noise.py", CASES / "noise_white.dat", "--rt", "4000")
    assert low["irn_ua"] == pytest.approx(4 * high["irn_ua"], rel=1e-6)


def test_band_ends_between_sweep_points():
    figures = measured("noise.py", CASES / "noise_slope.dat", "--rt", "1000", "--start", "1.5e5", "--stop", "7e8")
    start, stop = 1.5e5, 7e8
    power = 1e-16 * (stop - start) + 1e-25 * (stop ** 2 - start ** 2) / 2
    assert figures["irn_ua"] == pytest.approx(np.sqrt(power) / 1000 * 1e6, rel=1e-5)


def test_density_is_squared_before_integration():
    frequency = np.array([0.0, 1.0, 2.0])
    density = np.array([1.0, 3.0, 1.0])
    assert noise.band_power(frequency, density, 0.0, 2.0) == pytest.approx(10.0)


def test_ngspice_parallel_resistors():
    # Thermal noise of 1 kOhm and 3 kOhm through their parallel R-C, integrated in closed form
    start, stop = 1e5, 1e9
    parallel = 750.0
    corner = 1 / (2 * np.pi * parallel * 1e-12)
    shape = corner * (np.arctan(stop / corner) - np.arctan(start / corner))
    rt = 750.0

    def share(resistance):
        return np.sqrt(4 * BOLTZMANN * KELVIN / resistance * parallel ** 2 * shape) / rt * 1e6

    figures = measured("noise.py", CASES / "rc_noise.dat", "--rt", str(rt), "--groups", "onoise_r1,onoise_r2")
    assert figures["irn_ua"] == pytest.approx(np.sqrt(4 * BOLTZMANN * KELVIN * parallel * shape) / rt * 1e6,
                                              rel=5e-3)
    assert figures["share_onoise_r1_ua"] == pytest.approx(share(1e3), rel=5e-3)
    assert figures["share_onoise_r2_ua"] == pytest.approx(share(3e3), rel=5e-3)


# Refusals

@pytest.mark.parametrize("rt", ["0", "-1000"])
def test_transimpedance_must_be_positive(rt):
    assert "must be positive" in refused("noise.py", CASES / "noise_white.dat", "--rt", rt)


@pytest.mark.parametrize("band", [("1e2", "1e9"), ("1e5", "2e10")])
def test_sweep_must_cover_the_band(band):
    message = refused("noise.py", CASES / "noise_white.dat", "--rt", "1000", "--start", band[0], "--stop", band[1])
    assert "does not cover" in message


def test_empty_band():
    assert "is empty" in refused("noise.py", CASES / "noise_white.dat", "--rt", "1000",
                                 "--start", "1e9", "--stop", "1e5")


def test_absent_group():
    assert "no column 'grp_bias'" in refused("noise.py", CASES / "noise_white.dat", "--rt", "1000",
                                             "--groups", "grp_input,grp_bias")
