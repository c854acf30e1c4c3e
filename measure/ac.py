#!/usr/bin/env python3
# Transimpedance from an AC sweep

import numpy as np

import cli
import wrdata


def analyse(frequency, magnitude, mid):
    if mid <= 0:
        raise cli.MeasureError(f"midband frequency {mid:g} Hz must be positive")
    if frequency[0] <= 0:
        raise cli.MeasureError("the sweep starts at 0 Hz, which has no place on a log axis")
    if not frequency[0] <= mid <= frequency[-1]:
        raise cli.MeasureError(f"midband {mid:g} Hz lies outside the sweep "
                               f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    # Interpolate the midband in log f
    log_f = np.log10(frequency)
    db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    mid_log = np.log10(mid)
    if np.interp(mid, frequency, magnitude) <= 0:
        raise cli.MeasureError(f"transimpedance is zero at the midband {mid:g} Hz")
    mid_db = float(np.interp(mid_log, log_f, db))

    # Scan upward from the midband only, because the DC loop lowers the gain below it
    above = frequency > mid
    scan_log = np.concatenate([[mid_log], log_f[above]])
    scan_db = np.concatenate([[mid_db], db[above]])

    # Find the first -3 dB crossing
    threshold = mid_db - 3
    crossed = np.nonzero(scan_db <= threshold)[0]
    if crossed.size == 0:
        raise cli.MeasureError(f"the response never falls 3 dB below its midband value "
                               f"up to {frequency[-1]:g} Hz")
    index = crossed[0]
    x0, x1 = scan_log[index - 1], scan_log[index]
    y0, y1 = scan_db[index - 1], scan_db[index]
    bandwidth = 10 ** (x0 + (threshold - y0) * (x1 - x0) / (y1 - y0))

    peak = max(0.0, float(scan_db.max() - mid_db))
    return {"rt_db": mid_db, "bw_mhz": bandwidth / 1e6, "peak_db": peak}


def main(argv):
    parser = cli.Parser(prog="ac.py", description="Midband transimpedance, -3 dB bandwidth and peaking.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--mid", type=float, default=10e6)
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    frequency = table.scale
    magnitude = np.abs(table.column(args.vector))
    cli.progress("ac", f"{args.file}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if frequency.size < 3:
        raise cli.MeasureError(f"{args.file}: only {frequency.size} frequency points")

    result = analyse(frequency, magnitude, args.mid)
    cli.progress("ac", f"midband {args.mid:g} Hz, -3 dB at {result['bw_mhz']:.4g} MHz")
    return list(result.items())


if __name__ == "__main__":
    cli.run(main)
