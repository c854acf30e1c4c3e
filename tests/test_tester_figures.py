# Tester figures on synthetic run folders

import numpy as np
import pytest

import tester_averaging
import tester_faults
import tester_means
import tester_mismatch
import tester_report
import tester_settled
import tester_scratch
from tester_jobs import RECORD, SAMPLE_RECORD
from tester_runs import BAND_MV, CORNERS, RunError, Scratch
from tester_scratch import NOISE_DENSITY, OFF_MV, SAMPLE_GAINS, SAMPLE_OFFSETS_MV, SLOW, TAU, line_mean


def exponential_mean(begin, end):
    # Mean of exp(-t / TAU) over a window
    return TAU / (end - begin) * (np.exp(-begin / TAU) - np.exp(-end / TAU))


@pytest.fixture
def scratch(tmp_path):
    return Scratch(tester_scratch.build(tmp_path / "tester"))


def test_ripple_time_of_a_square_wave(scratch):
    # A +/-2 mV square wave at 25 MHz: its running integral spans 2 mV times half of 40 ns
    means = tester_means.read(scratch)
    for corner in CORNERS:
        assert means.ripple_us[corner] == pytest.approx(2e-3 * 20e-9 / (BAND_MV * 1e-3) * 1e6, rel=0.03)


def test_settled_share_and_means(scratch):
    means = tester_means.read(scratch)
    settled = tester_settled.read(scratch, means)
    late = 1 - SLOW * exponential_mean(*tester_settled.LATE)
    early = 1 - SLOW * exponential_mean(*tester_settled.EARLY)
    for corner in CORNERS:
        record = settled.records[corner]
        assert record.share == pytest.approx(early / late, rel=1e-6)
        step = line_mean(corner, 100) - OFF_MV[corner]
        assert settled.readings[corner]["means"][100] == pytest.approx(OFF_MV[corner] + step * late, rel=1e-6)

    # Every rate has the same slow part here, so the share holds and the direct line agrees
    for rate in (25, 50):
        assert settled.checks[rate].share == pytest.approx(settled.records["tt"].share, rel=1e-6)
        assert settled.direct[rate] == pytest.approx(settled.readings["tt"]["means"][rate], rel=1e-6)
    assert tester_settled.line_error(settled.direct) == pytest.approx(settled.readings["tt"]["line_err"], rel=1e-5)


def test_mismatch_spread(scratch):
    means = tester_means.read(scratch)
    settled = tester_settled.read(scratch, means)
    mismatch = tester_mismatch.read(scratch, settled, means)
    found = tester_mismatch.windows(mismatch)

    # The clock-off level moves by the sample offsets, and the step with the sample gains
    assert found["mean_0"].sigma == pytest.approx(np.std(OFF_MV["tt"] + SAMPLE_OFFSETS_MV, ddof=1), rel=1e-6)
    step = line_mean("tt", 100) - OFF_MV["tt"]
    dip = exponential_mean(SAMPLE_RECORD - 1e-6, SAMPLE_RECORD)
    tail = step * SLOW * (dip - exponential_mean(*tester_settled.LATE))
    expected = SAMPLE_GAINS * step * (1 - SLOW * dip) + tail
    assert found["step_100"].sigma == pytest.approx(np.std(expected, ddof=1), rel=1e-6)
    assert found["step_100"].mean == pytest.approx(expected.mean(), rel=1e-6)
    assert (found["step_100"].lowest, found["step_100"].highest) == pytest.approx((expected.min(), expected.max()))

    # The window is the corners' spread widened by 3 sigma each way
    window = found["step_25"]
    spread = (min(window.corners) - 3 * window.sigma, max(window.corners) + 3 * window.sigma)
    assert (window.low, window.high) == pytest.approx(spread)
    assert found["line_err"].sigma is None


def test_line_gain():
    # The residual of clock off, 25, 50 and 100 MHz against their line, with clock off as reference
    assert tester_averaging.line_gain() == pytest.approx(0.838, abs=5e-4)


