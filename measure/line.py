#!/usr/bin/env python3
# Test-mode linearity from tester-clock transients

import numpy as np

import cli
import wrdata


def window_mean(time, values, frequency, skip):
    begin = max(skip, time[0])
    if time[-1] <= begin:
        raise cli.MeasureError(f"the record ends at {time[-1]:g} s, before the {skip:g} s skip")

    # Average whole tester-clock periods ending at the last sample
    if frequency > 0:
        period = 1 / frequency
        whole = int(np.floor((time[-1] - begin) / period * (1 + 1e-12)))
        if whole < 1:
            raise cli.MeasureError(f"the record holds less than one {frequency:g} Hz period after the skip")
        begin = time[-1] - whole * period

    # Weight by time, because ngspice steps are uneven
    inside = time > begin
    points = np.concatenate([[begin], time[inside]])
    samples = np.concatenate([[np.interp(begin, time, values)], values[inside]])
    return float(np.trapezoid(samples, points) / (time[-1] - begin))


def fit(frequencies, means):
    frequencies = np.asarray(frequencies, dtype=float)
    means = np.asarray(means, dtype=float)
    if frequencies.size < 3:
        raise cli.MeasureError(f"a line needs at least 3 points, not {frequencies.size}")
    if np.unique(frequencies).size != frequencies.size:
        raise cli.MeasureError("tester-clock frequencies repeat")

    # Measure the residuals against the step from the lowest to the highest frequency
    slope, offset = np.polyfit(frequencies, means, 1)
    residuals = means - (slope * frequencies + offset)
    step = means[np.argmax(frequencies)] - means[np.argmin(frequencies)]

    # A dead injector still leaves a step of ngspice's tolerance, about 1e-9 of the mean, which
    # would read as a line error of tens of per cent, so steps below reltol count as none
    if abs(step) <= 1e-4 * np.abs(means).max():
        raise cli.MeasureError("the mean output does not step with the tester clock")
    return 100 * np.abs(residuals).max() / abs(step), step


def main(argv):
    parser = cli.Parser(prog="line.py", description="Test-mode line fit of the mean output against tester clock.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--freqs", type=cli.number_list, required=True)
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--skip", type=float, default=1e-6)
    args = parser.parse_args(argv)

    if len(args.files) != len(args.freqs):
        raise cli.MeasureError(f"{len(args.files)} files but {len(args.freqs)} frequencies")
    if any(frequency < 0 for frequency in args.freqs):
        raise cli.MeasureError("tester-clock frequencies must not be negative")

    # Average each record
    means = []
    for path, frequency in zip(args.files, args.freqs):
        table = wrdata.read(path)
        try:
            mean = window_mean(table.scale, table.real(args.vector), frequency, args.skip)
        except cli.MeasureError as exc:
            raise cli.MeasureError(f"{path}: {exc}") from None
        cli.progress("line", f"{path}: {frequency / 1e6:g} MHz, mean {mean * 1e3:.4f} mV")
        means.append(mean)

    error, step = fit(args.freqs, means)
    figures = [("line_err_pct", error), ("step_mv", step * 1e3)]
    for frequency, mean in zip(args.freqs, means):
        label = cli.figure_name(f"{frequency / 1e6:g}".replace(".", "p"))
        figures.append((f"mean_{label}_mv", mean * 1e3))
    return figures


if __name__ == "__main__":
    cli.run(main)
