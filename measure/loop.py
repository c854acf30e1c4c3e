#!/usr/bin/env python3
# Phase margin from a broken-loop AC sweep

import numpy as np

import cli
import wrdata


def analyse(frequency, loop, below_unity=False):
    if frequency.size < 3:
        raise cli.MeasureError(f"only {frequency.size} frequency points")
    if frequency[0] <= 0:
        raise cli.MeasureError("the sweep starts at 0 Hz, which has no place on a log axis")

    # Unwrap the phase from the lowest frequency up
    db = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log10(frequency)
    reference = 360 * np.round(phase[0] / 360)

    # A loop whose gain stays below unity cannot oscillate (small-gain theorem), so it has no
    # crossover and its phase margin is reported as 180 degrees, with the peak gain beside it.
    if below_unity and db.max() < 0:
        return None, 180.0, -float(db.max())
    if db[0] <= 0 and not below_unity:
        raise cli.MeasureError(f"the loop gain is {db[0]:.3g} dB at the lowest frequency "
                               f"{frequency[0]:g} Hz, so the sweep does not start inside the loop")

    # Take every crossing of 0 dB and keep the one with the least margin
    crossings = np.nonzero(np.diff(np.sign(db)) != 0)[0]
    if crossings.size == 0:
        raise cli.MeasureError(f"the loop gain never falls to 0 dB up to {frequency[-1]:g} Hz")
    worst = None
    for index in crossings + 1:
        share = db[index - 1] / (db[index - 1] - db[index])
        crossover = 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1]))
        at_crossover = phase[index - 1] + share * (phase[index] - phase[index - 1])

        # Wrap the margin into -180 to 180 degrees, so a loop that is positive feedback at its
        # lowest frequency comes out negative
        margin = float((180 + at_crossover - reference + 180) % 360 - 180)
        if worst is None or margin < worst[1]:
            worst = (crossover, margin)

    # Gain margin where the phase first reaches -180 degrees, if it does
    lagging = np.nonzero(phase - reference <= -180)[0]
    gain_margin = None
    if lagging.size and lagging[0] > 0:
        index = lagging[0]
        share = (phase[index - 1] - reference + 180) / (phase[index - 1] - phase[index])
        gain_margin = -float(db[index - 1] + share * (db[index] - db[index - 1]))
    return worst[0], worst[1], gain_margin


def main(argv):
    parser = cli.Parser(prog="loop.py", description="Crossover and phase margin of a loop gain.")
    parser.add_argument("file")
    parser.add_argument("--vector", default="loop")
    parser.add_argument("--below-unity", action="store_true",
                        help="accept a loop gain that starts, or stays, below 0 dB")
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    frequency = table.scale
    loop = table.column(args.vector)
    if not np.iscomplexobj(loop):
        raise cli.MeasureError(f"{args.file}: column '{args.vector}' is real, the complex loop gain was expected")
    cli.progress("loop", f"{args.file}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")

    crossover, margin, gain_margin = analyse(frequency, loop, args.below_unity)
    if crossover is None:
        cli.progress("loop", f"the loop gain peaks at {-gain_margin:.3g} dB and never reaches unity")
        return [("pm_deg", margin), ("gain_margin_db", gain_margin)]
    cli.progress("loop", f"crossover {crossover:.4g} Hz, phase margin {margin:.3g} deg")
    figures = [("pm_deg", margin), ("crossover_hz", crossover)]
    if gain_margin is not None:
        figures.append(("gain_margin_db", gain_margin))
    return figures


if __name__ == "__main__":
    cli.run(main)
