# PAM4 eye openings

import numpy as np
import pytest

import cli
import eye
from conftest import CASES, refused, run_tool

SYMBOLS = CASES / "prbs7_160.sym"


def eye_run(name, *extra):
    outcome = run_tool("eye.py", CASES / name, "--symbols", SYMBOLS, "--baud", "1e9", "--start", "20e-9", *extra)
    assert outcome.code == 0, outcome.stderr
    return outcome


def check(figures, low, mid, high, rlm=None):
    assert figures["eye_low_mv"] == pytest.approx(low, abs=1e-3)
    assert figures["eye_mid_mv"] == pytest.approx(mid, abs=1e-3)
    assert figures["eye_high_mv"] == pytest.approx(high, abs=1e-3)
    assert figures["eye_mv"] == pytest.approx(min(low, mid, high), abs=1e-3)
    if rlm is not None:
        assert figures["rlm"] == pytest.approx(rlm, abs=1e-5)


# Worst eye in each position

def test_worst_eye_at_the_bottom():
    check(eye_run("eye_low_worst.dat").figures, 90, 110, 100, rlm=3 * 90 / 300)


def test_worst_eye_at_the_top():
    check(eye_run("eye_high_worst.dat").figures, 100, 110, 80, rlm=3 * 80 / 290)


def test_worst_eye_in_the_middle_with_wobble():
    outcome = eye_run("eye_mid_wobble.dat")
    check(outcome.figures, 90, 70, 100)
    assert "follows" in outcome.stderr


def test_inverted_output():
    outcome = eye_run("eye_mid_wobble_inverted.dat")
    check(outcome.figures, 90, 70, 100)
    assert "inverted" in outcome.stderr


def test_closed_eyes_are_negative():
    check(eye_run("eye_closed.dat").figures, -20, -20, -20)


def test_figure_order():
    assert list(eye_run("eye_low_worst.dat").figures) == ["eye_mv", "eye_low_mv", "eye_mid_mv", "eye_high_mv", "rlm"]


# Function level

def test_sampling_lands_after_the_edge():
    table_time, table_values = np.loadtxt(CASES / "eye_low_worst.dat", skiprows=1, unpack=True)
    symbols = [int(line) for line in SYMBOLS.read_text().split()]
    result = eye.eyes(table_time, table_values, symbols, 1e9, 20e-9)

    # Edges run from 1.3 to 1.55 UI after each symbol start
    assert 1.55 <= result["delay"] * 1e9 <= 2.3
    assert result["symbols"] == 157


def test_level_never_sent():
    time = np.linspace(0, 100e-9, 10001)
    symbols = [0, 1, 2] * 30
    with pytest.raises(cli.MeasureError, match="level 3 is never sent"):
        eye.eyes(time, np.sin(time * 1e9), symbols, 1e9, 0.0)


def test_flat_output_has_no_polarity():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(cli.MeasureError, match="does not follow"):
        eye.eyes(time, np.zeros_like(time), [0, 1, 2, 3] * 20, 1e9, 0.0)


# Refusals

def test_short_record():
    message = refused("eye.py", CASES / "eye_short.dat", "--symbols", SYMBOLS, "--baud", "1e9", "--start", "20e-9")
    assert "fewer than 16" in message


def test_start_before_the_record():
    message = refused("eye.py", CASES / "eye_low_worst.dat", "--symbols", SYMBOLS, "--baud", "1e9",
                      "--start=-1e-9")
    assert "before the record" in message


def test_bad_symbol_file():
    message = refused("eye.py", CASES / "eye_low_worst.dat", "--symbols", CASES / "fault_badsymbol.sym",
                      "--baud", "1e9", "--start", "20e-9")
    assert "not a PAM4 symbol" in message


def test_missing_symbol_file():
    message = refused("eye.py", CASES / "eye_low_worst.dat", "--symbols", CASES / "no_such.sym",
                      "--baud", "1e9", "--start", "20e-9")
    assert "no_such.sym: file not found" in message
