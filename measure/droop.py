#!/usr/bin/env python3
# Droop of a square-wave response

import math

import numpy as np

import cli
import wrdata

MIN_STEP = 1e-3


def last_edge(first, period, end, offset):
    # Find the latest edge at first + offset + k period whose half period ends in the record. Allow a billionth
    # of a period, so that a record ending exactly on an edge keeps the run before it.
    count = math.floor((end - first - offset - period / 2) / period + 1e-9)
    return None if count < 0 else first + offset + count * period


def droop(time, values, period, first_rise, early, late):
    if not period > 0:
        raise cli.MeasureError(f"period {period:g} s must be positive")
    if not 0 < early < late < period / 2:
        raise cli.MeasureError(f"the early and late points ({early:g} and {late:g} s) must fall in that order "
                               f"inside a half period of {period / 2:g} s")
    if first_rise < time[0]:
        raise cli.MeasureError(f"the first rise at {first_rise:g} s comes before the record starts at {time[0]:g} s")

    # Find the last complete high and low runs
    rise = last_edge(first_rise, period, time[-1], 0.0)
    fall = last_edge(first_rise, period, time[-1], period / 2)
    if rise is None or fall is None:
        raise cli.MeasureError(f"the record ends at {time[-1]:g} s, too short to hold a whole high and low run "
                               f"after the first rise at {first_rise:g} s")

    # Read the four levels
    high_early, high_late, low_early, low_late = np.interp(
        [rise + early, rise + late, fall + early, fall + late], time, values)
    step = high_early - low_early
    if abs(step) < MIN_STEP:
        raise cli.MeasureError(f"the step between the runs is {step * 1e3:.3g} mV, smaller than "
                               f"{MIN_STEP * 1e3:g} mV in magnitude")

    # Count a sag toward the other level as positive, whatever the polarity
    high = 100 * (high_early - high_late) / step
    low = 100 * (low_late - low_early) / step
    return {"droop_pct": max(abs(high), abs(low)), "droop_high_pct": high, "droop_low_pct": low,
            "step_mv": 1e3 * step, "rise": rise, "fall": fall}


def main(argv):
    parser = cli.Parser(prog="droop.py", description="Droop of the high and low runs of a square-wave response.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first-rise", type=float, required=True)
    parser.add_argument("--early", type=float, default=15e-9)
    parser.add_argument("--late", type=float, default=490e-9)
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    time = table.scale
    values = table.real(args.vector)
    cli.progress("droop", f"{args.file}: {time.size} points, {time[0]:g} to {time[-1]:g} s")

    result = droop(time, values, args.period, args.first_rise, args.early, args.late)
    cli.progress("droop", f"high run from {result['rise']:g} s, low run from {result['fall']:g} s, "
                          f"step {result['step_mv']:.4g} mV")
    return [(name, result[name]) for name in ("droop_pct", "droop_high_pct", "droop_low_pct", "step_mv")]


if __name__ == "__main__":
    cli.run(main)
