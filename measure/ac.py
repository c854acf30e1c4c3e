#!/usr/bin/env python3
# Transimpedance from an AC sweep

import numpy as np

import cli
import wrdata


def midband(frequency, magnitude, mid):
    if mid <= 0:
        raise cli.MeasureError(f"midband frequency {mid:g} Hz must be positive")
    if frequency[0] <= 0:
        raise cli.MeasureError("the sweep starts at 0 Hz, which has no place on a log axis")
    if not frequency[0] <= mid <= frequency[-1]:
        raise cli.MeasureError(f"midband {mid:g} Hz lies outside the sweep "
                               f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    bad = ~np.isfinite(magnitude)
    if bad.any():
        raise cli.MeasureError(f"the response is not a finite number at {frequency[bad][0]:g} Hz")

    # Interpolate the midband in log f
    log_f = np.log10(frequency)
    db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    if np.interp(mid, frequency, magnitude) <= 0:
        raise cli.MeasureError(f"transimpedance is zero at the midband {mid:g} Hz")
    return log_f, db, float(np.interp(np.log10(mid), log_f, db))


def crossing(scan_log, scan_db, threshold):
    # Interpolate the first scanned point at or below the threshold in log f
    crossed = np.nonzero(scan_db <= threshold)[0]
    if crossed.size == 0:
        return None
    index = crossed[0]
    x0, x1 = scan_log[index - 1], scan_log[index]
    y0, y1 = scan_db[index - 1], scan_db[index]
    return 10 ** (x0 + (threshold - y0) * (x1 - x0) / (y1 - y0))


def analyse(frequency, magnitude, mid):
    log_f, db, mid_db = midband(frequency, magnitude, mid)
    mid_log = np.log10(mid)

    # Scan upward from the midband only, because the DC loop lowers the gain below it
    above = frequency > mid
    scan_log = np.concatenate([[mid_log], log_f[above]])
    scan_db = np.concatenate([[mid_db], db[above]])

    # Find the first -3 dB crossing
    bandwidth = crossing(scan_log, scan_db, mid_db - 3)
    if bandwidth is None:
        raise cli.MeasureError(f"the response never falls 3 dB below its midband value "
                               f"up to {frequency[-1]:g} Hz")

    peak = max(0.0, float(scan_db.max() - mid_db))
    return {"rt_db": mid_db, "bw_mhz": bandwidth / 1e6, "peak_db": peak}


def low_end(frequency, magnitude, mid, flat_start, flat_stop):
    log_f, db, mid_db = midband(frequency, magnitude, mid)
    mid_log = np.log10(mid)
    if not 0 < flat_start < flat_stop:
        raise cli.MeasureError(f"flat band {flat_start:g} to {flat_stop:g} Hz needs a positive start below its stop")
    if flat_start >= mid:
        raise cli.MeasureError(f"flat band start {flat_start:g} Hz is not below the midband {mid:g} Hz")
    if frequency[0] > flat_start:
        raise cli.MeasureError(f"the sweep starts at {frequency[0]:g} Hz, above the flat band start {flat_start:g} Hz")
    if frequency[-1] < flat_stop:
        raise cli.MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, below the flat band stop {flat_stop:g} Hz")

    # Take every point inside the flat band and both ends interpolated in log f
    ends = np.log10([flat_start, flat_stop])
    inside = (log_f > ends[0]) & (log_f < ends[1])
    flat_db = np.concatenate([np.interp(ends, log_f, db), db[inside]]) - mid_db
    flat_max = float(flat_db.max())
    flat_min = float(flat_db.min())

    # Scan downward from the midband to the first -3 dB point
    below = frequency < mid
    scan_log = np.concatenate([[mid_log], log_f[below][::-1]])
    scan_db = np.concatenate([[mid_db], db[below][::-1]])
    corner = crossing(scan_log, scan_db, mid_db - 3)
    if corner is None:
        raise cli.MeasureError(f"the response never falls 3 dB below its midband value "
                               f"down to {frequency[0]:g} Hz")

    return {"flat_max_db": flat_max, "flat_min_db": flat_min, "flat_dev_db": max(flat_max, -flat_min),
            "low_corner_khz": corner / 1e3}


def main(argv):
    parser = cli.Parser(prog="ac.py", description="Midband transimpedance, -3 dB corners, peaking and "
                                                  "flatness below the midband.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--mid", type=float, default=10e6)
    parser.add_argument("--flat-start", type=float, default=1e5)
    parser.add_argument("--flat-stop", type=float, default=1e8)
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    frequency = table.scale
    magnitude = np.abs(table.column(args.vector))
    cli.progress("ac", f"{args.file}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if frequency.size < 3:
        raise cli.MeasureError(f"{args.file}: only {frequency.size} frequency points")

    result = analyse(frequency, magnitude, args.mid)
    cli.progress("ac", f"midband {args.mid:g} Hz, -3 dB at {result['bw_mhz']:.4g} MHz")

    low = low_end(frequency, magnitude, args.mid, args.flat_start, args.flat_stop)
    cli.progress("ac", f"low -3 dB at {low['low_corner_khz']:.4g} kHz, {args.flat_start:g} to "
                       f"{args.flat_stop:g} Hz within {low['flat_min_db']:+.3f} to {low['flat_max_db']:+.3f} dB")
    return list(result.items()) + list(low.items())


if __name__ == "__main__":
    cli.run(main)
