#!/usr/bin/env python3
# Synthetic measurement cases

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MEASURE = HERE.parent.parent / "measure"

BAUD = 1e9
UI = 1 / BAUD
EYE_START = 20e-9
EYE_SYMBOLS = 160
EYE_LATENCY = 1.3 * UI
EYE_EDGE = 0.25 * UI
LINE_SKIP = 100e-9
LINE_FREQS = (0.0, 25e6, 50e6, 100e6)


def write_wrdata(path, names, columns):
    # Lay the file out the way ngspice wrdata does with wr_singlescale and wr_vecnames
    header = " " + "".join(f"{name:<15} " for name in names)
    body = np.column_stack(columns)
    lines = [header] + [" " + "".join(f"{value: .8e} " for value in row) for row in body]
    path.write_text("\n".join(lines) + "\n")
    print(f"make_cases: {path.name}: {body.shape[0]} rows", file=sys.stderr)


def complex_columns(name, values):
    return [name, name], [values.real, values.imag]


# AC responses

AC_BENCH_SWEEP = np.logspace(3, 10, 7 * 50 + 1)
AC_LOW_CORNER = 20e3
AC_FLAT_CORNER = 2e3

# Bump centres sit on the 50 points per decade of the bench's sweep
AC_FLAT_CASES = {
    "ac_flat_dip.dat": [(-1.6, 10 ** 6.5, 0.1)],
    "ac_flat_rise.dat": [(0.7, 10 ** 6.5, 0.1)],
    "ac_dip_then_bump.dat": [(-1.2, 10 ** 5.5, 0.1), (0.5, 10 ** 7.5, 0.1)],
    "ac_bump_then_dip.dat": [(0.9, 10 ** 5.5, 0.1), (-0.4, 10 ** 7.5, 0.1)],
    "ac_deep_dip.dat": [(-4.0, 10 ** 6.5, 0.1)],
}


def dc_loop(frequency):
    return 1j * frequency / 100e3 / (1 + 1j * frequency / 100e3)


def one_pole(frequency):
    return 2000 * dc_loop(frequency) / (1 + 1j * frequency / 800e6)


def two_pole(frequency):
    x = frequency / 500e6
    return 2000 * dc_loop(frequency) / (1 - x ** 2 + 1j * x / 1.0)


def shaped(frequency, bumps, low=100e3):
    # One-pole high-pass at low, fourth-order Butterworth at 2 GHz, Gaussian bumps (dB, centre, width in decades)
    db = -10 * np.log10(1 + (frequency / 2e9) ** 8)
    for height, centre, width in bumps:
        db = db + height * np.exp(-((np.log10(frequency / centre)) / width) ** 2)
    phase = -4 * np.arctan(frequency / 2e9)
    high_pass = 1j * frequency / low / (1 + 1j * frequency / low)
    return 2000 * high_pass * 10 ** (db / 20) * np.exp(1j * phase)


def band_pass(frequency):
    return shaped(frequency, [], low=AC_LOW_CORNER)


def flat(frequency, bumps):
    # Keep the low corner a decade and a half below the flat band, so each extreme is its bump's height
    return shaped(frequency, bumps, low=AC_FLAT_CORNER)


def make_ac(out):
    frequency = np.logspace(3, 11, 8 * 50 + 1)
    fine = np.logspace(3, 11, 8 * 200 + 1)
    late = AC_BENCH_SWEEP[AC_BENCH_SWEEP > 2e5]
    cases = {
        "ac_onepole.dat": (frequency, one_pole(frequency)),
        "ac_twopole.dat": (frequency, two_pole(frequency)),
        "ac_dip_deep.dat": (fine, shaped(fine, [(-4.0, 300e6, 0.02)])),
        "ac_dip_shallow.dat": (fine, shaped(fine, [(-2.5, 300e6, 0.02)])),
        "ac_peaks_low_high.dat": (fine, shaped(fine, [(0.6, 100e6, 0.05), (1.0, 300e6, 0.05)])),
        "ac_peaks_high_low.dat": (fine, shaped(fine, [(1.0, 100e6, 0.05), (0.6, 300e6, 0.05)])),
        "ac_norolloff.dat": (frequency[frequency <= 1e8], one_pole(frequency[frequency <= 1e8])),
        "ac_band_pass.dat": (AC_BENCH_SWEEP, band_pass(AC_BENCH_SWEEP)),
        "ac_late_start.dat": (late, band_pass(late)),
        "ac_no_low_corner.dat": (AC_BENCH_SWEEP, shaped(AC_BENCH_SWEEP, [], low=100.0)),
    }
    cases.update({name: (AC_BENCH_SWEEP, flat(AC_BENCH_SWEEP, bumps)) for name, bumps in AC_FLAT_CASES.items()})
    for name, (scale, response) in cases.items():
        names, columns = complex_columns("vdiff", response)
        write_wrdata(out / name, ["frequency"] + names, [scale] + columns)


