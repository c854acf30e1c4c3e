# Tester jobs and their scheduler

import json
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import tester_faults
from tester_runs import BAND_MV, CORNERS, ROOT, SCRATCH

CONFIG = SCRATCH / "tester.toml"
PROJECT = Path("signoff/probalun.toml")
LIMITS = Path("signoff/probalun.limits.toml")

DURATIONS = (1e-6, 10e-6, 30e-6, 100e-6, 1e-3)
CHOP_SETTLE = 30e-6
CHOP_CYCLES = (1, 4, 16, 64)

# Long records: each corner at 100 MHz, the other rates at tt alone, and the mismatch samples
# on a shorter record whose missing tail is taken from the tt corner
LONG_RATE = 100
CHECK_CORNER = "tt"
CHECK_RATES = (25, 50)
RECORD = 12e-6
SAMPLE_RECORD = 3e-6
DRAWS = 6
SAMPLES_EACH = 2
SAMPLES = DRAWS * SAMPLES_EACH

SETTLE_BENCHES = {
    "tester_step": ("benches/tester_step.sp",
                    "python3 measure/settle.py $SIGNOFF_DIR/step.txt --band {band} --window 300e-9,700e-9"),
    "tester_power": ("benches/tester_power.sp",
                     "python3 measure/settle.py $SIGNOFF_DIR/power.txt --band {band} --name power"),
    "tester_enable": ("benches/tester_enable.sp",
                      "python3 measure/settle.py $SIGNOFF_DIR/enable.txt --start 1e-6 --band {band} --name enable"),
    "tester_noise": ("benches/tester_noise.sp",
                     "python3 measure/averaging.py noise $SIGNOFF_DIR/noise.txt --durations {durations} "
                     "--settle {settle} --cycles {cycles}"),
}

# Minutes of one core that each kind of job took when last timed (a mismatch draw's per sample),
# for the plan and the job order
EXPECTED = {
    "long": 17.3,
    "long_tt_25": 8.7,
    "long_tt_50": 11.3,
    "testmode": 8.9,
    "mismatch": 3.2,
    "schematic_tt": 6.1,
    "fault": 6.5,
    "fault_injector_dead": 5.6,
    "settle": 1.3,
    "servo": 0.2,
}


@dataclass
class Job:
    name: str
    command: list
    netlist: str
    kind: str
    runs: int = 1
    may_fail: bool = False

    def __post_init__(self):
        self.command = [str(item) for item in self.command] + ["--out", str(SCRATCH / self.name)]

    @property
    def expected(self):
        return (EXPECTED[self.name] if self.name in EXPECTED else EXPECTED[self.kind]) * self.runs

    @property
    def log(self):
        return SCRATCH / f"{self.name}.log"

    def shown(self):
        return " ".join(self.command[: self.command.index("--out")])


def progress(message):
    print(f"tester_jobs: {message}", file=sys.stderr, flush=True)


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout", "measure"], cwd=ROOT,
                           capture_output=True, text=True)
    text = commit.stdout.strip() or "an unknown commit"
    return text + (" with local changes in cells/, benches/, layout/ or measure/" if state.stdout.strip() else "")


# Scratch configurations

def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def toml_value(value):
    # A JSON string or list of strings and numbers is valid TOML
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(value)


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def config_text(project, limits, schematic=None, layout=True):
    lines = [f"# scratch configuration written by measure/tester_jobs.py from {PROJECT} and {LIMITS}", ""]
    lines += [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += toml_table("[models]", limits["models"])
    lines += toml_table("[vars]", project["vars"])
    library = dict(project["library"])
    if schematic is not None:
        library["schematic"] = schematic
    lines += toml_table("[library]", library)
    if layout:
        for cell in project.get("cell", []):
            lines += toml_table("[[cell]]", cell)
    lines += toml_table("[spice]", project["spice"])
    for corner in limits["corner"]:
        lines += toml_table("[[corner]]", corner)

    # Add the project's testmode and servo testbenches, then the tester's own
    for bench in project["bench"]:
        if bench["name"] in ("testmode", "servoloop"):
            lines += toml_table("[[bench]]", bench)
    for name, (deck, post) in SETTLE_BENCHES.items():
        post = post.format(band=f"{BAND_MV * 1e-3:g}", durations=",".join(f"{value:g}" for value in DURATIONS),
                           settle=f"{CHOP_SETTLE:g}", cycles=",".join(str(value) for value in CHOP_CYCLES))
        lines += toml_table("[[bench]]", {"name": name, "deck": deck, "post": post})
    lines += toml_table("[[bench]]", {"name": "tester_long", "deck": "benches/tester_long.sp", "minutes": 60})
    return "\n".join(lines)


def write_configs():
    project = read_toml(PROJECT)
    limits = read_toml(LIMITS)
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text(project, limits))

    # Copy every leaf cell for each fault and break one of them
    count = 0
    for fault in tester_faults.FAULTS:
        if fault.cell is None:
            continue
        folder = SCRATCH / "faults" / fault.name
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        for cell in project["library"]["cells"]:
            shutil.copy(ROOT / "cells" / f"{cell}.sp", ROOT / folder / f"{cell}.sp")
        target = ROOT / folder / f"{fault.cell}.sp"
        netlist = target.read_text()
        if netlist.count(fault.old) != 1:
            raise SystemExit(f"tester_jobs: fault {fault.name} does not find its line in cells/{fault.cell}.sp")
        target.write_text(netlist.replace(fault.old, fault.new))
        (ROOT / fault_config(fault)).write_text(config_text(project, limits, schematic=str(folder / "{cell}.sp"),
                                                            layout=False))
        count += 1
    progress(f"wrote {CONFIG} and {count} fault configurations")


