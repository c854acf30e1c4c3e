#!/usr/bin/env python3
# Test-mode figures for the tester procedure

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import averaging
import cli
import line
import settle
import wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = Path("build/tester")
CONFIG = SCRATCH / "tester.toml"
PROJECT = Path("signoff/probalun.toml")
LIMITS = Path("signoff/probalun.limits.toml")
OUTPUT = Path("doc/tester_figures.md")
CORNERS = ["tt", "ss_cold", "ff_hot"]
RATES = [0, 25, 50, 100]
SAMPLES = 20
BAND_MV = 0.04
DURATIONS = [1e-6, 10e-6, 30e-6, 100e-6, 1e-3]
CHOP_SETTLE = 30e-6
CHOP_CYCLES = [1, 4, 16, 64]
CHOP_TIME = 30e-6
READ_CYCLES = 16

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
LONG_BENCH = ("tester_long", "benches/tester_long.sp")

# Figures spread over the mismatch samples at tt
SAMPLED = ([f"testmode.mean_{rate}_mv" for rate in RATES] + ["testmode.step_mv", "testmode.line_err_pct"]
           + [f"testmode.ivref_ua_{rate}" for rate in RATES] + [f"testmode.outp_mv_{rate}" for rate in RATES]
           + [f"testmode.outn_mv_{rate}" for rate in RATES] + ["tester_step.window_share", "tester_step.initial_mv"])


class Fault:
    def __init__(self, name, text, cell=None, old=None, new=None, options=()):
        self.name = name
        self.text = text
        self.cell = cell
        self.old = old
        self.new = new
        self.options = list(options)


# Each fault is a defect of one leaf cell, or a pin held wrong; the copies live under build/
FAULTS = [
    Fault("injector_dead", "inj_en held low, as with a dead injector", options=["--at", "inj=0"]),
    Fault("dump_leak", "1 MOhm across the dump switch", "injector",
          ".ends injector", "Rleak inj_top in 1Meg\n.ends injector"),
    Fault("dump_stuck", "dump switch gate tied to vdd", "injector",
          "xn_dmp inj_top        dump_gate      in", "xn_dmp inj_top        vdd            in"),
    Fault("dump_weak", "dump switch at a quarter of its width", "injector",
          "xn_dmp inj_top        dump_gate      in             vss  sg13_lv_nmos w=3.8u l=0.3u ng=2",
          "xn_dmp inj_top        dump_gate      in             vss  sg13_lv_nmos w=0.95u l=0.3u ng=1"),
    Fault("follower_open", "outn follower's source open", "out_buffer",
          "XMFN vdd xn outn vss", "XMFN vdd xn outn_open vss"),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+|nan|inf)\b", re.MULTILINE)
EXIT_LINE = re.compile(r"^exit (-?\d+)(?: after ([0-9.]+) min)?$")


class Job:
    def __init__(self, name, command, cores=1):
        self.name = name
        self.command = [str(item) for item in command]
        self.cores = cores

    @property
    def log(self):
        return SCRATCH / f"{self.name}.log"

    @property
    def out(self):
        return SCRATCH / self.name


def progress(message):
    print(f"tester_figures: {message}", file=sys.stderr, flush=True)


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def toml_value(value):
    # A JSON string or list of strings and numbers is valid TOML
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(value)


def toml_table(header, table):
    lines = [header]
    lines.extend(f"{key} = {toml_value(value)}" for key, value in table.items())
    return lines + [""]


