# Recovery from test mode

import sys

import numpy as np
import pytest

import recovery
from conftest import CASES, measured, refused

HIGH = 1.2
ASSERT = 1e-6
RELEASE = 21e-6
EDGE = 1e-9
NORMAL = 0.3e-3
TEST_LEVEL = 450e-3
PEAK = 520e-3
PEAK_AFTER = 2e-6
DEPTH = 200e-3
DIP_AFTER = 60e-6
TAU = 20e-6
LENGTH = 400e-6


def pin(time, release=RELEASE):
    return np.interp(time, [0, ASSERT, ASSERT + EDGE, release, release + EDGE], [0, 0, HIGH, HIGH, 0])


def exit_record(sign=1.0, offset=0.0, length=LENGTH):
    # Rise after the release, fall through a dip, then recover exponentially
    released = RELEASE + EDGE / 2
    corners = [0, ASSERT, ASSERT + EDGE, released, released + PEAK_AFTER, released + DIP_AFTER]
    time = np.union1d(np.arange(0, released + length, 50e-9), corners)
    levels = [NORMAL, NORMAL, NORMAL, TEST_LEVEL, PEAK, NORMAL - DEPTH]
    values = np.interp(time, corners, [sign * level for level in levels])
    tail = time > released + DIP_AFTER
    values[tail] = sign * (NORMAL - DEPTH * np.exp(-(time[tail] - released - DIP_AFTER) / TAU))
    values[-1] += offset
    return time, values, pin(time)


def write(path, time, values, test):
    lines = [" time            vdiff           vtest           "]
    lines += [f" {t: .12e} {v: .12e} {p: .12e} " for t, v, p in zip(time, values, test)]
    path.write_text("\n".join(lines) + "\n")
    print(f"test_recovery: {path.name}: {time.size} rows", file=sys.stderr)
    return path


def settle_after(band):
    return DIP_AFTER + TAU * np.log(DEPTH / band)


def test_dip_and_settling(tmp_path):
    path = write(tmp_path / "exit_20.txt", *exit_record())
    figures = measured("recovery.py", path, "--bands", "1e-3,2e-3")
    assert figures["exit_20_normal_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["exit_20_release_mv"] == pytest.approx(450, abs=1e-3)
    assert figures["exit_20_peak_mv"] == pytest.approx(520, abs=1e-3)
    assert figures["exit_20_peak_us"] == pytest.approx(2, abs=1e-3)
    assert figures["exit_20_dip_mv"] == pytest.approx(-199.7, abs=1e-3)
    assert figures["exit_20_dip_us"] == pytest.approx(60, abs=1e-3)
    assert figures["exit_20_settle_1mv_us"] == pytest.approx(1e6 * settle_after(1e-3), abs=0.01)
    assert figures["exit_20_settle_2mv_us"] == pytest.approx(1e6 * settle_after(2e-3), abs=0.01)


def test_mirrored_record_swaps_peak_and_dip():
    time, values, test = exit_record(sign=-1.0)
    figures = recovery.recovery(time, values, recovery.release_time(time, test), [1e-3])
    assert figures["peak_mv"] == pytest.approx(199.7, abs=1e-3)
    assert figures["peak_us"] == pytest.approx(60, abs=1e-3)
    assert figures["dip_mv"] == pytest.approx(-520, abs=1e-3)
    assert figures["dip_us"] == pytest.approx(2, abs=1e-3)
    assert figures["settle_1mv_us"] == pytest.approx(1e6 * settle_after(1e-3), abs=0.01)


def test_release_is_the_last_falling_edge():
    time = np.linspace(0, 100e-6, 100001)
    assert recovery.release_time(time, pin(time, release=40e-6)) == pytest.approx(40e-6 + EDGE / 2, abs=1e-12)


def test_half_band_is_named_with_a_point(tmp_path):
    path = write(tmp_path / "exit_60.txt", *exit_record())
    figures = measured("recovery.py", path, "--bands", "0.5e-3")
    assert figures["exit_60_settle_0p5mv_us"] == pytest.approx(1e6 * settle_after(0.5e-3), abs=0.01)


def test_records_keep_their_own_names(tmp_path):
    first = write(tmp_path / "exit_20.txt", *exit_record())
    second = write(tmp_path / "exit_60.txt", *exit_record(sign=-1.0))
    figures = measured("recovery.py", first, second, "--bands", "1e-3")
    assert figures["exit_20_dip_mv"] == pytest.approx(-199.7, abs=1e-3)
    assert figures["exit_60_dip_mv"] == pytest.approx(-520, abs=1e-3)


# Refusals

def test_pin_never_asserted(tmp_path):
    time, values, _ = exit_record()
    path = write(tmp_path / "exit_20.txt", time, values, np.zeros_like(time))
    assert "never rises" in refused("recovery.py", path, "--bands", "1e-3")


def test_pin_still_high(tmp_path):
    time, values, _ = exit_record()
    path = write(tmp_path / "exit_20.txt", time, values, pin(time, release=time[-1] + 1e-6))
    assert "still high" in refused("recovery.py", path, "--bands", "1e-3")


def test_record_that_has_not_returned(tmp_path):
    path = write(tmp_path / "exit_20.txt", *exit_record(offset=0.8e-3))
    assert "from its value before test mode" in refused("recovery.py", path, "--bands", "1e-3")


def test_record_that_settles_in_its_last_tenth(tmp_path):
    # The end lies 0.45 mV from the start, inside half the band, but the crossing comes at 166 of 182 us
    path = write(tmp_path / "exit_20.txt", *exit_record(length=182e-6))
    assert "last tenth" in refused("recovery.py", path, "--bands", "1e-3")


def test_missing_pin_column(tmp_path):
    path = write(tmp_path / "exit_20.txt", *exit_record())
    assert "no column 'vtest_en'" in refused("recovery.py", path, "--bands", "1e-3", "--pin", "vtest_en")


def test_band_must_be_positive(tmp_path):
    path = write(tmp_path / "exit_20.txt", *exit_record())
    assert "positive" in refused("recovery.py", path, "--bands=-1e-3")


def test_missing_band(tmp_path):
    refused("recovery.py", write(tmp_path / "exit_20.txt", *exit_record()))


def test_garbled_file():
    refused("recovery.py", CASES / "fault_garbled.dat", "--bands", "1e-3")


def test_missing_file():
    assert "not found" in refused("recovery.py", CASES / "no_such.dat", "--bands", "1e-3")
