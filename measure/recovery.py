#!/usr/bin/env python3
# Recovery from test mode

from pathlib import Path

import numpy as np

import cli
import wrdata
from settle import settle_time


def release_time(time, pin):
    low = float(pin[0])
    high = float(pin.max())
    if high - low < 0.5:
        raise cli.MeasureError(f"the test pin never rises 0.5 V above its start ({low:g} to {high:g} V)")
    threshold = (low + high) / 2
    if pin[-1] > threshold:
        raise cli.MeasureError("the test pin is still high at the end of the record")

    # Interpolate the last falling crossing of the midpoint
    above = pin > threshold
    last = np.flatnonzero(above[:-1] & ~above[1:])[-1]
    return float(np.interp(threshold, [pin[last + 1], pin[last]], [time[last + 1], time[last]]))


def recovery(time, values, release, bands):
    normal = float(values[0])
    final = float(values[-1])
    after = time > release
    if np.count_nonzero(after) < 2:
        raise cli.MeasureError(f"the record ends at {time[-1]:g} s, too soon after the release at {release:g} s")

    # Hold the record's end to the value before test mode
    narrowest = min(bands)
    if abs(final - normal) > narrowest / 2:
        raise cli.MeasureError(f"the record ends {1e3 * (final - normal):.4g} mV from its value before test mode, "
                               f"more than half the {1e3 * narrowest:g} mV band")

    # Find both extremes after the release
    times = time[after]
    shown = values[after]
    highest = int(np.argmax(shown))
    lowest = int(np.argmin(shown))
    figures = {
        "normal_mv": 1e3 * normal,
        "release_mv": 1e3 * float(np.interp(release, time, values)),
        "peak_mv": 1e3 * float(shown[highest]),
        "peak_us": 1e6 * float(times[highest] - release),
        "dip_mv": 1e3 * float(shown[lowest]),
        "dip_us": 1e6 * float(times[lowest] - release),
    }

    # Settle into each band about the value before test mode
    for band in bands:
        name = f"settle_{1e3 * band:g}mv_us".replace(".", "p")
        figures[name] = 1e6 * settle_time(time, values, release, band, reference=normal)
    return figures


def main(argv):
    parser = cli.Parser(prog="recovery.py", description="Extremes and settling of a record after test mode is left.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--bands", type=cli.number_list, required=True)
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--pin", default="vtest")
    args = parser.parse_args(argv)
    if not args.bands or min(args.bands) <= 0:
        raise cli.MeasureError("every band must be positive")

    figures = []
    for path in args.files:
        table = wrdata.read(path)
        time = table.scale
        values = table.real(args.vector)
        release = release_time(time, table.real(args.pin))
        cli.progress("recovery", f"{path}: {time.size} points to {time[-1]:g} s, released at {release:g} s")

        # Name each record's figures after its file
        prefix = cli.figure_name(Path(path).stem)
        figures += [(f"{prefix}_{name}", value) for name, value in recovery(time, values, release, args.bands).items()]
    return figures


if __name__ == "__main__":
    cli.run(main)
