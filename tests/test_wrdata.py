# wrdata reader

import numpy as np
import pytest

import wrdata
from conftest import CASES


def reason(path):
    with pytest.raises(wrdata.WrdataError) as caught:
        wrdata.read(path)
    assert str(path) in str(caught.value)
    return caught.value.reason


# Real ngspice output

def test_complex_ac_vector_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.dat")
    assert table.scale_name == "frequency"
    assert table.names() == ["vdiff"]
    vdiff = table.column("vdiff")
    assert np.iscomplexobj(vdiff)

    # Compare with the deck's own network at every point
    omega = 2j * np.pi * table.scale
    expected = 1 / (1 / 2e3 + omega * 100e-15 + 1 / (omega * 1e-3))
    assert np.allclose(vdiff, expected, rtol=1e-6)


def test_noise_densities_from_ngspice():
    table = wrdata.read(CASES / "rc_noise.dat")
    assert table.names() == ["onoise_spectrum", "onoise_r1", "onoise_r2"]
    total = table.real("onoise_spectrum")
    parts = table.real("onoise_r1") ** 2 + table.real("onoise_r2") ** 2
    assert np.allclose(total ** 2, parts, rtol=1e-6)


def test_real_transient_vectors_from_ngspice():
    table = wrdata.read(CASES / "thd_tran.dat")
    assert table.scale_name == "time"
    assert table.names() == ["vdiff", "xp", "xn"]
    assert np.allclose(table.real("vdiff"), table.real("xp") - table.real("xn"), atol=1e-8)
    assert (np.diff(table.scale) > 0).all()


def test_default_digits_repeat_time_points():
    text = reason(CASES / "digits_9.dat")
    assert "does not increase" in text
    assert "numdgt" in text


def test_expression_name_with_spaces_from_ngspice():
    text = reason(CASES / "spaced_tran.dat")
    assert "header names 5 columns but every row holds 3" in text
    assert "let" in text


def test_twelve_digits_keep_time_points_apart():
    table = wrdata.read(CASES / "digits_13.dat")
    assert (np.diff(table.scale) > 0).all()
    assert table.real("vdiff")[-1] == pytest.approx(1.0, rel=1e-3)


def test_column_lookup_ignores_case():
    table = wrdata.read(CASES / "thd_tran.dat")
    assert table.column("VDIFF") is table.column("vdiff")


def test_complex_column_refused_where_real_expected():
    table = wrdata.read(CASES / "rc_ac.dat")
    with pytest.raises(wrdata.WrdataError, match="complex"):
        table.real("vdiff")


# Broken files

def test_missing_file():
    assert reason(CASES / "no_such_file.dat") == "file not found"


def test_directory_instead_of_file():
    assert "directory" in reason(CASES)


@pytest.mark.parametrize("name, words", [
    ("fault_empty.dat", "file is empty"),
    ("fault_blank.dat", "file is empty"),
    ("fault_noheader.dat", "no header line"),
    ("fault_headeronly.dat", "no data rows"),
    ("fault_garbled.dat", "line 4: field '3.0000x000e-03' is not a number"),
    ("fault_nan.dat", "line 4: NaN in column 'vdiff'"),
    ("fault_ragged.dat", "line 4 has 1 fields, the header names 2"),
    ("fault_decreasing.dat", "does not increase at line 4"),
    ("fault_nosinglescale.dat", "wr_singlescale"),
])
def test_broken_file(name, words):
    assert words in reason(CASES / name)


def test_absent_column_names_the_ones_held():
    table = wrdata.read(CASES / "thd_tran.dat")
    with pytest.raises(wrdata.WrdataError) as caught:
        table.column("vout")
    assert "no column 'vout'" in caught.value.reason
    assert "vdiff, xp, xn" in caught.value.reason


def test_repeated_name_that_is_not_adjacent(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time a b a\n 0 1 2 3\n 1 1 2 3\n")
    assert "appears twice" in reason(path)


def test_infinite_value(tmp_path):
    path = tmp_path / "inf.dat"
    path.write_text(" time a\n 0 1\n 1 inf\n")
    assert reason(path) == "line 3: infinite value in column 'a'"