# Job list

def seeds(draw):
    # signoff numbers the samples of --seed S from S * 10000 + 1
    return [draw * 10000 + index + 1 for index in range(SAMPLES_EACH)]


def fault_config(fault):
    return SCRATCH / f"fault_{fault.name}.toml" if fault.cell else CONFIG


def jobs():
    sim = ["signoff", "sim"]
    plain = ["--samples", "0", "-j", "1"]
    record = ["--at", f"record={RECORD:g}"]
    listed = []
    for corner in CORNERS:
        listed.append(Job(f"long_{corner}", sim + [CONFIG, "tester_long", "--corner", corner, *record, *plain],
                          "extracted", "long"))
    for rate in CHECK_RATES:
        listed.append(Job(f"long_{CHECK_CORNER}_{rate}", sim + [CONFIG, "tester_long", "--corner", CHECK_CORNER,
                                                               "--at", f"fclk={rate}e6", *record, *plain],
                          "extracted", "long"))
    for corner in CORNERS:
        listed.append(Job(f"testmode_{corner}", sim + [PROJECT, "testmode", "--corner", corner, "-j", "1"],
                          "extracted", "testmode"))
    for draw in range(DRAWS):
        listed.append(Job(f"mismatch_{draw}", sim + [CONFIG, "tester_long", "--corner", "tt", "--schematic",
                                                     "--samples", SAMPLES_EACH, "--seed", draw,
                                                     "--at", f"record={SAMPLE_RECORD:g}", "-j", "1"],
                          "schematic", "mismatch", runs=SAMPLES_EACH))
    listed.append(Job("schematic_tt", sim + [PROJECT, "testmode", "--corner", "tt", "--schematic", "-j", "1"],
                      "schematic", "schematic_tt"))
    for fault in tester_faults.FAULTS:
        command = sim + [fault_config(fault), "testmode", "--corner", "tt", "--schematic", *plain, *fault.options]
        listed.append(Job(f"fault_{fault.name}", command, "schematic", "fault", may_fail=True))
    for corner in CORNERS:
        listed.append(Job(f"settle_{corner}", sim + [CONFIG, *SETTLE_BENCHES, "--corner", corner, *plain],
                          "extracted", "settle"))
    listed.append(Job("servo", sim + [CONFIG, "servoloop", "--corner", ",".join(CORNERS), *plain],
                      "extracted", "servo"))

    # Start the longest first, so the short ones fill the cores at the end
    return sorted(listed, key=lambda job: -job.expected)


def plan(selected, cores, minutes=None):
    # Lay the jobs out in list order as the runner starts them, one a core, from their expected
    # minutes or from those given
    free = [0.0] * cores
    rows = []
    for job in selected:
        free.sort()
        start = free[0]
        free[0] = start + (minutes[job.name] if minutes else job.expected)
        rows.append((job, start, free[0]))
    return rows


def run(selected, cores, poll=5.0):
    # Start a job whenever a core is free, each in its own run folder
    waiting = list(selected)
    running = []
    failures = 0
    while waiting or running:
        while waiting and len(running) < cores:
            job = waiting.pop(0)
            progress(f"start {job.name}: {job.shown()}")
            with open(ROOT / job.log, "w") as handle:
                handle.write(f"commit {revision()}\n")
                handle.flush()
                process = subprocess.Popen(job.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
            running.append((job, process, time.monotonic()))
        time.sleep(poll)

        # Close each finished job's log with its exit line
        for entry in list(running):
            job, process, started = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            minutes = (time.monotonic() - started) / 60
            with open(ROOT / job.log, "a") as handle:
                handle.write(f"exit {process.returncode} after {minutes:.1f} min\n")
            progress(f"{job.name} exited {process.returncode} after {minutes:.1f} min")

            # A fault may void its own run, which its table reports
            failures += process.returncode != 0 and not job.may_fail
    return failures
