# Reader of the tester run folders

from pathlib import Path

import pytest

from tester_runs import RunError, Scratch, figure_lines, parse_folder


def write_log(root, job, text):
    root.mkdir(parents=True, exist_ok=True)
    (root / f"{job}.log").write_text(text)


def write_run(root, job, bench, name, run_log="", post_log=None):
    folder = root / job / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


# Folder names

def test_plain_corner():
    assert parse_folder(Path("ss_cold")) == ("ss_cold", {}, None)


def test_changes_and_sample():
    corner, changes, sample = parse_folder(Path("tt_fclk_25000000.0_record_1.2e-05_sample_12"))
    assert (corner, sample) == ("tt", 12)
    assert changes == {"fclk": 25e6, "record": 1.2e-5}


def test_unknown_corner():
    with pytest.raises(RunError, match="not a run folder"):
        parse_folder(Path("sf_hot"))


def test_garbled_sample():
    with pytest.raises(RunError):
        parse_folder(Path("tt_sample_x"))


# Figure lines

def test_ngspice_log_figures():
    text = "Circuit: * run at tt\nDoing analysis at TEMP = 27.000000\noff_mv = 49.9105\nlate_ua = -3.7E-05\n"
    assert figure_lines(text, "run.log", strict=False) == {"off_mv": 49.9105, "late_ua": -3.7e-5}


def test_figure_that_is_no_number():
    with pytest.raises(RunError, match="line 2: '1.2.3' is not a number"):
        figure_lines("off_mv = 1\nlate_mv = 1.2.3\n", "run.log", strict=False)


def test_figure_printed_twice():
    with pytest.raises(RunError, match="printed twice"):
        figure_lines("off_mv = 1\noff_mv = 2\n", "run.log", strict=False)


def test_post_log_with_stray_line():
    with pytest.raises(RunError, match="neither a figure nor a progress line"):
        figure_lines("settle: step.txt\nsettle_us = 9.3\nTraceback (most recent call last):\n", "post.log", strict=True)


def test_post_log_error():
    with pytest.raises(RunError, match="error: the record ends"):
        figure_lines("settle: step.txt\nerror: the record ends outside the band\n", "post.log", strict=True)


# Job logs

def test_minutes_from_the_exit_line(tmp_path):
    write_log(tmp_path, "servo", "commit 0123abc\nservoloop tt: pm_deg=89\nexit 0 after 0.4 min\n")
    log = Scratch(tmp_path).finished("servo")
    assert (log.commit, log.status, log.minutes) == ("0123abc", 0, 0.4)


def test_log_without_its_commit(tmp_path):
    write_log(tmp_path, "servo", "servoloop tt: pm_deg=89\nexit 0 after 0.4 min\n")
    with pytest.raises(RunError, match="does not begin with the commit"):
        Scratch(tmp_path).log("servo")


def test_missing_log(tmp_path):
    with pytest.raises(RunError, match="servo.log is missing"):
        Scratch(tmp_path).log("servo")


def test_log_without_exit_line(tmp_path):
    write_log(tmp_path, "servo", "servoloop tt: pm_deg=89\n")
    with pytest.raises(RunError, match="no exit line"):
        Scratch(tmp_path).log("servo")


def test_failed_job(tmp_path):
    write_log(tmp_path, "servo", "commit 0123abc\nexit 1 after 0.4 min\n")
    with pytest.raises(RunError, match="exited 1"):
        Scratch(tmp_path).finished("servo")


# Run folders

def test_run_with_its_post_figures(tmp_path):
    write_run(tmp_path, "long_tt", "tester_long", "tt_fclk_25000000.0_record_1.2e-05", "off_mv = 49.9\n",
              "line: record\nlate_mv = 60.2\n")
    run = Scratch(tmp_path).run("long_tt", "tester_long", "tt", fclk=25e6, record=1.2e-5)
    assert run.require("off_mv", "late_mv") == [49.9, 60.2]


def test_run_at_other_conditions_is_not_taken(tmp_path):
    write_run(tmp_path, "long_tt", "tester_long", "tt_record_1.2e-05", "off_mv = 49.9\n")
    with pytest.raises(RunError, match="no tester_long run at tt fclk=2.5e"):
        Scratch(tmp_path).run("long_tt", "tester_long", "tt", fclk=25e6, record=1.2e-5)


def test_bench_that_never_ran(tmp_path):
    with pytest.raises(RunError, match="ran no tester_long"):
        Scratch(tmp_path).runs("long_tt", "tester_long")


def test_missing_figure(tmp_path):
    write_run(tmp_path, "long_tt", "tester_long", "tt", "off_mv = 49.9\n")
    with pytest.raises(RunError, match="no value for late_mv"):
        Scratch(tmp_path).run("long_tt", "tester_long", "tt").require("off_mv", "late_mv")


def test_figure_that_is_nan(tmp_path):
    write_run(tmp_path, "long_tt", "tester_long", "tt", "off_mv = nan\n")
    with pytest.raises(RunError, match="no value for off_mv"):
        Scratch(tmp_path).run("long_tt", "tester_long", "tt").require("off_mv")


def test_missing_samples(tmp_path):
    for sample in (1, 2, 4):
        write_run(tmp_path, "mismatch", "tester_long", f"tt_record_4e-06_sample_{sample}", "off_mv = 49\n")
    with pytest.raises(RunError, match=r"samples \[1, 2, 4\], not \[1, 2, 3, 4\]"):
        Scratch(tmp_path).samples("mismatch", "tester_long", [1, 2, 3, 4])


def test_window_mean_of_a_record(tmp_path):
    folder = write_run(tmp_path, "long_tt", "tester_long", "tt")
    (folder / "long.txt").write_text(" time vdiff\n 0 0.0\n 1e-6 1e-3\n 2e-6 1e-3\n")
    run = Scratch(tmp_path).run("long_tt", "tester_long", "tt")
    assert run.window_mean("long.txt", "vdiff", 0, 2e-6, 1e3) == pytest.approx(0.75)


def test_garbled_record(tmp_path):
    folder = write_run(tmp_path, "long_tt", "tester_long", "tt")
    (folder / "long.txt").write_text(" time vdiff\n 0 0.0\n 1e-6 x\n")
    with pytest.raises(RunError, match="not a number"):
        Scratch(tmp_path).run("long_tt", "tester_long", "tt").table("long.txt")


def test_missing_record(tmp_path):
    write_run(tmp_path, "long_tt", "tester_long", "tt")
    with pytest.raises(RunError, match="file not found"):
        Scratch(tmp_path).run("long_tt", "tester_long", "tt").table("long.txt")
