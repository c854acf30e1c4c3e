# Tester jobs, configurations and schedule

import sys
import tomllib

import pytest

import tester_jobs
from tester_faults import FAULTS
from tester_jobs import Job, config_text, jobs, plan, read_toml

CELLS = tester_jobs.ROOT / "cells"


def test_plan_takes_the_first_free_core(monkeypatch):
    listed = []
    for name, minutes in (("plan_a", 10), ("plan_b", 4), ("plan_c", 6), ("plan_d", 1)):
        monkeypatch.setitem(tester_jobs.EXPECTED, name, minutes)
        listed.append(Job(name, ["true"], "schematic", name))
    rows = {item.name: (start, end) for item, start, end in plan(listed, 2)}
    assert rows == {"plan_a": (0, 10), "plan_b": (0, 4), "plan_c": (4, 10), "plan_d": (10, 11)}


def test_plan_of_the_job_set_fits():
    ends = [end for _, _, end in plan(jobs(), 8)]
    assert max(ends) <= 25


def test_job_names_are_unique():
    names = [item.name for item in jobs()]
    assert len(names) == len(set(names))


def test_one_thread_a_run():
    for item in jobs():
        assert item.command[item.command.index("-j") + 1] == "1", item.name


def test_configuration_reads_as_toml():
    text = config_text(read_toml(tester_jobs.PROJECT), read_toml(tester_jobs.LIMITS))
    config = tomllib.loads(text)
    benches = {bench["name"] for bench in config["bench"]}
    assert {"testmode", "servoloop", "tester_step", "tester_power", "tester_enable", "tester_noise",
            "tester_long"} <= benches
    assert "spec" not in config


@pytest.mark.parametrize("fault", [fault for fault in FAULTS if fault.cell], ids=lambda fault: fault.name)
def test_fault_finds_its_line(fault):
    assert (CELLS / f"{fault.cell}.sp").read_text().count(fault.old) == 1


def test_runner_closes_each_log(tmp_path, monkeypatch):
    monkeypatch.setattr(tester_jobs, "ROOT", tmp_path)
    (tmp_path / tester_jobs.SCRATCH).mkdir(parents=True)
    good = Job("runner_good", [sys.executable, "-c", "print('ran')"], "schematic", "fault")
    bad = Job("runner_bad", [sys.executable, "-c", "raise SystemExit(3)"], "schematic", "fault")
    allowed = Job("runner_allowed", [sys.executable, "-c", "raise SystemExit(1)"], "schematic", "fault", may_fail=True)
    assert tester_jobs.run([good, bad, allowed], 2, poll=0.1) == 1
    text = (tmp_path / good.log).read_text().splitlines()
    assert text[0].startswith("commit ") and text[1] == "ran" and text[-1].startswith("exit 0 after ")
    assert (tmp_path / bad.log).read_text().splitlines()[-1].startswith("exit 3 after ")
