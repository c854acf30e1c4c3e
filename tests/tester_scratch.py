# Synthetic tester run folders

import sys
from pathlib import Path

import numpy as np

from tester_faults import FAULTS
from tester_jobs import (CHECK_CORNER, CHECK_RATES, CHOP_CYCLES, DRAWS, DURATIONS, RECORD, SAMPLE_RECORD, SAMPLES,
                         jobs, seeds)
from tester_runs import CORNERS, RATES

# Per corner: clock-off level, step per MHz, pulsed slow part and its time constant
OFF_MV = {"tt": 50.0, "ss_cold": 60.0, "ff_hot": 40.0}
SLOPE_MV = {"tt": 0.40, "ss_cold": 0.45, "ff_hot": 0.35}
SLOW = 0.02
TAU = 1.5e-6
IVREF_UA_PER_MHZ = 0.28
IDD_MA = 2.5
SAMPLE_OFFSETS_MV = np.linspace(-3.0, 3.0, SAMPLES)
SAMPLE_GAINS = np.linspace(0.96, 1.04, SAMPLES)
STEP_TAU = 2e-6
DC_STEP_MV = 40.0
DC_RECORD = 70e-6
NOISE_DENSITY = 3e-6


def write_table(path, names, columns):
    # Lay the file out as ngspice wrdata does with wr_singlescale and wr_vecnames
    body = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<20} " for name in names)]
    lines += [" " + "".join(f"{value: .12e} " for value in row) for row in body]
    path.write_text("\n".join(lines) + "\n")


def write_figures(path, figures, progress=None):
    lines = [f"{progress}: synthetic record"] if progress else ["Circuit: synthetic", ""]
    lines += [f"{name} = {value:.9g}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def folder_name(corner, sample=None, **changes):
    words = [corner] + [f"{name}_{value!r}" for name, value in sorted(changes.items())]
    return "_".join(words + ([f"sample_{sample}"] if sample else []))


def run_folder(root, job, bench, name):
    folder = root / job / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def line_mean(corner, rate):
    # A slight bow, so the line error is not zero
    return OFF_MV[corner] + SLOPE_MV[corner] * rate + 1e-4 * rate * (100 - rate)


def window_mean(corner, rate):
    # The testbench's window sees the pulsed step less its slow part at 300 to 700 ns
    early = 1 - SLOW * TAU / 400e-9 * (np.exp(-300e-9 / TAU) - np.exp(-700e-9 / TAU))
    return OFF_MV[corner] + (line_mean(corner, rate) - OFF_MV[corner]) * early


def testmode(root, job, corner, voided=False, scale=1.0, at=None):
    folder = run_folder(root, job, "testmode", folder_name(corner, **(at or {})))
    figures = {}
    time = np.arange(0, 700e-9 + 1e-13, 0.5e-9)
    for rate in RATES[: 2 if voided else len(RATES)]:
        mean = OFF_MV[corner] + (window_mean(corner, rate) - OFF_MV[corner]) * scale
        # Shift the square wave off the sample times, so that each period averages to zero
        square = np.sign(np.sin(2 * np.pi * rate * 1e6 * (time + 0.25e-9)))
        ripple = np.zeros_like(time) if rate == 0 else 2.0 * square
        write_table(folder / f"tm_{rate}.txt", ["time", "vdiff"], [time, 1e-3 * (mean + ripple)])
        figures |= {f"i1_drop_ua_{rate}": 150.0, f"xn_drop_mv_{rate}": 140.0, f"ivref_ua_{rate}": IVREF_UA_PER_MHZ * rate,
                    f"idd_ma_{rate}": IDD_MA, f"outp_mv_{rate}": 420.0, f"outn_mv_{rate}": 370.0}
        if rate:
            figures[f"residue_pct_{rate}"] = 0.8
    figures["ivref_ua_0"] = 3.7e-5
    write_figures(folder / "run.log", figures)
    if not voided:
        means = {rate: OFF_MV[corner] + (window_mean(corner, rate) - OFF_MV[corner]) * scale for rate in RATES}
        slope, offset = np.polyfit(RATES, [means[rate] for rate in RATES], 1)
        error = 100 * max(abs(means[rate] - slope * rate - offset) for rate in RATES) / (means[100] - means[0])
        post = {"line_err_pct": error, "step_mv": means[100] - means[0]}
        post |= {f"mean_{rate}_mv": means[rate] for rate in RATES}
        write_figures(folder / "post.log", post, progress="line")


def long_record(folder, corner, rate, length, offset=0.0, gain=1.0):
    time = np.arange(0, length + 1e-13, 10e-9)
    off = OFF_MV[corner] + offset
    step = (line_mean(corner, rate) - OFF_MV[corner]) * gain
    vdiff = off + step * (1 - SLOW * np.exp(-time / TAU))
    ivref = np.full_like(time, IVREF_UA_PER_MHZ * rate * gain)
    idd = np.full_like(time, IDD_MA + 0.01)
    write_table(folder / "long.txt", ["time", "vdiff", "ivref", "idd"], [time, 1e-3 * vdiff, 1e-6 * ivref, 1e-3 * idd])
    write_figures(folder / "run.log", {"off_mv": off, "off_outp_mv": 420.0 + offset, "off_outn_mv": 370.0,
                                       "off_idd_ma": IDD_MA, "off_ivref_ua": 3.7e-5})


def dc_step(folder, corner):
    time = np.arange(0, DC_RECORD + 1e-13, 20e-9)
    vdiff = OFF_MV[corner] + DC_STEP_MV * (1 - np.exp(-time / STEP_TAU))
    write_table(folder / "step.txt", ["time", "vdiff"], [time, 1e-3 * vdiff])
    write_figures(folder / "run.log", {"outp_mv": 420.0, "outn_mv": 370.0})
    write_figures(folder / "post.log", {"settle_us": 13.8, "initial_mv": OFF_MV[corner],
                                        "final_mv": vdiff[-1], "step_mv": vdiff[-1] - OFF_MV[corner],
                                        "window_share": 0.18}, progress="settle")


def sigma_name(duration, cycles=None):
    text = f"{duration * 1e6:g}".replace(".", "p")
    return f"sigma_uv_{text}us" if cycles is None else f"step_sigma_uv_{text}us_{cycles}x"


def settle(root, corner):
    job = f"settle_{corner}"
    dc_step(run_folder(root, job, "tester_step", corner), corner)
    power = run_folder(root, job, "tester_power", corner)
    write_figures(power / "run.log", {"end_mv": 1e-6})
    write_figures(power / "post.log", {"power_settle_us": 26.0}, progress="settle")
    enable = run_folder(root, job, "tester_enable", corner)
    write_figures(enable / "run.log", {})
    write_figures(enable / "post.log", {"enable_settle_us": 10.0}, progress="settle")
    noise = run_folder(root, job, "tester_noise", corner)
    write_figures(noise / "run.log", {})
    frequency = np.logspace(1, 9, 161)
    density = NOISE_DENSITY * np.sqrt(1e3 / frequency)
    write_table(noise / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, density])
    figures = {sigma_name(duration): 300.0 / np.sqrt(duration * 1e6) for duration in DURATIONS}
    figures |= {sigma_name(duration, 1): 250.0 / np.sqrt(duration * 1e6) for duration in DURATIONS}
    figures |= {sigma_name(30e-6, cycles): 240.0 / np.sqrt(cycles) for cycles in CHOP_CYCLES}
    write_figures(noise / "post.log", figures, progress="averaging")