# Harmonic distortion

def make_thd(out):
    period = 1 / 100e6
    rng = np.random.default_rng(7)
    steps = period / 150 * rng.uniform(0.5, 1.5, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 13.37 * period]
    theta = 2 * np.pi * time / period

    def tone(order, phase):
        return np.sin(order * theta + phase)

    # The burst ends before the last 10 periods, so it only shows when the wrong window is used
    burst = np.where(time < 3 * period, 0.05 * tone(2, 0.0), 0.0)
    xp = 0.6 + 0.1 * tone(1, 0.2) + 0.005 * tone(2, 0.3) + 0.001 * tone(3, 0.7) \
        + 0.0004 * tone(5, 1.1) + 0.0005 * tone(10, 0.4) + burst
    xn = 0.6 - 0.1 * tone(1, 0.2) + 0.003 * tone(2, 0.3) - 0.001 * tone(3, 0.7) \
        - 0.0004 * tone(5, 1.1) - 0.0005 * tone(10, 0.4) - burst
    write_wrdata(out / "thd_sine.dat", ["time", "vdiff", "xp", "xn"], [time, xp - xn, xp, xn])

    short = time <= 8 * period
    write_wrdata(out / "thd_short.dat", ["time", "vdiff"], [time[short], (xp - xn)[short]])


# Noise densities

def make_noise(out):
    frequency = np.logspace(3, 10, 7 * 10 + 1)
    flat = np.ones_like(frequency)
    write_wrdata(out / "noise_white.dat", ["frequency", "onoise_spectrum", "grp_input", "grp_load"],
                 [frequency, 10e-9 * flat, 6e-9 * flat, 8e-9 * flat])

    # Squared density linear in f, which the trapezoids integrate exactly
    power = 1e-16 + 1e-25 * frequency
    write_wrdata(out / "noise_slope.dat", ["frequency", "onoise_spectrum"], [frequency, np.sqrt(power)])


# PAM4 records

def run_pam4(out, *arguments):
    script = os.path.relpath(MEASURE / "pam4.py", out)
    subprocess.run([sys.executable, script, *arguments], check=True, cwd=out)


def eye_record(symbols, spacing, wobble, offset=0.3, count=EYE_SYMBOLS):
    levels = offset + np.concatenate([[0.0], np.cumsum(spacing)])
    levels -= (levels[-1] - levels[0]) / 2
    index = np.arange(count)

    # Deterministic per-symbol offsets in {-1, -1/2, 0, 1/2, 1} x wobble
    targets = levels[np.asarray(symbols[:count])] + wobble * ((index * 7) % 5 - 2) / 2
    for level in range(4):
        chosen = (index * 7 % 5)[:count - 5][np.asarray(symbols[:count - 5]) == level]
        assert {0, 4} <= set(chosen.tolist()), "each level must see both wobble extremes"

    # Ramp from each value to the next, then hold
    edges = EYE_START + EYE_LATENCY + index * UI
    corner_time = np.concatenate([[0.0], np.ravel(np.column_stack([edges, edges + EYE_EDGE]))])
    previous = np.concatenate([[levels.mean()], targets[:-1]])
    corner_value = np.concatenate([[levels.mean()], np.ravel(np.column_stack([previous, targets]))])
    end = edges[-1] + UI
    grid = np.arange(0.013 * UI, end, UI / 10)
    time = np.unique(np.concatenate([corner_time, grid, [end]]))
    return time, np.interp(time, corner_time, corner_value)


def make_eye(out):
    run_pam4(out, "prbs7", str(EYE_SYMBOLS), "--out", "prbs7_160.sym")
    symbols = [int(line) for line in (out / "prbs7_160.sym").read_text().split()]
    run_pam4(out, "pwl", "--symbols", "prbs7_160.sym", "--baud", "1e9", "--start", "20e-9",
             "--lead", "10e-9", "--low", "0", "--high", "400e-6", "--rise", "100e-12",
             "--name", "ISIG", "--out", "pam4_pwl.inc")

    cases = {
        "eye_low_worst.dat": ((0.090, 0.110, 0.100), 0.0, 1),
        "eye_high_worst.dat": ((0.100, 0.110, 0.080), 0.0, 1),
        "eye_mid_wobble.dat": ((0.100, 0.080, 0.110), 0.005, 1),
        "eye_mid_wobble_inverted.dat": ((0.100, 0.080, 0.110), 0.005, -1),
        "eye_closed.dat": ((0.100, 0.100, 0.100), 0.060, 1),
    }
    for name, (spacing, wobble, sign) in cases.items():
        time, values = eye_record(symbols, spacing, wobble)
        write_wrdata(out / name, ["time", "vdiff"], [time, sign * values])

    time, values = eye_record(symbols, (0.1, 0.1, 0.1), 0.0)
    short = time <= EYE_START + 12 * UI
    write_wrdata(out / "eye_short.dat", ["time", "vdiff"], [time[short], values[short]])


