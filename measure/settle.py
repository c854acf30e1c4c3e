#!/usr/bin/env python3
# Settling of a step response

import numpy as np

import cli
import wrdata


def settle_time(time, values, start, band, reference=None):
    """Time after start until values stay within band of reference (default: the final value)."""
    if time[-1] <= start:
        raise cli.MeasureError(f"the record ends at {time[-1]:g} s, before the step at {start:g} s")
    if not band > 0:
        raise cli.MeasureError(f"band {band:g} must be positive")
    if reference is None:
        reference = values[-1]

    # Find the last sample outside the band about the reference
    after = time >= start
    deviation = np.abs(values[after] - reference)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    if last + 1 >= times.size:
        raise cli.MeasureError("the record ends outside the band")

    # Interpolate the crossing into the band
    crossing = np.interp(band, [deviation[last + 1], deviation[last]], [times[last + 1], times[last]])
    settled = crossing - start
    if settled > 0.9 * (time[-1] - start):
        raise cli.MeasureError(f"the response settles {settled:g} s after the step, in the last tenth of the record")
    return float(settled)


def window_mean(time, values, begin, end):
    if not time[0] <= begin < end <= time[-1]:
        raise cli.MeasureError(f"window {begin:g} to {end:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")

    # Weight by time, because ngspice steps are uneven
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    samples = np.concatenate([[np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.trapezoid(samples, points) / (end - begin))


def main(argv):
    parser = cli.Parser(prog="settle.py", description="Settling time and early-window share of a step response.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--window", type=cli.number_list)
    parser.add_argument("--name", default="")
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    time = table.scale
    values = table.real(args.vector)
    cli.progress("settle", f"{args.file}: {time.size} points to {time[-1]:g} s, step at {args.start:g} s")

    # Compare the value before the step with the final value
    initial = float(np.interp(args.start, time, values))
    final = float(values[-1])
    step = final - initial
    settled = settle_time(time, values, args.start, args.band)
    prefix = f"{cli.figure_name(args.name)}_" if args.name else ""
    figures = [(f"{prefix}settle_us", settled * 1e6), (f"{prefix}initial_mv", initial * 1e3),
               (f"{prefix}final_mv", final * 1e3), (f"{prefix}step_mv", step * 1e3)]

    # Share of the final step that an early window sees
    if args.window is not None:
        if len(args.window) != 2:
            raise cli.MeasureError(f"--window takes a start and an end, not {len(args.window)} numbers")
        if abs(step) <= args.band:
            raise cli.MeasureError(f"the step of {step:g} V lies inside the {args.band:g} V band")
        begin, end = args.start + args.window[0], args.start + args.window[1]
        share = (window_mean(time, values, begin, end) - initial) / step
        figures.append((f"{prefix}window_share", share))
    return figures


if __name__ == "__main__":
    cli.run(main)
