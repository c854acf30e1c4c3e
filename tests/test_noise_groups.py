# Device noise grouped by block

import numpy as np
import pytest

import noise_groups
import wrdata
from conftest import CASES, measured, refused

RAW = CASES / "groups_noise.raw"


def test_groups_sum_to_the_total(tmp_path):
    measured("noise_groups.py", RAW, tmp_path / "groups.dat")
    table = wrdata.read(tmp_path / "groups.dat")
    total = table.column("onoise_spectrum") ** 2
    summed = sum(table.column(name) ** 2 for name in table.names() if name != "onoise_spectrum")
    assert np.allclose(summed, total, rtol=1e-6)


def test_devices_land_in_their_groups(tmp_path):
    # xcore.xm1 goes to m1, xcore.xrd1 to rd, xcore.xm2 to booster, xloop.xsink to sink, Rload to rest
    vectors = noise_groups.read_raw(RAW)
    _, _, groups = noise_groups.group(vectors)
    assert np.allclose(groups["m1"], vectors["onoise_r.xcore.xm1.r1"])
    assert np.allclose(groups["rd"], vectors["onoise_r.xcore.xrd1.r1"])
    assert np.allclose(groups["booster"], vectors["onoise_r.xcore.xm2.r1"])
    assert np.allclose(groups["sink"], vectors["onoise_r.xloop.xsink.r1"])
    assert np.allclose(groups["rest"], vectors["onoise_rload"])
    assert not groups["fold_sink"].any() and not groups["loop"].any()


def test_named_parts_are_not_counted_twice(tmp_path):
    vectors = noise_groups.read_raw(RAW)
    vectors["onoise_r.xcore.xm1.r1_thermal"] = vectors["onoise_r.xcore.xm1.r1"] * 5
    _, _, groups = noise_groups.group(vectors)
    assert np.allclose(groups["m1"], vectors["onoise_r.xcore.xm1.r1"])


def test_missing_device_fails():
    vectors = noise_groups.read_raw(RAW)
    for name in [name for name in vectors if name.startswith("onoise_r.xcore.xm1.r1")]:
        del vectors[name]
    with pytest.raises(noise_groups.cli.MeasureError, match="miss the total"):
        noise_groups.group(vectors)


def test_missing_file_fails(tmp_path):
    assert "file not found" in refused("noise_groups.py", tmp_path / "absent.raw", tmp_path / "out.dat")


def test_truncated_file_fails(tmp_path):
    text = RAW.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-10]) + "\n")
    assert "values" in refused("noise_groups.py", tmp_path / "cut.raw", tmp_path / "out.dat")


def test_garbled_value_fails(tmp_path):
    head, _, values = RAW.read_text().partition("Values:")
    text = head + "Values:" + values.replace("e-", "x-", 1)
    (tmp_path / "bad.raw").write_text(text)
    assert "not a number" in refused("noise_groups.py", tmp_path / "bad.raw", tmp_path / "out.dat")


def test_no_header_fails(tmp_path):
    (tmp_path / "plain.raw").write_text("1 2 3\n")
    assert "header" in refused("noise_groups.py", tmp_path / "plain.raw", tmp_path / "out.dat")


DRAWN = """\
* two drawn blocks, as extraction names their devices
.subckt rcg_core in inb xp xn vg1 vg2 vgp vg3 vc vdd vss
X0 xp g1 in vss sg13_lv_nmos w=3u l=0.13u
X1 fold gp vdd vdd sg13_lv_pmos w=3u l=0.13u
X2 vdd xp vss rsil w=1u l=31u
X3 d2 vg2 vss rsil w=0.5u l=16u
.ends rcg_core
.subckt dc_loop outp outn in test_en bn_loop bp_loop vdd vss
X0 in gate ssrc vss sg13_lv_nmos w=2u l=1u
X1 ssrc vss vss rsil w=10u l=143u
X2 da da vss vss sg13_lv_nmos w=2u l=10u
X3 vz x1 cap_cmim l=91u w=91u
.ends dc_loop
"""


def test_drawn_devices_grouped_by_their_nets(tmp_path):
    (tmp_path / "drawn.spice").write_text(DRAWN)
    rules = dict((pattern, label) for label, pattern in noise_groups.drawn_groups(tmp_path / "drawn.spice"))
    assert rules[r"xcore\.x0\."] == "m1"
    assert rules[r"xcore\.x1\."] == "pmos"
    assert rules[r"xcore\.x2\."] == "rd"
    assert rules[r"xcore\.x3\."] == "booster"
    assert rules[r"xloop\.x0\."] == "sink"
    assert rules[r"xloop\.x1\."] == "sink"
    assert rules[r"xloop\.x2\."] == "loop"
    assert rules[r"xloop\.x3\."] == "loop"


def test_netlist_without_drawn_blocks_fails(tmp_path):
    (tmp_path / "plain.spice").write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(noise_groups.cli.MeasureError, match="no devices of a drawn block"):
        noise_groups.drawn_groups(tmp_path / "plain.spice")
