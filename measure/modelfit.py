# Behavioural model parameters from block responses

import math

import numpy as np
from scipy.optimize import least_squares

import cli

MIN_BAND_POINTS = 8
MIN_SAMPLES_PER_PERIOD = 20
POINTS_PER_PERIOD = 256
INPUT_FIT_TOLERANCE = 0.05
NOISE_FIT_TOLERANCE = 0.25


def _check_response(frequency, response, what):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise cli.MeasureError(f"{what}: {frequency.size} frequencies against {response.size} values")
    if frequency.size < MIN_BAND_POINTS:
        raise cli.MeasureError(f"{what}: only {frequency.size} frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise cli.MeasureError(f"{what}: the response holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise cli.MeasureError(f"{what}: the frequencies must be positive and increasing")
    return frequency, response


def corner_frequency(frequency, response, mid, what="response"):
    frequency, response = _check_response(frequency, response, what)
    if not frequency[0] <= mid < frequency[-1]:
        raise cli.MeasureError(f"{what}: midband {mid:g} Hz lies outside the sweep")

    # Scan upward from the midband for the first point 3 dB down
    log_f = np.log10(frequency)
    db = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    mid_db = float(np.interp(math.log10(mid), log_f, db))
    above = frequency > mid
    scan_log = np.concatenate([[math.log10(mid)], log_f[above]])
    scan_db = np.concatenate([[mid_db], db[above]])
    crossed = np.nonzero(scan_db <= mid_db - 3)[0]
    if crossed.size == 0:
        raise cli.MeasureError(f"{what}: never falls 3 dB below its midband value up to {frequency[-1]:g} Hz")
    index = crossed[0]
    x0, x1 = scan_log[index - 1], scan_log[index]
    y0, y1 = scan_db[index - 1], scan_db[index]
    return 10 ** (x0 + (mid_db - 3 - y0) * (x1 - x0) / (y1 - y0))


def input_network(frequency, impedance, mid, photodiode):
    """rin in series with lin, across the input capacitance, fitted to v(in)/i up to its own -3 dB point."""
    frequency, impedance = _check_response(frequency, impedance, "input impedance")
    if not photodiode >= 0:
        raise cli.MeasureError(f"photodiode capacitance {photodiode:g} F must not be negative")
    top = corner_frequency(frequency, impedance, mid, "input impedance")
    band = (frequency >= mid) & (frequency <= top)
    if np.count_nonzero(band) < MIN_BAND_POINTS:
        raise cli.MeasureError(f"input impedance: only {np.count_nonzero(band)} points from {mid:g} to {top:g} Hz")
    s = 2j * np.pi * frequency[band]
    measured = impedance[band]

    # Start from the single pole that has the same corner
    r0 = abs(impedance[np.argmin(np.abs(frequency - mid))])
    c0 = 1 / (2 * np.pi * r0 * top)
    l0 = 0.1 * r0 ** 2 * c0

    def residual(scaled):
        r, l, c = scaled * (r0, l0, c0)
        model = (r + s * l) / (1 + s * r * c + s * s * l * c)
        error = (model - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    fitted = least_squares(residual, [1.0, 1.0, 1.0], bounds=([1e-3, 0, 1e-3], [1e3, 1e3, 1e3]))
    rin, lin, total = fitted.x * (r0, l0, c0)
    misfit = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))
    if not fitted.success or misfit > INPUT_FIT_TOLERANCE:
        raise cli.MeasureError(f"input impedance does not follow rin + s lin across a capacitance "
                               f"({100 * misfit:.2g} % rms from {mid:g} to {top:g} Hz)")
    if total <= photodiode:
        raise cli.MeasureError(f"the fitted input capacitance {total * 1e15:.4g} fF is not above the "
                               f"photodiode's {photodiode * 1e15:.4g} fF")
    return {"rin": float(rin), "lin": float(lin), "cin": float(total - photodiode), "misfit": misfit,
            "fitted_to_hz": float(top)}