def build(root, skip=()):
    # Write every job's folder and log as the runner leaves them, less the jobs in skip
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        testmode(root, f"testmode_{corner}", corner)
        settle(root, corner)
        servo = run_folder(root, "servo", "servoloop", corner)
        write_figures(servo / "run.log", {})
        write_figures(servo / "post.log", {"crossover_hz": 1.3e6, "pm_deg": 89.5}, progress="loop")
        long_record(run_folder(root, f"long_{corner}", "tester_long", folder_name(corner, record=RECORD)),
                    corner, 100, RECORD)
    for rate in CHECK_RATES:
        name = folder_name(CHECK_CORNER, record=RECORD, fclk=rate * 1e6)
        long_record(run_folder(root, f"long_{CHECK_CORNER}_{rate}", "tester_long", name), CHECK_CORNER, rate, RECORD)
    index = 0
    for draw in range(DRAWS):
        for seed in seeds(draw):
            name = folder_name("tt", sample=seed, record=SAMPLE_RECORD)
            long_record(run_folder(root, f"mismatch_{draw}", "tester_long", name), "tt", 100, SAMPLE_RECORD,
                        offset=SAMPLE_OFFSETS_MV[index], gain=SAMPLE_GAINS[index])
            index += 1
    testmode(root, "schematic_tt", "tt")
    for fault in FAULTS:
        testmode(root, f"fault_{fault.name}", "tt", voided=fault.name == "injector_dead", scale=0.6, at=fault.at)
    for job in jobs():
        if job.name in skip:
            continue
        text = "commit 0123abc\ntester_scratch: synthetic\n"
        if job.name == "fault_injector_dead":
            text += "testmode tt: ngspice: Error: RHS \"100 * residue_v_25 / full_v_25\" invalid; see run.log\n"
        (root / f"{job.name}.log").write_text(text + "exit 0 after 1.5 min\n")
    print(f"tester_scratch: synthetic run folders in {root}", file=sys.stderr)
    return root
