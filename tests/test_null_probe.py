# Null probe of the balun's second harmonic

import numpy as np
import pytest

import cli
import null_probe
from conftest import refused

FREQUENCY = null_probe.FREQUENCY


def sine_record(folder, scale, xp_terms, xn_terms, periods=3, points=2000):
    """Write null_SCALE.txt with xp and xn as cubics in the normalised photocurrent."""
    time = np.linspace(0, periods / FREQUENCY, points)
    u = np.sin(2 * np.pi * FREQUENCY * time)
    xp = sum(c * u ** k for k, c in enumerate(xp_terms))
    xn = sum(c * u ** k for k, c in enumerate(xn_terms))
    with open(folder / f"null_{scale}.txt", "w", encoding="ascii") as handle:
        handle.write(" time xp xn\n")
        for row in zip(time, xp, xn):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_log(folder, steps):
    lines = [f"bias {scale} ip_ua {current} gmid {gmid}" for scale, current, gmid in steps]
    (folder / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")


# Known cubic: HD2 = c2 / 2 / (c1 + 3 c3 / 4), HD3 = c3 / 4 / (c1 + 3 c3 / 4)

def test_terms_of_a_known_cubic():
    u = np.sin(np.linspace(0, 4 * np.pi, 4001))
    current = 200e-6 + 200e-6 * u
    fundamental, hd2, hd3 = null_probe.terms(current, 0.8 + 0.1 * u + 0.004 * u ** 2 - 0.002 * u ** 3)
    assert fundamental == pytest.approx(0.1 - 0.0015)
    assert hd2 == pytest.approx(100 * 0.002 / 0.0985)
    assert hd3 == pytest.approx(-100 * 0.0005 / 0.0985)


def test_terms_keep_the_sign_against_an_inverted_fundamental():
    u = np.sin(np.linspace(0, 4 * np.pi, 4001))
    current = 200e-6 + 200e-6 * u
    _, rising, _ = null_probe.terms(current, 0.1 * u + 0.004 * u ** 2)
    _, falling, _ = null_probe.terms(current, -0.1 * u + 0.004 * u ** 2)
    assert rising == pytest.approx(2.0)
    assert falling == pytest.approx(-2.0)


def test_null_interpolates_in_both_orders():
    assert null_probe.null([9.0, 11.0, 13.0], [-0.4, 0.2, 0.6]) == pytest.approx(9.0 + 2.0 * 0.4 / 0.6)
    assert null_probe.null([13.0, 11.0, 9.0], [0.6, 0.2, -0.4]) == pytest.approx(9.0 + 2.0 * 0.4 / 0.6)
    assert null_probe.null([9.0, 11.0], [0.1, 0.2]) is None


def test_fit_finds_the_null_between_steps(tmp_path):
    # xn's HD2 passes through xp's at the middle step, so the differential HD2 is zero there
    steps = [("0.9", 726.0, 9.5), ("1.0", 660.0, 9.9), ("1.1", 606.0, 10.2)]
    run_log(tmp_path, steps)
    for (scale, _, _), curve in zip(steps, (0.006, 0.004, 0.002)):
        sine_record(tmp_path, scale, [0.8, 0.1, 0.004], [0.8, -0.1, curve])
    figures = dict(null_probe.fit(tmp_path, 60.0))
    assert figures["hd2_diff_1"] == pytest.approx(0.0, abs=1e-6)
    assert figures["null_density"] == pytest.approx(11.0, rel=1e-3)
    assert figures["ratio_1"] == pytest.approx(1.0, rel=1e-6)
    assert figures["hd2_xp_1"] == pytest.approx(2.0, rel=1e-4)
    # Steps are numbered by rising density, so the narrowest replica comes last
    assert figures["hd2_xn_0"] == pytest.approx(-1.0, rel=1e-4)
    assert figures["hd2_xn_2"] == pytest.approx(-3.0, rel=1e-4)
    assert figures["density_2"] == pytest.approx(726.0 / 60.0)


def test_missing_record_fails(tmp_path):
    run_log(tmp_path, [("1.0", 660.0, 9.9)])
    assert "file not found" in refused("null_probe.py", "fit", tmp_path, "--width", "60")


def test_log_without_steps_fails(tmp_path):
    (tmp_path / "run.log").write_text("error: the loops did not settle\n")
    assert "no bias steps" in refused("null_probe.py", "fit", tmp_path, "--width", "60")


def test_short_record_fails(tmp_path):
    run_log(tmp_path, [("1.0", 660.0, 9.9)])
    sine_record(tmp_path, "1.0", [0.8, 0.1], [0.8, -0.1], periods=1)
    with pytest.raises(cli.MeasureError, match="fewer than"):
        null_probe.fit(tmp_path, 60.0)


def test_garbled_record_fails(tmp_path):
    run_log(tmp_path, [("1.0", 660.0, 9.9)])
    sine_record(tmp_path, "1.0", [0.8, 0.1], [0.8, -0.1])
    path = tmp_path / "null_1.0.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert refused("null_probe.py", "fit", tmp_path, "--width", "60")
