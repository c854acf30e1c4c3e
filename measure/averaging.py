#!/usr/bin/env python3
# Averaging errors of a mean output reading

import numpy as np

import cli
import wrdata


def mean_sigma(frequency, density, duration):
    if np.iscomplexobj(density) or (density < 0).any():
        raise cli.MeasureError("the noise column is not a real V/rtHz density")
    if not duration > 0:
        raise cli.MeasureError(f"averaging time {duration:g} s must be positive")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise cli.MeasureError("the sweep frequencies must be positive and rising")

    # A mean over T weights the density with sinc^2(f T). Past 20 / T only its average,
    # 1 / (2 (pi f T)^2), is used, because the lobes are far finer than the sweep there.
    edge = min(max(20 / duration, frequency[0]), frequency[-1])
    low = np.linspace(frequency[0], edge, 20001)
    high = np.geomspace(edge, frequency[-1], 20001)
    power_low = np.exp(np.interp(np.log(low), np.log(frequency), np.log(density ** 2 + 1e-300)))
    power_high = np.exp(np.interp(np.log(high), np.log(frequency), np.log(density ** 2 + 1e-300)))
    weight_low = np.sinc(low * duration) ** 2
    weight_high = 1 / (2 * (np.pi * high * duration) ** 2)
    variance = np.trapezoid(power_low * weight_low, low) + np.trapezoid(power_high * weight_high, high)
    return float(np.sqrt(variance))


def step_sigma(frequency, density, duration, settle, cycles):
    if np.iscomplexobj(density) or (density < 0).any():
        raise cli.MeasureError("the noise column is not a real V/rtHz density")
    if not duration > 0 or settle < 0 or cycles < 1:
        raise cli.MeasureError(f"averaging time {duration:g} s, settling {settle:g} s and {cycles} cycles are not usable")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise cli.MeasureError("the sweep frequencies must be positive and rising")

    # Each cycle reads the clock off, then on, each mean over T after a settling time S, so the
    # readings are D = S + T apart and the cycles P = 2 D. The weight is sinc^2(f T) times
    # 4 sin^2(pi f D) times the Dirichlet kernel of the N cycles. Past 20 / T the averages of
    # the three (1 / (2 (pi f T)^2), 2 and 1 / N) are used.
    spacing = settle + duration
    period = 2 * spacing
    edge = min(max(20 / duration, frequency[0]), frequency[-1])
    points = int(min(4e6, max(20001, 20 * (edge - frequency[0]) * cycles * period)))
    low = np.linspace(frequency[0], edge, points)
    high = np.geomspace(edge, frequency[-1], 20001)
    power_low = np.exp(np.interp(np.log(low), np.log(frequency), np.log(density ** 2 + 1e-300)))
    power_high = np.exp(np.interp(np.log(high), np.log(frequency), np.log(density ** 2 + 1e-300)))
    kernel = np.ones_like(low)
    if cycles > 1:
        denominator = cycles * np.sin(np.pi * low * period)
        small = np.abs(denominator) < 1e-12
        kernel = np.where(small, 1.0, np.sin(np.pi * low * cycles * period) / np.where(small, 1.0, denominator)) ** 2
    weight_low = np.sinc(low * duration) ** 2 * 4 * np.sin(np.pi * low * spacing) ** 2 * kernel
    weight_high = 2 / (2 * (np.pi * high * duration) ** 2) / cycles
    variance = np.trapezoid(power_low * weight_low, low) + np.trapezoid(power_high * weight_high, high)
    return float(np.sqrt(variance))


def ripple_area(time, values, frequency, skip):
    if not frequency > 0:
        raise cli.MeasureError(f"tester-clock frequency {frequency:g} Hz must be positive")
    period = 1 / frequency
    begin = time[-1] - period
    if begin < max(skip, time[0]):
        raise cli.MeasureError(f"the record holds no whole {frequency:g} Hz period after {skip:g} s")

    # Integrate the ripple over the last whole period. A window that is not a whole number of
    # periods misses part of this integral, and at worst its peak-to-peak value.
    inside = time > begin
    points = np.concatenate([[begin], time[inside]])
    samples = np.concatenate([[np.interp(begin, time, values)], values[inside]])
    widths = np.diff(points)
    slices = widths * (samples[1:] + samples[:-1]) / 2
    mean = slices.sum() / period
    running = np.concatenate([[0.0], np.cumsum(slices - widths * mean)])

    # Add the turning points of the running integral, where the ripple crosses its mean
    ripple = samples - mean
    crossing = np.flatnonzero(ripple[:-1] * ripple[1:] < 0)
    fraction = ripple[crossing] / (ripple[crossing] - ripple[crossing + 1])
    turning = running[crossing] + ripple[crossing] * fraction * widths[crossing] / 2
    every = np.concatenate([running, turning])
    return float(every.max() - every.min())


def main(argv):
    parser = cli.Parser(prog="averaging.py", description="Noise and ripple errors of a mean output reading.")
    parser.add_argument("kind", choices=["noise", "ripple"])
    parser.add_argument("file")
    parser.add_argument("--vector")
    parser.add_argument("--durations", type=cli.number_list)
    parser.add_argument("--freq", type=float)
    parser.add_argument("--skip", type=float, default=0.0)
    parser.add_argument("--settle", type=float, default=0.0)
    parser.add_argument("--cycles", type=cli.number_list, default=[])
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)

    # Standard deviation of a mean over each averaging time
    if args.kind == "noise":
        if not args.durations:
            raise cli.MeasureError("noise needs --durations")
        density = table.real(args.vector or "onoise_spectrum")
        cli.progress("averaging", f"{args.file}: {table.scale.size} points from {table.scale[0]:g} to {table.scale[-1]:g} Hz")
        figures = []
        for duration in args.durations:
            sigma = mean_sigma(table.scale, density, duration)
            figures.append((cli.figure_name(f"sigma_uv_{duration * 1e6:g}us".replace(".", "p")), sigma * 1e6))

        # Standard deviation of a step read as the mean of N off-on cycles
        for cycles in args.cycles:
            if cycles != int(cycles) or cycles < 1:
                raise cli.MeasureError(f"--cycles takes whole counts, not {cycles:g}")
            for duration in args.durations:
                sigma = step_sigma(table.scale, density, duration, args.settle, int(cycles))
                name = f"step_sigma_uv_{duration * 1e6:g}us_{int(cycles)}x".replace(".", "p")
                figures.append((cli.figure_name(name), sigma * 1e6))
        return figures

    # Largest error of a mean over a window that is not a whole number of clock periods
    if args.freq is None:
        raise cli.MeasureError("ripple needs --freq")
    values = table.real(args.vector or "vdiff")
    area = ripple_area(table.scale, values, args.freq, args.skip)
    cli.progress("averaging", f"{args.file}: ripple area {area * 1e12:.4g} mV ns at {args.freq:g} Hz")
    return [("ripple_area_mv_ns", area * 1e12)]


if __name__ == "__main__":
    cli.run(main)
