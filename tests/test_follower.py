# Follower gain and bandwidth

import math

from conftest import CASES, measured, refused


def test_rc_ratio():
    # 2 kOhm and 100 fF on each half: a gain of 2000 V/A and one pole at 796 MHz
    figures = measured("follower.py", CASES / "rc_ac.dat", "--vector", "vdiff")
    assert math.isclose(figures["gain"], 2000, rel_tol=1e-3)
    assert math.isclose(figures["bw_mhz"], 1 / (2 * math.pi * 2e3 * 100e-15) / 1e6, rel_tol=0.01)


def test_missing_vector_fails():
    assert refused("follower.py", CASES / "rc_ac.dat", "--vector", "follower")


def test_no_rolloff_fails():
    assert "never falls 3 dB" in refused("follower.py", CASES / "ac_norolloff.dat", "--vector", "vdiff")
