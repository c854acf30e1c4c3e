#!/usr/bin/env python3
# Input-referred noise from a .noise sweep

import numpy as np

import cli
import wrdata


def band_power(frequency, density, start, stop):
    if np.iscomplexobj(density):
        raise cli.MeasureError("noise density column is complex, a real V/rtHz vector was expected")
    if (density < 0).any():
        raise cli.MeasureError("noise density is negative, so the column is not a V/rtHz density")

    # Integrate the squared density, ends interpolated linearly like the trapezoids
    power = density ** 2
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate([[start], frequency[inside], [stop]])
    values = np.concatenate([[np.interp(start, frequency, power)], power[inside],
                             [np.interp(stop, frequency, power)]])
    return float(np.trapezoid(values, points))


def main(argv):
    parser = cli.Parser(prog="noise.py", description="Integrated output noise over the midband transimpedance.")
    parser.add_argument("file")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--rt", type=float)
    source.add_argument("--rt-file", help="wrdata file whose last vector holds |Zt| at the midband")
    parser.add_argument("--start", type=float, default=1e5)
    parser.add_argument("--stop", type=float, default=1e9)
    parser.add_argument("--vector", default="onoise_spectrum")
    parser.add_argument("--groups", type=cli.name_list, default=[])
    args = parser.parse_args(argv)

    # Take the transimpedance from the bench's own AC point
    if args.rt_file is not None:
        held = wrdata.read(args.rt_file)
        values = np.abs(held.column(held.names()[-1]))
        if values.size != 1:
            raise cli.MeasureError(f"{args.rt_file}: {values.size} points, one midband point was expected")
        args.rt = float(values[0])

    # Check the band
    if not args.rt > 0:
        raise cli.MeasureError(f"transimpedance --rt {args.rt:g} must be positive")
    if not 0 <= args.start < args.stop:
        raise cli.MeasureError(f"band {args.start:g} to {args.stop:g} Hz is empty")

    table = wrdata.read(args.file)
    frequency = table.scale
    cli.progress("noise", f"{args.file}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")

    # Allow for the 9 digits ngspice prints
    slack = 1e-8
    if args.start < frequency[0] * (1 - slack) or args.stop > frequency[-1] * (1 + slack):
        raise cli.MeasureError(f"{args.file}: the sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                               f"does not cover {args.start:g} to {args.stop:g} Hz")
    start = max(args.start, frequency[0])
    stop = min(args.stop, frequency[-1])

    # Refer the total and each group to the input
    total = band_power(frequency, table.column(args.vector), start, stop)
    figures = [("irn_ua", np.sqrt(total) / args.rt * 1e6)]
    group_total = 0.0
    for name in args.groups:
        share = band_power(frequency, table.column(name), start, stop)
        group_total += share
        figures.append((f"share_{cli.figure_name(name)}_ua", np.sqrt(share) / args.rt * 1e6))

    cli.progress("noise", f"{figures[0][1]:.4g} uA rms over {start:g} to {stop:g} Hz at {args.rt:g} Ohm")
    if args.groups and total > 0:
        cli.progress("noise", f"the groups hold {100 * group_total / total:.1f} % of the noise power")
    return figures


if __name__ == "__main__":
    cli.run(main)