def write_config(path, schematic=None, layout=True):
    project = read_toml(PROJECT)
    limits = read_toml(LIMITS)
    lines = [f"# scratch configuration written by measure/tester_figures.py from {PROJECT} and {LIMITS}", ""]
    lines.append(f"kind = {toml_value(limits['kind'])}")
    lines.append(f"kit = {toml_value(limits['kit'])}")
    lines.append("")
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

    # The testmode and servo testbenches as sign-off runs them, and the settling, start-up and noise testbenches
    for bench in project["bench"]:
        if bench["name"] in ("testmode", "servoloop"):
            lines += toml_table("[[bench]]", bench)
    durations = ",".join(f"{duration:g}" for duration in DURATIONS)
    for name, (deck, post) in SETTLE_BENCHES.items():
        post = post.format(band=f"{BAND_MV * 1e-3:g}", durations=durations, settle=f"{CHOP_SETTLE:g}",
                           cycles=",".join(str(cycles) for cycles in CHOP_CYCLES))
        lines += toml_table("[[bench]]", {"name": name, "deck": deck, "post": post})
    lines += toml_table("[[bench]]", {"name": LONG_BENCH[0], "deck": LONG_BENCH[1], "minutes": 240})

    # Rows that only make signoff draw the mismatch samples; their bounds judge nothing here
    for figure in SAMPLED:
        lines += toml_table("[[spec]]", {
            "name": "spread_" + figure.replace(".", "_"),
            "about": f"spread of {figure} over mismatch samples, for the tester procedure",
            "figure": figure, "min": -1e4, "max": 1e4, "samples": SAMPLES, "statistic": "3sigma",
            "corners": ["tt"], "reason": "mismatch is drawn at typical"})
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines))


def write_faults():
    project = read_toml(PROJECT)
    configs = {}
    for fault in FAULTS:
        if fault.cell is None:
            continue

        # Copy every leaf cell and break one
        folder = SCRATCH / "faults" / fault.name
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        for cell in project["library"]["cells"]:
            shutil.copy(ROOT / "cells" / f"{cell}.sp", ROOT / folder / f"{cell}.sp")
        target = ROOT / folder / f"{fault.cell}.sp"
        text = target.read_text()
        if text.count(fault.old) != 1:
            raise SystemExit(f"tester_figures: fault {fault.name} does not find its line in cells/{fault.cell}.sp")
        target.write_text(text.replace(fault.old, fault.new))
        config = SCRATCH / f"fault_{fault.name}.toml"
        write_config(config, schematic=str(folder / "{cell}.sp"), layout=False)
        configs[fault.name] = config
    return configs


def jobs(fault_configs):
    sim = ["signoff", "sim"]
    settle_benches = list(SETTLE_BENCHES)
    listed = []
    for corner in CORNERS:
        listed.append(Job(f"testmode_{corner}", sim + [PROJECT, "testmode", "--corner", corner, "-j", "1"]))
    for corner in CORNERS:
        listed.append(Job(f"settle_{corner}", sim + [CONFIG, *settle_benches, "--corner", corner, "--samples", "0", "-j", "1"]))
    listed.append(Job("servo", sim + [CONFIG, "servoloop", "--corner", ",".join(CORNERS), "--samples", "0",
                                      "-j", "1"]))
    listed.append(Job("schematic_tt", sim + [PROJECT, "testmode", "--corner", "tt", "--schematic", "-j", "1"]))
    listed.append(Job("long_tt", sim + [CONFIG, LONG_BENCH[0], "--corner", "tt", "--schematic", "-j", "1"]))
    for corner in CORNERS:
        for rate in RATES[1:]:
            listed.append(Job(f"long_{corner}_{rate}", sim + [CONFIG, LONG_BENCH[0], "--corner", corner, "--samples",
                                                            "0", "--at", f"fclk={rate}e6", "-j", "1"]))
    listed.append(Job("mismatch", sim + [CONFIG, "testmode", "tester_step", "--corner", "tt", "--schematic",
                                         "--samples", str(SAMPLES), "-j", "6"], cores=6))
    for fault in FAULTS:
        config = fault_configs.get(fault.name, CONFIG)
        listed.append(Job(f"fault_{fault.name}", sim + [config, "testmode", "--corner", "tt", "--schematic",
                                                         "--samples", "0", "-j", "1", *fault.options]))
    for job in listed:
        job.command += ["--out", str(job.out)]
    return listed