def curvature(time, output, frequency, amplitude, delay, periods):
    """c2/c1 and c3/c1 of output = c1 i + c2 i^2 + c3 i^3 for i = amplitude sin(2 pi frequency (t - delay))."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.ndim != 1:
        raise cli.MeasureError(f"{time.size} times against {output.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise cli.MeasureError("the record holds a value that is not a finite number")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise cli.MeasureError("the record's time must increase")
    if not frequency > 0 or not amplitude > 0:
        raise cli.MeasureError(f"frequency {frequency:g} Hz and amplitude {amplitude:g} A must be positive")
    if periods < 1:
        raise cli.MeasureError(f"need at least one period, not {periods}")

    # Take the last whole periods ending at the last sample
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < max(time[0], delay) - 1e-9 * period:
        raise cli.MeasureError(f"the sine holds {(time[-1] - max(time[0], delay)) / period:.3g} periods "
                               f"in the record, fewer than the {periods} requested")
    if np.count_nonzero(time >= start) < MIN_SAMPLES_PER_PERIOD * periods:
        raise cli.MeasureError("fewer than 20 samples per period")
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, output)

    # Harmonics of the output and the input's phase on the same grid
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    first, second, third = (spectrum[order * periods] for order in (1, 2, 3))
    if abs(first) <= 1e-6 * np.abs(spectrum).max() or abs(first) == 0:
        raise cli.MeasureError(f"no {frequency:g} Hz fundamental in the record")
    drive = np.fft.rfft(np.sin(2 * np.pi * frequency * (grid - delay)))[periods]

    # Split the fundamental's phase into a lag under 90 degrees and the sign of c1
    lag = np.angle(first / drive)
    sign = 1.0
    if abs(lag) > np.pi / 2:
        sign = -1.0
        lag = np.angle(-first / drive)
    phase = np.angle(drive) + lag
    c2 = 2 * (second * np.exp(-2j * phase)).real / amplitude ** 2
    c3 = 4 * (third * np.exp(-3j * phase)).real / amplitude ** 3
    c1 = sign * abs(first) / amplitude - 0.75 * c3 * amplitude ** 2
    if c1 == 0 or np.sign(c1) != sign:
        raise cli.MeasureError("the cubic term outweighs the linear one, so the record is no small-signal response")
    return {"c1": float(c1), "k2": float(c2 / c1), "k3": float(c3 / c1), "lag_deg": float(np.degrees(lag)),
            "hd2_pct": float(100 * abs(second) / abs(first)), "hd3_pct": float(100 * abs(third) / abs(first))}


def loop_filter(crossover, margin):
    """Unity-gain frequency of a pure integrator and the pole that give the measured crossover and phase margin."""
    if not crossover > 0:
        raise cli.MeasureError(f"loop crossover {crossover:g} Hz must be positive")
    if not 0 < margin < 90:
        raise cli.MeasureError(f"phase margin {margin:g} deg lies outside 0 to 90 deg, "
                               "so an integrator and one pole cannot give it")
    pole = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    return {"floop": unity, "ffilter": pole}


def noise_density(frequency, density, start, stop):
    """white + kf / f^af fitted to an input-referred current density (A/rtHz) over start to stop."""
    frequency, density = _check_response(frequency, density, "noise density")
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise cli.MeasureError("noise density: the values must be positive real A/rtHz")
    band = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(band) < MIN_BAND_POINTS:
        raise cli.MeasureError(f"noise density: only {np.count_nonzero(band)} points from {start:g} to {stop:g} Hz")
    f = frequency[band]
    power = density[band] ** 2

    # Start from the floor and the excess at the lowest frequency
    white0 = float(np.min(power))
    excess0 = max(float(power[0]) - white0, 1e-3 * white0)

    def model(scaled):
        white, excess, slope = scaled
        return white * white0 + excess * excess0 * (f[0] / f) ** slope

    def residual(scaled):
        return np.log(model(scaled) / power)

    fitted = least_squares(residual, [1.0, 1.0, 1.0], bounds=([1e-3, 0, 0.3], [1e3, 1e3, 2.5]))
    misfit = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))
    if not fitted.success or misfit > NOISE_FIT_TOLERANCE:
        raise cli.MeasureError(f"noise density does not follow white + kf/f^af ({misfit:.2g} rms in log power)")
    white, excess, slope = fitted.x
    return {"sw": float(white * white0), "kf": float(excess * excess0 * f[0] ** slope), "af": float(slope),
            "misfit": misfit}
