# Broken inputs on every command line

import pytest

from conftest import CASES, refused

SYMBOLS = CASES / "prbs7_160.sym"

TOOLS = {
    "ac": lambda path: ("ac.py", path),
    "thd": lambda path: ("thd.py", path, "--freq", "1e8"),
    "noise": lambda path: ("noise.py", path, "--rt", "1000"),
    "eye": lambda path: ("eye.py", path, "--symbols", SYMBOLS, "--baud", "1e9", "--start", "0"),
    "line": lambda path: ("line.py", path, CASES / "line_25.dat", CASES / "line_50.dat", "--freqs", "0,25e6,50e6"),
}

FAULTS = {
    "missing": ("no_such_file.dat", "file not found"),
    "empty": ("fault_empty.dat", "file is empty"),
    "no header": ("fault_noheader.dat", "no header line"),
    "garbled": ("fault_garbled.dat", "is not a number"),
    "nan": ("fault_nan.dat", "NaN in column"),
    "ragged": ("fault_ragged.dat", "fields, the header names"),
    "decreasing": ("fault_decreasing.dat", "does not increase"),
}

SHORT = {
    "ac": (("ac.py", CASES / "ac_norolloff.dat"), "never falls 3 dB"),
    "thd": (("thd.py", CASES / "thd_short.dat", "--freq", "1e8"), "fewer than the 10 requested"),
    "noise": (("noise.py", CASES / "noise_white.dat", "--rt", "1000", "--stop", "1e11"), "does not cover"),
    "eye": (("eye.py", CASES / "eye_short.dat", "--symbols", SYMBOLS, "--baud", "1e9", "--start", "20e-9"),
            "fewer than 16"),
    "line": (("line.py", CASES / "line_0.dat", CASES / "line_short.dat", CASES / "line_50.dat",
              "--freqs", "0,25e6,50e6", "--skip", "100e-9"), "less than one"),
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("tool", TOOLS)
def test_broken_file(tool, fault):
    name, words = FAULTS[fault]
    message = refused(*TOOLS[tool](CASES / name))
    assert words in message
    assert name in message


@pytest.mark.parametrize("tool", SHORT)
def test_short_record(tool):
    arguments, words = SHORT[tool]
    assert words in refused(*arguments)


@pytest.mark.parametrize("tool", ["ac.py", "thd.py", "noise.py", "eye.py", "line.py", "pam4.py"])
def test_usage_error_exits_one(tool):
    assert refused(tool, "--no-such-option")