def run(selected, cores):
    # Start jobs while their cores fit, one configuration and bench to a folder
    waiting = list(selected)
    running = []
    failures = 0
    while waiting or running:
        busy = sum(job.cores for job, _, _ in running)
        # A job wider than the machine starts alone
        while waiting and (busy + waiting[0].cores <= cores or not running):
            job = waiting.pop(0)
            progress(f"start {job.name}: {' '.join(job.command)}")
            handle = open(ROOT / job.log, "w")
            process = subprocess.Popen(job.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
            running.append((job, process, time.monotonic()))
            busy += job.cores
        time.sleep(5)
        for entry in list(running):
            job, process, started = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            minutes = (time.monotonic() - started) / 60
            with open(ROOT / job.log, "a") as handle:
                handle.write(f"exit {process.returncode} after {minutes:.1f} min\n")
            progress(f"{job.name} exited {process.returncode} after {minutes:.1f} min")
            failures += process.returncode != 0
    return failures


# Reading the logs

def job_status(name):
    path = ROOT / SCRATCH / f"{name}.log"
    if not path.is_file():
        raise SystemExit(f"tester_figures: {path.relative_to(ROOT)} is missing; run the job {name} first")
    status = minutes = None
    text = path.read_text()
    for row in text.splitlines():
        ending = EXIT_LINE.match(row)
        if ending:
            status = int(ending.group(1))
            minutes = float(ending.group(2)) if ending.group(2) else None
    return status, minutes, text


def run_figures(name, bench):
    # signoff's summary line shortens long lists, so read every run's own logs
    found = {}
    folder = ROOT / SCRATCH / name / "spec" / bench
    for run_folder in sorted(folder.glob("*")) if folder.is_dir() else []:
        corner = max((corner for corner in CORNERS if run_folder.name.startswith(corner)), key=len, default=None)
        sample = re.search(r"sample_(\d+)$", run_folder.name)
        figures = {}
        for log in ("run.log", "post.log"):
            path = run_folder / log
            if path.is_file():
                for match in FIGURE.finditer(path.read_text()):
                    figures[match.group(1)] = float(match.group(2))
        found[(corner, int(sample.group(1)) if sample else None)] = figures
    return found


def nominal(name, bench, corner):
    status, minutes, _ = job_status(name)
    if status != 0:
        raise SystemExit(f"tester_figures: the job {name} exited {status}")
    figures = run_figures(name, bench).get((corner, None))
    if not figures:
        raise SystemExit(f"tester_figures: the job {name} left no {bench} figures at {corner}")
    return figures, minutes


def samples(name, bench):
    status, minutes, _ = job_status(name)
    if status != 0:
        raise SystemExit(f"tester_figures: the job {name} exited {status}")
    found = {sample: figures for (_, sample), figures in run_figures(name, bench).items() if sample is not None}
    return found, minutes


def require(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SystemExit(f"tester_figures: {where} has no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def long_records(corner):
    # Every finished long record of one corner under build/tester, whichever job ran it; a run that
    # hit the time limit has no figures in its log and is passed over
    found = {}
    sources = {}
    for run_folder in sorted((ROOT / SCRATCH).glob(f"*/spec/{LONG_BENCH[0]}/{corner}_fclk_*")):
        clock = re.fullmatch(rf"{corner}_fclk_([0-9.eE+]+)", run_folder.name)
        if clock is None:
            continue
        rate = round(float(clock.group(1)) / 1e6)
        path = run_folder / "run.log"
        figures = {}
        if path.is_file():
            for match in FIGURE.finditer(path.read_text()):
                figures[match.group(1)] = float(match.group(2))
        if not all(name in figures for name in ("off_mv", "early_mv", "mid_mv", "late_mv")):
            continue
        if rate in found and abs(found[rate]["late_mv"] - figures["late_mv"]) > 0.01:
            raise SystemExit(f"tester_figures: two long records at {corner}, {rate} MHz disagree "
                             f"({found[rate]['late_mv']:.4f} against {figures['late_mv']:.4f} mV)")
        found.setdefault(rate, figures)
        sources.setdefault(rate, str(run_folder.relative_to(ROOT)))
    missing = [rate for rate in RATES[1:] if rate not in found]
    if missing:
        raise SystemExit(f"tester_figures: no finished long record at {corner}, "
                         f"{', '.join(map(str, missing))} MHz; run the jobs long_{corner}_RATE")
    return found, sources


def settled_means(records, where):
    # The clock-off level is an operating point; each rate's settled level is its record's last 4 us
    zero = None
    means = {}
    for rate in RATES[1:]:
        off, late = require(records[rate], ["off_mv", "late_mv"], f"{where} at {rate} MHz")
        zero = off if zero is None else zero
        if abs(off - zero) > 0.01:
            raise SystemExit(f"tester_figures: the clock-off levels of {where} differ ({off:.4f} against {zero:.4f} mV)")
        means[rate] = late
    means[0] = zero
    return means


def scaled_means(figures, share, factors):
    # A sample's window steps, each divided by the sample's own DC share and multiplied by the
    # tt corner's DC share over its pulsed share at that rate
    zero = figures["mean_0_mv"]
    means = {0: zero}
    for rate in RATES[1:]:
        means[rate] = zero + (figures[f"mean_{rate}_mv"] - zero) / share * factors[rate]
    return means


def ripple_time(name, corner):
    # Averaging time that keeps the ripple of a part period under the band
    longest = 0.0
    for rate in RATES[1:]:
        path = ROOT / SCRATCH / name / "spec" / "testmode" / corner / f"tm_{rate}.txt"
        table = wrdata.read(str(path))
        area = averaging.ripple_area(table.scale, table.real("vdiff"), rate * 1e6, 300e-9)
        longest = max(longest, area / (BAND_MV * 1e-3))
    return longest


# Writing the table

def number(value, digits=2):
    return f"{value:.{digits}f}"


def revision():
    completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "measure"], cwd=ROOT,
                           capture_output=True, text=True)
    commit = completed.stdout.strip() or "an unknown commit"
    return commit + (" with local changes in cells/, benches/ or measure/" if state.stdout.strip() else "")


def report():
    corner_figures = {}
    settle_figures = {}
    minutes = {}
    for corner in CORNERS:
        corner_figures[corner], minutes[f"testmode_{corner}"] = nominal(f"testmode_{corner}", "testmode", corner)
        corner_settle = {}
        for bench in SETTLE_BENCHES:
            figures, minutes[f"settle_{corner}"] = nominal(f"settle_{corner}", bench, corner)
            corner_settle.update(figures)
        settle_figures[corner] = corner_settle
    schematic, minutes["schematic_tt"] = nominal("schematic_tt", "testmode", "tt")
    drawn, minutes["mismatch"] = samples("mismatch", "testmode")
    steps, _ = samples("mismatch", "tester_step")
    if len(drawn) < SAMPLES or len(steps) < SAMPLES:
        raise SystemExit(f"tester_figures: mismatch.log holds {len(drawn)} testmode and {len(steps)} tester_step "
                         f"samples, not {SAMPLES}")

    # Pair each sample's records; its clock-off mean and its step's start are one operating point
    paired = []
    for index in sorted(drawn):
        zero, = require(drawn[index], ["mean_0_mv"], f"testmode sample {index}")
        start, share = require(steps.get(index, {}), ["initial_mv", "window_share"], f"tester_step sample {index}")
        if abs(zero - start) > 0.01:
            raise SystemExit(f"tester_figures: sample {index} of testmode and tester_step differ at the clock-off "
                             f"point ({zero:.4f} against {start:.4f} mV), so their mismatch is not the same draw")
        paired.append((drawn[index], share))

    # Settled readings of each corner from its long records
    readings = {}
    records = {}
    sources = {}
    for corner in CORNERS:
        figures = corner_figures[corner]
        require(figures, [f"mean_{rate}_mv" for rate in RATES], f"testmode at {corner}")
        records[corner], sources[corner] = long_records(corner)
        means = settled_means(records[corner], f"tester_long at {corner}")
        readings[corner] = reading_set(figures, means)

    # The samples have window means and a DC step only. The DC share moves with mismatch, so each
    # sample takes its own, and the pulsed input's extra settled step is the tt corner's DC share over
    # its pulsed share (the testbench's window step against the long record's settled one)
    tt = corner_figures["tt"]
    factors = {rate: (readings["tt"][f"mean_{rate}"] - readings["tt"]["mean_0"])
               / (tt[f"mean_{rate}_mv"] - tt["mean_0_mv"]) * settle_figures["tt"]["window_share"]
               for rate in RATES[1:]}
    sampled = [reading_set(figures, scaled_means(figures, share, factors)) for figures, share in paired]

    servo_figures = {corner: nominal("servo", "servoloop", corner)[0] for corner in CORNERS}
    minutes["servo"] = nominal("servo", "servoloop", "tt")[1]
    minutes["long_tt"] = nominal("long_tt", "tester_long", "tt")[1]
    lines = table_lines(readings, sampled, corner_figures, settle_figures, servo_figures, schematic, minutes,
                        len(paired), factors, sources)
    lines += long_lines(schematic, settle_figures, records, paired)
    lines += fault_lines(schematic)
    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    progress(f"wrote {OUTPUT}")


def reading_set(figures, means):
    values = {}
    for rate in RATES:
        values[f"mean_{rate}"] = means[rate]
    for rate in RATES[1:]:
        values[f"step_{rate}"] = means[rate] - means[0]
    error, _ = line.fit([rate * 1e6 for rate in RATES], [means[rate] for rate in RATES])
    values["line_err"] = error
    # Only the differential mean is corrected for settling, so the single-ended levels are taken with
    # the clock off; the pin currents hardly move while the output settles
    names = [f"ivref_ua_{rate}" for rate in RATES] + ["outp_mv_0", "outn_mv_0", "idd_ma_0", "idd_ma_100"]
    for name in names:
        if name in figures:
            values[name] = figures[name]
    return values


LABELS = {
    "mean": ("mean differential output, clock {rate}", "mV"),
    "step": ("step from clock off to {rate}", "mV"),
    "ivref_ua": ("vref_t pin current, clock {rate}", "uA"),
    "outp_mv": ("outp level, clock {rate}", "mV"),
    "outn_mv": ("outn level, clock {rate}", "mV"),
    "idd_ma": ("supply current, clock {rate}", "mA"),
}


def label(key):
    if key == "line_err":
        return "line error", "% of step"
    stem, rate = key.rsplit("_", 1)
    text, unit = LABELS[stem]
    return text.format(rate="off" if rate == "0" else f"{rate} MHz"), unit


def sigma_name(duration, cycles=None):
    if cycles is None:
        return cli_name(f"sigma_uv_{duration * 1e6:g}us")
    return cli_name(f"step_sigma_uv_{duration * 1e6:g}us_{cycles}x")


def cli_name(text):
    return re.sub(r"\W+", "_", text.replace(".", "p")).strip("_").lower()


def table_lines(readings, sampled, corner_figures, settle_figures, servo_figures, schematic, minutes, count,
                factors, sources):
    lines = [
        "<!-- generated by measure/tester_figures.py (make tester-figures); do not edit -->",
        "# Test-mode figures",
        "",
        f"This report was written at commit {revision()} from the run folders under `{SCRATCH}` that "
        f"`make tester-figures` leaves; it writes the scratch configuration `{CONFIG}` and runs every job below. "
        "A run made at an earlier commit is read as it is, so the commit of each run is the one it was made at, "
        "which the tester procedure's Runs section names. Corner figures come from the drawn rcg_core "
        "extracted with its capacitances and every other block as its schematic. The mismatch samples ran "
        "on the schematic at tt.",
        "",
        "| job | command | netlist | minutes |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| testmode_{corner} | `signoff sim {PROJECT} testmode --corner {corner}` | extracted | "
                     f"{minutes[f'testmode_{corner}']:.1f} |")
    for corner in CORNERS:
        lines.append(f"| settle_{corner} | `signoff sim {CONFIG} {' '.join(SETTLE_BENCHES)} --corner {corner}` | "
                     f"extracted | {minutes[f'settle_{corner}']:.1f} |")
    lines.append(f"| servo | `signoff sim {CONFIG} servoloop --corner {','.join(CORNERS)} --samples 0` | extracted | "
                 f"{minutes['servo']:.1f} |")
    lines.append(f"| schematic_tt | `signoff sim {PROJECT} testmode --corner tt --schematic` | schematic | "
                 f"{minutes['schematic_tt']:.1f} |")
    lines.append(f"| mismatch | `signoff sim {CONFIG} testmode tester_step --corner tt --schematic --samples {SAMPLES} "
                 f"-j 6` | schematic | {minutes['mismatch']:.1f} |")
    lines.append(f"| long_tt | `signoff sim {CONFIG} tester_long --corner tt --schematic` | schematic | "
                 f"{minutes['long_tt']:.1f} |")
    lines.append("")
    lines += ["The long records at each corner and rate are `signoff sim build/tester/tester.toml tester_long --corner "
              "C --samples 0 --at fclk=F` on the extracted core; each figure below was read from the run folder "
              "listed here, whichever job left it.", "", "| corner | clock (MHz) | run folder |", "|---|---|---|"]
    for corner in CORNERS:
        for rate in RATES[1:]:
            lines.append(f"| {corner} | {rate} | `{sources[corner][rate]}` |")
    lines.append("")

    # Testbench window means
    lines += ["## Testbench means", "",
              "Means of the differential output over the testmode testbench's window (300 to 700 ns after the "
              "tester clock starts), as `line.py` prints them, with the line error on them.", "",
              "| figure | unit | " + " | ".join(CORNERS) + " | schematic tt |",
              "|---|---|" + "---|" * (len(CORNERS) + 1)]
    names = ([f"mean_{rate}_mv" for rate in RATES] + ["step_mv", "line_err_pct"]
             + [f"residue_pct_{rate}" for rate in RATES[1:]] + ["i1_drop_ua_100", "xn_drop_mv_100"])
    for name in names:
        cells = [number(corner_figures[corner].get(name, math.nan), 3) for corner in CORNERS]
        lines.append(f"| `{name}` | | " + " | ".join(cells) + f" | {number(schematic.get(name, math.nan), 3)} |")
    lines.append("")

    # Settling and noise
    lines += ["## Settling and averaging", "",
              f"Settling times are to within {BAND_MV} mV of the final differential output. The window share is the "
              "part of a settled input-current step that the testbench's window sees. The noise figures are the "
              "standard deviation of a mean over the given time, from `.noise` with the tester clock off "
              "(an estimate, because ngspice has no periodic noise analysis). The ripple time is the averaging "
              f"time after which a window that is not a whole number of clock periods is off by at most {BAND_MV} mV.",
              "", "| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    names = [("tester_step.settle_us", "us"), ("tester_step.window_share", ""), ("tester_step.step_mv", "mV"),
             ("tester_power.power_settle_us", "us"), ("tester_enable.enable_settle_us", "us"),
             ("servoloop.crossover_hz", "Hz"), ("servoloop.pm_deg", "deg")]
    names += [(f"tester_noise.{sigma_name(duration)}", "uV") for duration in DURATIONS]
    names += [(f"tester_noise.{sigma_name(CHOP_TIME, cycles)}", "uV") for cycles in CHOP_CYCLES]
    for name, unit in names:
        bench, figure = name.split(".")
        source = servo_figures if bench == "servoloop" else settle_figures
        cells = [f"{source[corner].get(figure, math.nan):.4g}" for corner in CORNERS]
        lines.append(f"| `{name}` | {unit} | " + " | ".join(cells) + " |")
    ripple = [ripple_time(f"testmode_{corner}", corner) for corner in CORNERS]
    lines.append("| ripple time | us | " + " | ".join(f"{value * 1e6:.3g}" for value in ripple) + " |")
    lines.append("")

    # Noise on the line error when each step is read as CHOP_CYCLES off-on cycles
    frequencies = np.array([rate * 1e6 for rate in RATES])
    design = np.column_stack([np.ones_like(frequencies), frequencies])
    residual = np.eye(len(RATES)) - design @ np.linalg.inv(design.T @ design) @ design.T
    gain = float(np.sqrt((residual[:, 1:] ** 2).sum(axis=1)).max())
    lines += [f"With the clock-off reading as the reference and each step read as {READ_CYCLES} off-on cycles of "
              f"{CHOP_TIME * 1e6:g} us readings after {CHOP_SETTLE * 1e6:g} us of settling, the largest residual "
              f"of the line carries {gain:.3f} times the noise of one step. Three sigma of it, as a share of the "
              "settled 0-to-100 MHz step, is:", "",
              "| corner | step sigma (uV) | settled step (mV) | 3 sigma of the line error (%) |", "|---|---|---|---|"]
    for corner in CORNERS:
        sigma = settle_figures[corner][sigma_name(CHOP_TIME, READ_CYCLES)]
        step = readings[corner]["step_100"]
        lines.append(f"| {corner} | {sigma:.1f} | {step:.2f} | {300 * gain * sigma * 1e-3 / step:.3f} |")
    lines.append("")

    # Settled readings with their tolerances
    lines += ["## Expected readings", "",
              "A corner's settled reading at a clock rate is the mean of its long record over 26 to 30 us, and "
              "its clock-off reading the record's operating point. A mismatch sample has the testbench's window "
              "means and a DC step only, so each of its window steps is divided by its own DC share and "
              "multiplied by the tt corner's DC share over its pulsed share at that rate ("
              + ", ".join(f"{factors[rate]:.4f} at {rate} MHz" for rate in RATES[1:]) + "). "
              "The tolerance runs from the lowest corner less 3 sigma of mismatch to the highest corner plus "
              "3 sigma: the corner spread and the mismatch spread are added linearly. Sigma is taken over "
              f"{count} samples.", "",
              "| reading | unit | " + " | ".join(CORNERS) + " | sample mean | sigma | low | high |",
              "|---|---|" + "---|" * (len(CORNERS) + 4)]
    for key in readings["tt"]:
        values = [readings[corner][key] for corner in CORNERS]
        spread = np.array([sample[key] for sample in sampled if key in sample])
        if spread.size != count:
            continue
        sigma = float(np.std(spread, ddof=1))
        text, unit = label(key)
        low = min(values) - 3 * sigma
        high = max(values) + 3 * sigma
        lines.append(f"| {text} | {unit} | " + " | ".join(f"{value:.4g}" for value in values)
                     + f" | {float(spread.mean()):.4g} | {sigma:.3g} | {low:.4g} | {high:.4g} |")
    return lines + [""]


def long_lines(schematic, settle_figures, records, paired):
    figures, minutes = nominal("long_tt", "tester_long", "tt")
    early, late, off = require(figures, ["early_mv", "late_mv", "off_mv"], "tester_long at tt")
    share = settle_figures["tt"]["window_share"]
    predicted = off + (early - off) / share
    lines = ["## Long records", "",
             "The tester waits 30 us after each change of clock, so its readings are settled ones. The long "
             "records run the tester clock for 30 us from clock off and average the differential output over "
             "300 to 700 ns (early, the testbench's window), 16 to 20 us (mid) and 26 to 30 us (late). The "
             "pulsed share is the early step as a part of the late one; the DC share is the same for a step of "
             "a DC input current (`tester_step`), which the testbench's window was first corrected with.", "",
             "| corner | clock (MHz) | off (mV) | early (mV) | mid (mV) | late (mV) | late less mid (mV) | "
             "pulsed share | DC share | vref_t (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for rate in RATES[1:]:
            record = records[corner][rate]
            off_c, early_c, mid_c, late_c = require(record, ["off_mv", "early_mv", "mid_mv", "late_mv"],
                                                    f"tester_long at {corner}, {rate} MHz")
            lines.append(f"| {corner} | {rate} | {off_c:.3f} | {early_c:.3f} | {mid_c:.3f} | {late_c:.3f} | "
                         f"{late_c - mid_c:.3f} | {(early_c - off_c) / (late_c - off_c):.4f} | "
                         f"{settle_figures[corner]['window_share']:.4f} | {record.get('late_ivref_ua', math.nan):.3f} |")
    # The DC step's record runs to 100 us and shows what is left after the late window
    lines += ["", "The DC step's record (`tester_step`, 100 us) gives the part of the step still to come after the late "
              "window, as a multiple of the late window less the mid one: "]
    remainders = []
    for corner in CORNERS:
        path = ROOT / SCRATCH / f"settle_{corner}" / "spec" / "tester_step" / corner / "step.txt"
        table = wrdata.read(str(path))
        values = table.real("vdiff") * 1e3
        mid_dc, late_dc, reading_dc, final_dc = (settle.window_mean(table.scale, values, begin, end) for begin, end in
                                                 ((16e-6, 20e-6), (26e-6, 30e-6), (30e-6, 60e-6), (90e-6, 100e-6)))
        multiple = (final_dc - late_dc) / (late_dc - mid_dc)
        worst = max(abs(records[corner][rate]["late_mv"] - records[corner][rate]["mid_mv"]) for rate in RATES[1:])
        remainders.append(f"{multiple:.3f} at {corner} (the tester's 30 to 60 us mean lies "
                          f"{final_dc - reading_dc:.4f} mV short of the end), so, if a pulsed record's tail has the "
                          f"same shape, at most {multiple * worst:.4f} mV for the long records")
    lines[-1] += "; ".join(remainders) + "."
    lines += ["", f"`signoff sim {CONFIG} tester_long --corner tt --schematic` ({minutes:.1f} minutes) ran the same "
              "record on the schematic at 100 MHz before the mid window was added, and gives "
              f"{off:.3f} mV with the clock off, {early:.3f} mV early and {late:.3f} mV late (pulsed share "
              f"{(early - off) / (late - off):.4f}); the DC share would have predicted {predicted:.3f} mV late. "
              f"The testbench's `mean_100_mv` on the schematic is {schematic['mean_100_mv']:.3f} mV.", ""]
    shares = np.array([share for _, share in paired])
    lines += [f"Over the {len(paired)} mismatch samples the DC share spreads from {shares.min():.4f} to "
              f"{shares.max():.4f} (sigma {np.std(shares, ddof=1):.4f}).", ""]
    return lines


def fault_lines(schematic):
    lines = ["## Failing parts", "",
             "Each fault ran the testmode testbench on the schematic at tt (`signoff sim build/tester/fault_NAME.toml testmode --corner tt "
             "--schematic --samples 0`, or `build/tester/tester.toml` with `--at inj=0`), with one leaf cell broken in a copy "
             "under `build/tester/faults/` or a pin "
             "held wrong. Means are the testbench's window means (300 to 700 ns), beside the healthy schematic's, "
             "and the line error is taken from them here, because no row judges these configurations.", "",
             "| part | mean off (mV) | mean 25 MHz (mV) | mean 50 MHz (mV) | mean 100 MHz (mV) | step (mV) | "
             "line error (%) | vref_t off (uA) | vref_t 100 MHz (uA) | outp off (mV) | outn off (mV) | testbench |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    healthy = ("healthy", schematic, {rate: schematic[f"mean_{rate}_mv"] for rate in RATES},
               "ran to its end")
    rows = [healthy]
    for fault in FAULTS:
        name = f"fault_{fault.name}"
        _, _, text = job_status(name)
        figures = run_figures(name, "testmode").get(("tt", None), {})

        # Average the records here, because line.py does not run after an ngspice error
        means = {}
        for folder in sorted((ROOT / SCRATCH / name / "spec" / "testmode").glob("tt*")):
            for rate in RATES:
                path = folder / f"tm_{rate}.txt"
                if path.is_file():
                    table = wrdata.read(str(path))
                    means[rate] = 1e3 * line.window_mean(table.scale, table.real("vdiff"), rate * 1e6, 300e-9)
        figures.pop("line_err_pct", None)
        if len(means) == len(RATES):
            try:
                figures["line_err_pct"], _ = line.fit([rate * 1e6 for rate in RATES],
                                                      [means[rate] for rate in RATES])
            except cli.MeasureError as exc:
                figures["line_note"] = str(exc)

        # Say whether the testbench ran to its end
        failed = re.search(r"ngspice: (Error: [^,]+)", text)
        verdict = f"voided by an ngspice error ({failed.group(1).strip()})" if failed else "ran to its end"
        rows.append((fault.text, figures, means, verdict))

    for text, figures, means, verdict in rows:
        cells = [number(means[rate]) if rate in means else "none" for rate in RATES]
        step = number(means[100] - means[0]) if 0 in means and 100 in means else "none"
        error = number(figures["line_err_pct"]) if "line_err_pct" in figures else figures.get("line_note", "none")
        pins = [f"{figures[name]:.4g}" if name in figures else "none"
                for name in ("ivref_ua_0", "ivref_ua_100", "outp_mv_0", "outn_mv_0")]
        lines.append(f"| {text} | " + " | ".join(cells + [step, error] + pins + [verdict]) + " |")
    lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the test-mode jobs and write doc/tester_figures.md.")
    parser.add_argument("action", choices=["run", "report", "all"])
    parser.add_argument("jobs", nargs="*", help="run only these jobs")
    parser.add_argument("--cores", type=int, default=8)
    arguments = parser.parse_args()

    # Write the scratch configurations
    write_config(CONFIG)
    fault_configs = write_faults()
    progress(f"wrote {CONFIG} and {len(fault_configs)} fault configurations")

    listed = jobs(fault_configs)
    if arguments.action in ("run", "all"):
        known = {job.name for job in listed}
        unknown = sorted(set(arguments.jobs) - known)
        if unknown:
            progress(f"error: no job {', '.join(unknown)}; the jobs are {', '.join(sorted(known))}")
            return 1
        selected = [job for job in listed if not arguments.jobs or job.name in arguments.jobs]
        failures = run(selected, arguments.cores)
        if failures:
            progress(f"error: {failures} jobs failed")
            return 1
    if arguments.action in ("report", "all"):
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
