# Noise on the tester's averaged readings

import re
from dataclasses import dataclass

import numpy as np

from tester_jobs import CHOP_CYCLES, CHOP_SETTLE, DURATIONS
from tester_runs import CORNERS, RATES, RunError

CHOP_TIME = 30e-6
READ_CYCLES = 16
SPOTS = (1e3, 1e5)

BASIS = ("Noise and averaging", "`settle_C` (`tester_noise`, extracted)",
         "`.noise` with the clock off, weighted for a mean over a time and for repeated off-on cycles")


@dataclass
class Noise:
    sigma_uv: dict
    pair_uv: dict
    step_sigma_uv: dict
    density_uv: dict


def figure_name(text):
    return re.sub(r"\W+", "_", text.replace(".", "p")).strip("_").lower()


def sigma_name(duration, cycles=None):
    if cycles is None:
        return figure_name(f"sigma_uv_{duration * 1e6:g}us")
    return figure_name(f"step_sigma_uv_{duration * 1e6:g}us_{cycles}x")


def line_gain():
    # Largest factor from the noise of one step to a residual of the line, with clock off as reference
    frequencies = np.array([rate * 1e6 for rate in RATES])
    design = np.column_stack([np.ones_like(frequencies), frequencies])
    residual = np.eye(len(RATES)) - design @ np.linalg.inv(design.T @ design) @ design.T
    return float(np.sqrt((residual[:, 1:] ** 2).sum(axis=1)).max())


def spot_densities(run):
    table = run.table("noise.txt")
    frequency = table.scale
    density = table.real("onoise_spectrum")
    if frequency[0] > SPOTS[0] or frequency[-1] < SPOTS[-1]:
        raise RunError(f"{run.folder / 'noise.txt'} does not reach from {SPOTS[0]:g} to {SPOTS[-1]:g} Hz")
    return {spot: 1e6 * float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density)))) for spot in SPOTS}


def read(scratch):
    sigma = {}
    pair = {}
    step_sigma = {}
    density = {}
    for corner in CORNERS:
        scratch.finished(f"settle_{corner}")
        run = scratch.run(f"settle_{corner}", "tester_noise", corner)
        sigma[corner] = dict(zip(DURATIONS, run.require(*(sigma_name(value) for value in DURATIONS))))
        pair[corner] = dict(zip(DURATIONS, run.require(*(sigma_name(value, 1) for value in DURATIONS))))
        names = [sigma_name(CHOP_TIME, value) for value in CHOP_CYCLES]
        step_sigma[corner] = dict(zip(CHOP_CYCLES, run.require(*names)))
        density[corner] = spot_densities(run)
    return Noise(sigma, pair, step_sigma, density)


def line_sigma_pct(noise, steps_mv, cycles=READ_CYCLES):
    gain = line_gain()
    return {corner: 300 * gain * noise.step_sigma_uv[corner][cycles] * 1e-3 / steps_mv[corner] for corner in CORNERS}


def section(noise, steps_mv):
    lines = ["## Noise and averaging", "",
             "The noise figures are the standard deviation of a mean over the given time, from `.noise` with the "
             "tester clock off. ngspice has no periodic noise analysis, so this is an estimate. A step is read as N "
             f"off-on cycles, each reading averaged after {CHOP_SETTLE * 1e6:g} us of settling.", "",
             "| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for spot in SPOTS:
        cells = [f"{noise.density_uv[corner][spot]:.3g}" for corner in CORNERS]
        lines.append(f"| output density at {spot / 1e3:g} kHz | uV/rtHz | " + " | ".join(cells) + " |")
    for duration in DURATIONS:
        cells = [f"{noise.sigma_uv[corner][duration]:.4g}" for corner in CORNERS]
        lines.append(f"| mean over {duration * 1e6:g} us (`{sigma_name(duration)}`) | uV | " + " | ".join(cells) + " |")
    for duration in DURATIONS:
        cells = [f"{noise.pair_uv[corner][duration]:.4g}" for corner in CORNERS]
        name = sigma_name(duration, 1)
        lines.append(f"| step from one off-on pair of {duration * 1e6:g} us readings (`{name}`) | uV | "
                     + " | ".join(cells) + " |")
    for cycles in (value for value in CHOP_CYCLES if value > 1):
        cells = [f"{noise.step_sigma_uv[corner][cycles]:.4g}" for corner in CORNERS]
        name = sigma_name(CHOP_TIME, cycles)
        lines.append(f"| step from {cycles} cycles of {CHOP_TIME * 1e6:g} us readings (`{name}`) | uV | "
                     + " | ".join(cells) + " |")

    # Line error from the noise of each step
    spread = line_sigma_pct(noise, steps_mv)
    single = line_sigma_pct(noise, steps_mv, 1)
    lines += ["", f"With the clock-off reading as the reference, the largest residual of the line carries "
              f"{line_gain():.3f} times the noise of one step. Three sigma of it, as a share of the settled "
              "0-to-100 MHz step (see Settled readings), is:", "",
              f"| corner | step sigma, {READ_CYCLES} cycles (uV) | settled step (mV) | 3 sigma of the line error, "
              f"{READ_CYCLES} cycles (%) | the same, one cycle (%) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {noise.step_sigma_uv[corner][READ_CYCLES]:.1f} | {steps_mv[corner]:.2f} | "
                     f"{spread[corner]:.3f} | {single[corner]:.3f} |")
    return lines + [""]
