#!/usr/bin/env python3
# Follower gain and bandwidth from an AC sweep

import numpy as np

import ac
import cli
import wrdata


def main(argv):
    parser = cli.Parser(prog="follower.py", description="Midband gain and -3 dB point of a voltage ratio.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="follower")
    parser.add_argument("--mid", type=float, default=10e6)
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    frequency = table.scale
    magnitude = np.abs(table.column(args.vector))
    cli.progress("follower", f"{args.file}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if frequency.size < 3:
        raise cli.MeasureError(f"{args.file}: only {frequency.size} frequency points")

    # Reuse the transimpedance analysis and turn its midband back into a ratio
    result = ac.analyse(frequency, magnitude, args.mid)
    gain = 10 ** (result["rt_db"] / 20)
    cli.progress("follower", f"gain {gain:.4f} at {args.mid:g} Hz, -3 dB at {result['bw_mhz']:.4g} MHz")
    return [("gain", gain), ("bw_mhz", result["bw_mhz"])]


if __name__ == "__main__":
    cli.run(main)