# Test-mode line

LINE_MEANS = {
    "vdiff": (0.100, 0.105, 0.110, 0.120),
    "vdown": (0.120, 0.115, 0.110, 0.100),
    "vbend25": (0.100, 0.1056, 0.110, 0.120),
    "vbend50": (0.100, 0.105, 0.1106, 0.120),
}


def line_record(frequency, mean, end, rng):
    steps = 0.5e-9 * rng.uniform(0.6, 1.4, int(end / 0.3e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < end]
    if frequency == 0:
        time = np.unique(np.concatenate([time, [LINE_SKIP * 0.99, LINE_SKIP * 0.995, end]]))
        values = np.full_like(time, mean)
    else:
        # Triangle of 40 mV about the mean, with every corner on the grid
        period = 1 / frequency
        corners = np.arange(0.0, end, period / 2)
        time = np.unique(np.concatenate([time, corners, [end]]))
        phase = (time / period) % 1.0
        values = mean + 0.04 * (1 - 4 * np.abs(phase - 0.5))

    # Settle from 0.5 V above, which only shows when the skip is ignored
    return time, values + np.where(time < LINE_SKIP * 0.99, 0.5, 0.0)


def make_line(out):
    rng = np.random.default_rng(11)
    end = LINE_SKIP + 237e-9
    for position, frequency in enumerate(LINE_FREQS):
        columns = []
        for name, means in LINE_MEANS.items():
            time, values = line_record(frequency, means[position], end, np.random.default_rng(position))
            columns.append(values)
        names = ["time"] + list(LINE_MEANS)
        write_wrdata(out / f"line_{frequency / 1e6:g}.dat", names, [time] + columns)

    time, values = line_record(25e6, 0.105, LINE_SKIP + 30e-9, rng)
    write_wrdata(out / "line_short.dat", ["time", "vdiff"], [time, values])


# Step settling

SETTLE_STEP_AT = 1e-6
SETTLE_END = 80e-6
SETTLE_TAUS = {"vrise": 4e-6, "vfall": 4e-6, "vlate": 30e-6, "vflat": 4e-6}
SETTLE_STEPS = {"vrise": 0.03, "vfall": -0.03, "vlate": 0.03, "vflat": 0.0}


def make_settle(out):
    # Uneven steps, finer just after the step like an ngspice record
    rng = np.random.default_rng(5)
    coarse = np.cumsum(20e-9 * rng.uniform(0.5, 1.5, int(SETTLE_END / 20e-9)))
    fine = SETTLE_STEP_AT + np.cumsum(1e-9 * rng.uniform(0.5, 1.5, 2000))
    time = np.unique(np.concatenate([[0.0, SETTLE_STEP_AT, SETTLE_END], coarse[coarse < SETTLE_END], fine]))
    after = np.clip(time - SETTLE_STEP_AT, 0.0, None)
    columns = [0.1 + SETTLE_STEPS[name] * (1 - np.exp(-after / SETTLE_TAUS[name])) for name in SETTLE_TAUS]
    write_wrdata(out / "settle_steps.dat", ["time"] + list(SETTLE_TAUS), [time] + columns)

    # White density of 10 nV/rtHz from 1 Hz, for the averaging errors
    frequency = np.logspace(0, 10, 10 * 20 + 1)
    write_wrdata(out / "averaging_white.dat", ["frequency", "onoise_spectrum"], [frequency, 10e-9 * np.ones_like(frequency)])


# Square-wave droop

DROOP_PERIOD = 1e-6
DROOP_FIRST_RISE = 100e-9
DROOP_END = 8e-6
DROOP_EDGE = 100e-12
DROOP_EARLY = 15e-9
DROOP_LATE = 490e-9
DROOP_TAU = 300e-9
DROOP_SWING = 0.8

# Droop in % of the step on the high and low runs, for the piecewise-linear records
DROOP_LEVELS = {"vhigh": (10.0, 3.0), "vlow": (3.0, 10.0), "vaway": (4.0, -7.0)}


def droop_time(end, rng):
    # Step unevenly near 1 ns and keep both corners of every 100 ps edge, like an ngspice record
    steps = 1e-9 * rng.uniform(0.5, 1.5, int(end / 0.5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    edges = np.arange(DROOP_FIRST_RISE, end, DROOP_PERIOD / 2)
    near = np.abs(time[:, None] - edges[None, :]).min(axis=1) <= DROOP_EDGE
    corners = np.concatenate([edges - DROOP_EDGE / 2, edges + DROOP_EDGE / 2])
    time = np.unique(np.concatenate([time[~near], corners, [end]]))
    return time[time <= end]


def droop_runs(time):
    # Give the time since the last edge, NaN during the lead, and whether the photocurrent is high
    since = time - DROOP_FIRST_RISE
    phase = np.mod(since, DROOP_PERIOD)
    high = phase < DROOP_PERIOD / 2
    offset = np.where(high, phase, phase - DROOP_PERIOD / 2)
    return np.where(since < 0, np.nan, offset), high


def high_pass_square(time):
    # Sum the decaying response of every edge of a square wave that leaves its mean at the first rise
    edges = np.arange(DROOP_FIRST_RISE, time[-1] + DROOP_PERIOD, DROOP_PERIOD / 2)
    heights = DROOP_SWING * np.where(np.arange(edges.size) % 2 == 0, 1.0, -1.0)
    heights[0] = DROOP_SWING / 2
    after = time[:, None] - edges[None, :]
    return np.where(after >= 0, heights * np.exp(-np.clip(after, 0, None) / DROOP_TAU), 0.0).sum(axis=1)


def linear_runs(time, high_pct, low_pct, swing=0.2):
    # Draw straight runs through +-swing/2 at the early point, and add a start-up term that only the first runs see
    offset, high = droop_runs(time)
    span = DROOP_LATE - DROOP_EARLY
    high_slope = high_pct / 100 * swing / span
    low_slope = low_pct / 100 * swing / span
    values = np.where(high, swing / 2 - high_slope * (offset - DROOP_EARLY),
                      -swing / 2 + low_slope * (offset - DROOP_EARLY))
    return np.nan_to_num(values, nan=0.0) + 0.05 * np.exp(-time / 300e-9)


def make_droop(out):
    time = droop_time(DROOP_END, np.random.default_rng(13))
    response = high_pass_square(time)
    write_wrdata(out / "droop_highpass.dat", ["time", "vdiff", "vinv"], [time, response, -response])

    columns = [linear_runs(time, *DROOP_LEVELS[name]) for name in DROOP_LEVELS]
    small = linear_runs(time, 10.0, 10.0, swing=0.5e-3)
    write_wrdata(out / "droop_levels.dat", ["time"] + list(DROOP_LEVELS) + ["vsmall"], [time] + columns + [small])

    short = time <= 1.05e-6
    write_wrdata(out / "droop_short.dat", ["time", "vdiff"], [time[short], linear_runs(time[short], 10.0, 3.0)])


# Broken files

def make_faults(out):
    good = " time            vdiff          \n 0.00000000e+00  1.00000000e-03 \n 1.00000000e-09  2.00000000e-03 \n"
    faults = {
        "fault_empty.dat": "",
        "fault_blank.dat": "\n   \n\n",
        "fault_noheader.dat": good.split("\n", 1)[1],
        "fault_garbled.dat": good + " 2.00000000e-09  3.0000x000e-03 \n",
        "fault_nan.dat": good + " 2.00000000e-09  nan \n",
        "fault_ragged.dat": good + " 2.00000000e-09 \n",
        "fault_decreasing.dat": good + " 0.50000000e-09  3.00000000e-03 \n",
        "fault_headeronly.dat": good.split("\n", 1)[0] + "\n",
        "fault_nosinglescale.dat": " time            vdiff           time            xp             \n"
                                   " 0.00000000e+00  1.00000000e-03  0.00000000e+00  2.00000000e-03 \n",
        "fault_badsymbol.sym": "0\n1\n2\n4\n",
    }
    for name, text in faults.items():
        (out / name).write_text(text)
        print(f"make_cases: {name}", file=sys.stderr)


def main():
    out = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else HERE.parent.parent / "build" / "cases"
    out.mkdir(parents=True, exist_ok=True)
    make_ac(out)
    make_thd(out)
    make_noise(out)
    make_eye(out)
    make_line(out)
    make_settle(out)
    make_droop(out)
    make_faults(out)


if __name__ == "__main__":
    main()
