#!/usr/bin/env python3
# PAM4 eye openings from a transient

import numpy as np

import cli
import pam4
import wrdata

STEPS_PER_UI = 64
MAX_LATENCY_UI = 5
MIN_SYMBOLS = 16
EYES = ("low", "mid", "high")


def eyes(time, values, symbols, baud, start):
    if not baud > 0:
        raise cli.MeasureError(f"baud rate {baud:g} must be positive")
    if start < time[0]:
        raise cli.MeasureError(f"symbols start at {start:g} s, before the record ({time[0]:g} s)")

    # Keep the symbols whose latest candidate sample still lies in the record
    ui = 1 / baud
    delays = np.arange(MAX_LATENCY_UI * STEPS_PER_UI + 1) * (ui / STEPS_PER_UI)
    fitting = int(np.floor((time[-1] - start - delays[-1]) / ui * (1 + 1e-12))) + 1
    count = min(len(symbols), max(fitting, 0))
    if count < MIN_SYMBOLS:
        raise cli.MeasureError(f"the record holds {count} symbols after the {MAX_LATENCY_UI} UI latency "
                               f"search, fewer than {MIN_SYMBOLS}")
    sent = np.asarray(symbols[:count])
    for level in range(4):
        if not (sent == level).any():
            raise cli.MeasureError(f"level {level} is never sent in the {count} usable symbols")

    # Sample every symbol at every delay
    moments = start + np.arange(count)[None, :] * ui + delays[:, None]
    samples = np.interp(moments.ravel(), time, values).reshape(moments.shape)

    # Take the polarity from the strongest correlation with the symbols
    centred = sent - sent.mean()
    correlation = (samples - samples.mean(axis=1, keepdims=True)) @ centred
    strongest = correlation[np.argmax(np.abs(correlation))]
    if strongest == 0:
        raise cli.MeasureError("the output does not follow the symbols at any delay")
    inverted = strongest < 0
    if inverted:
        samples = -samples

    # Open each eye at every delay and keep the delay with the best worst eye
    openings = np.empty((delays.size, 3))
    for level in range(3):
        lower = samples[:, sent == level]
        upper = samples[:, sent == level + 1]
        openings[:, level] = upper.min(axis=1) - lower.max(axis=1)
    best = int(np.argmax(openings.min(axis=1)))

    # Level means at the chosen delay
    means = np.array([samples[best, sent == level].mean() for level in range(4)])
    swing = means[3] - means[0]
    if swing <= 0:
        raise cli.MeasureError("the outer level means are not in symbol order")
    rlm = 3 * np.diff(means).min() / swing

    return {
        "inverted": inverted,
        "delay": delays[best],
        "symbols": count,
        "openings": openings[best],
        "rlm": rlm,
    }


def main(argv):
    parser = cli.Parser(prog="eye.py", description="Worst PAM4 eye opening and RLM of a transient.")
    parser.add_argument("file")
    parser.add_argument("--symbols", required=True)
    parser.add_argument("--baud", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--vector", default="vdiff")
    args = parser.parse_args(argv)

    symbols = pam4.read_symbols(args.symbols)
    table = wrdata.read(args.file)
    time = table.scale
    cli.progress("eye", f"{args.file}: {time.size} points, {time[0]:g} to {time[-1]:g} s, "
                        f"{len(symbols)} symbols in {args.symbols}")

    result = eyes(time, table.real(args.vector), symbols, args.baud, args.start)
    if result["inverted"]:
        cli.progress("eye", "output is inverted relative to the symbols, so it is negated before slicing")
    else:
        cli.progress("eye", "output polarity follows the symbols")
    cli.progress("eye", f"sampling {result['delay'] * args.baud:.4g} UI after each symbol start, "
                        f"{result['symbols']} symbols")

    openings = result["openings"] * 1e3
    figures = [("eye_mv", openings.min())]
    figures += [(f"eye_{name}_mv", value) for name, value in zip(EYES, openings)]
    figures.append(("rlm", result["rlm"]))
    return figures


if __name__ == "__main__":
    cli.run(main)
