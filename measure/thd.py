#!/usr/bin/env python3
# Harmonic distortion from a transient

import numpy as np

import cli
import wrdata

POINTS_PER_PERIOD = 512
MIN_SAMPLES_PER_PERIOD = 20
HARMONICS = range(2, 10)


def harmonics(time, values, frequency, periods):
    if frequency <= 0:
        raise cli.MeasureError(f"frequency {frequency:g} Hz must be positive")
    if periods < 1:
        raise cli.MeasureError(f"need at least one period, not {periods}")

    # Take the last whole periods ending at the last sample
    period = 1 / frequency
    span = time[-1] - time[0]
    if span < periods * period * (1 - 1e-9):
        raise cli.MeasureError(f"the record holds {span / period:.3g} periods of {frequency:g} Hz, "
                               f"fewer than the {periods} requested")
    start = time[-1] - periods * period
    held = np.count_nonzero(time >= start)
    if held < MIN_SAMPLES_PER_PERIOD * periods:
        raise cli.MeasureError(f"only {held / periods:.1f} samples per period, too coarse for "
                               f"the {HARMONICS[-1]}th harmonic (need {MIN_SAMPLES_PER_PERIOD})")

    # Resample onto a uniform grid
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, values)

    # Read the harmonic bins
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 1e-3 * spectrum.max():
        raise cli.MeasureError(f"no {frequency:g} Hz fundamental in the record")
    return {order: spectrum[order * periods] / fundamental for order in HARMONICS}


def distortion(time, values, frequency, periods):
    ratio = harmonics(time, values, frequency, periods)
    thd = np.sqrt(sum(value ** 2 for value in ratio.values()))
    return {"thd": 100 * thd, "hd2": 100 * ratio[2], "hd3": 100 * ratio[3]}


def main(argv):
    parser = cli.Parser(prog="thd.py", description="THD of one or more vectors of a periodic transient.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--vectors", type=cli.name_list, default=["vdiff"])
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    time = table.scale
    cli.progress("thd", f"{args.file}: {time.size} points, {time[0]:g} to {time[-1]:g} s")

    figures = []
    for index, name in enumerate(args.vectors):
        result = distortion(time, table.real(name), args.freq, args.periods)
        cli.progress("thd", f"{name}: THD {result['thd']:.4g} %")
        suffix = "" if index == 0 else "_" + cli.figure_name(name)
        figures += [(f"{key}{suffix}_pct", value) for key, value in result.items()]
    return figures


if __name__ == "__main__":
    cli.run(main)