def test_spot_densities(scratch):
    # A flicker density of 3 uV/rtHz at 1 kHz falls to 0.3 uV/rtHz at 100 kHz
    noise = tester_averaging.read(scratch)
    assert noise.density_uv["tt"][1e3] == pytest.approx(NOISE_DENSITY * 1e6, rel=1e-6)
    assert noise.density_uv["ff_hot"][1e5] == pytest.approx(NOISE_DENSITY * 1e5, rel=1e-6)


def test_noise_on_the_line():
    noise = tester_averaging.Noise({}, {}, {corner: {16: 60.0} for corner in CORNERS}, {})
    spread = tester_averaging.line_sigma_pct(noise, {corner: 40.0 for corner in CORNERS})
    assert spread["tt"] == pytest.approx(300 * tester_averaging.line_gain() * 60e-3 / 40)


def test_voided_fault(scratch):
    rows = {row.text: row for row in tester_faults.read(scratch)}
    dead = rows[tester_faults.FAULTS[0].text]
    assert dead.verdict.startswith("voided by an ngspice error (Error: RHS")
    assert sorted(dead.means) == [0, 25]
    assert dead.error == "none"
    assert rows["healthy"].verdict == "ran to its end"


def test_fault_that_ran_without_records(scratch):
    (scratch.root / "fault_dump_weak" / "spec" / "testmode" / "tt" / "tm_100.txt").unlink()
    with pytest.raises(RunError, match="without a record at each rate"):
        tester_faults.read(scratch)


def test_report_sections(scratch, tmp_path):
    output = tester_report.write(scratch, tmp_path / "tester_figures.md")
    text = output.read_text()
    for heading in ("## Testbench means", "## Settling", "## Settled readings", "## Noise and averaging",
                    "## Expected readings", "## Failing parts"):
        assert heading in text
    assert "| long_tt_25 |" in text and "not sampled" in text


# Refusals

def test_missing_job_log(tmp_path):
    scratch = Scratch(tester_scratch.build(tmp_path / "tester", skip={"long_tt_50"}))
    with pytest.raises(RunError, match="long_tt_50.log is missing"):
        tester_report.write(scratch, tmp_path / "tester_figures.md")


def test_garbled_long_record(scratch, tmp_path):
    path = scratch.root / "long_ss_cold" / "spec" / "tester_long" / f"ss_cold_record_{RECORD!r}" / "long.txt"
    rows = path.read_text().splitlines()
    rows[40] = rows[40].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(RunError, match="not a number"):
        tester_report.write(scratch, tmp_path / "tester_figures.md")


def test_short_long_record(scratch):
    path = scratch.root / "long_tt" / "spec" / "tester_long" / f"tt_record_{RECORD!r}" / "long.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(RunError, match="ends at"):
        tester_settled.read(scratch, tester_means.read(scratch))


def test_unparsed_post_line(scratch):
    path = scratch.root / "settle_tt" / "spec" / "tester_noise" / "tt" / "post.log"
    path.write_text(path.read_text() + "sigma_uv_30us: 12\n")
    with pytest.raises(RunError, match="neither a figure nor a progress line"):
        tester_averaging.read(scratch)


def test_clock_off_levels_that_disagree(scratch):
    path = scratch.root / "testmode_ff_hot" / "spec" / "testmode" / "ff_hot" / "post.log"
    path.write_text(path.read_text().replace(f"mean_0_mv = {OFF_MV['ff_hot']:.9g}", "mean_0_mv = 40.5"))
    with pytest.raises(RunError, match="not the same circuit"):
        tester_settled.read(scratch, tester_means.read(scratch))


def test_missing_sample(scratch):
    folder = scratch.root / "mismatch_1" / "spec" / "tester_long" / f"tt_record_{SAMPLE_RECORD!r}_sample_10002"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    means = tester_means.read(scratch)
    with pytest.raises(RunError, match=r"samples \[10001\], not \[10001, 10002\]"):
        tester_mismatch.read(scratch, tester_settled.read(scratch, means), means)
