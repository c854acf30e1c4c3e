# Behavioural model parameters from block responses

import math

import numpy as np
from scipy.optimize import least_squares

import cli

TWO_PI = 2 * math.pi
MIN_BAND_POINTS = 8
MIN_SAMPLES_PER_PERIOD = 20
POINTS_PER_PERIOD = 256
BLOCK_FIT_TOLERANCE = 0.05
NOISE_FIT_TOLERANCE = 0.15
DISTORTION_ROUNDS = 4
CORE_NAMES = ("rcore", "drise", "frise", "drise2", "frise2", "dfall", "ffall", "fcore", "qcore", "fcore3")
# resistor that carries ccore's current in model/probalun.va
SEEN_RESISTANCE = 20.0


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


def _band(frequency, response, start, stop, what):
    frequency, response = _check_response(frequency, response, what)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise cli.MeasureError(f"{what}: only {np.count_nonzero(inside)} points from {start:g} to {stop:g} Hz")
    if np.any(response[inside] == 0):
        raise cli.MeasureError(f"{what}: the response is zero inside {start:g} to {stop:g} Hz")
    return frequency[inside], response[inside]


def _complex_fit(frequency, measured, shape, start, lower, upper, what, form):
    """Least squares on the relative complex error of shape(x, s) against measured, x = log of each scale."""
    s = 2j * np.pi * frequency

    def residual(x):
        error = (shape(np.exp(x), s) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    fitted = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)))
    misfit = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))
    if not fitted.success or misfit > BLOCK_FIT_TOLERANCE:
        raise cli.MeasureError(f"{what} does not follow {form} ({100 * misfit:.2g} % rms from "
                               f"{frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.exp(fitted.x), misfit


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


# Linear blocks

def admittance(params, s):
    """Conductance of the input branch, without its capacitance."""
    return (params["gin"] + params["gboost"] / (1 + s / (TWO_PI * params["fboost"]))
            - params["gcouple"] / (1 + s / (TWO_PI * params["fcouple"])))


def core_transfer(params, s):
    """xp - xn per ampere of branch current."""
    shelves = ((1 + params["drise"] * s / (s + TWO_PI * params["frise"]))
               * (1 + params["drise2"] * s / (s + TWO_PI * params["frise2"]))
               * (1 - params["dfall"] * s / (s + TWO_PI * params["ffall"])))
    w0 = TWO_PI * params["fcore"]
    poles = (1 + s / (w0 * params["qcore"]) + (s / w0) ** 2) * (1 + s / (TWO_PI * params["fcore3"]))
    return params["rcore"] * shelves / poles


def follower_transfer(params, s):
    return params["afollow"] * (1 + s / (TWO_PI * params["ffollowz"])) / (1 + s / (TWO_PI * params["ffollow"]))


def sink_transfer(params, s):
    """Sink current per volt of output."""
    return (TWO_PI * params["floop"] / (params["rt"] * s * (1 + s / (TWO_PI * params["ffilter"]))
                                        * (1 + s / (TWO_PI * params["ffilter2"]))))


def response(params, frequency, photodiode):
    """The model's small-signal transfers at its operating point, from its equations."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    conducted = admittance(params, s)
    seen = s * params["ccore"] / (1 + s * params["ccore"] * SEEN_RESISTANCE)
    carried = conducted + seen
    opened = 1 / (carried + s * (params["cin"] + photodiode))
    forward = opened * carried * core_transfer(params, s) * follower_transfer(params, s)
    gain = forward * sink_transfer(params, s)
    return {"z": forward / (1 + gain), "zin": opened / (1 + gain), "core": carried * core_transfer(params, s),
            "forward": forward, "loop": gain}


def input_admittance(frequency, impedance, start, stop):
    """gin + gboost / (1 + s/wboost) - gcouple / (1 + s/wcouple) + s c, fitted to the open-loop input impedance."""
    frequency, impedance = _band(frequency, impedance, start, stop, "input impedance")
    admitted = 1 / impedance
    high = float(np.max(admitted.real))

    def shape(x, s):
        values = dict(zip(("gin", "gboost", "fboost", "gcouple", "fcouple"), x[:5]))
        return 1 / (admittance(values, s) + s * x[5])

    first = [0.75 * high, 0.25 * high, 1e9, 0.3 * high, 2e5, 5e-13]
    lower = [1e-3 * high, 1e-4 * high, 1e7, 1e-4 * high, 1e3, 1e-15]
    upper = [10 * high, 10 * high, 1e11, 10 * high, 1e8, 1e-10]
    x, misfit = _complex_fit(frequency, impedance, shape, first, lower, upper, "input impedance",
                             "gin + gboost/(1 + s/wboost) - gcouple/(1 + s/wcouple) + s c")
    result = dict(zip(("gin", "gboost", "fboost", "gcouple", "fcouple", "capacitance"), map(float, x)))
    if result["gin"] + result["gboost"] - result["gcouple"] <= 0:
        raise cli.MeasureError("the fitted input conductance is not positive at DC")
    return result | {"misfit": misfit}


def core_transimpedance(frequency, transfer, start, stop):
    """rcore, its two rises and its fall (drise above frise, drise2 above frise2, dfall above ffall), its
    pole pair and a third pole."""
    frequency, transfer = _band(frequency, transfer, start, stop, "core transimpedance")
    level = float(np.median(np.abs(transfer)))
    names = CORE_NAMES
    depths = ("drise", "drise2", "dfall")

    # The shelves' depths are fitted as 1 plus the depth, so that either sign stays positive
    def shape(x, s):
        values = dict(zip(names, x))
        for name in depths:
            values[name] -= 1
        return core_transfer(values, s)

    # The two rises are kept apart at 600 kHz, below and above, so that they cannot cancel
    first = [level, 1.02, 2e5, 1.01, 2e6, 1.02, 2e7, 2e9, 0.55, 2e10]
    lower = [0.1 * level, 0.7, 1e3, 0.7, 6e5, 0.7, 3e6, 1e8, 0.2, 1e9]
    upper = [10 * level, 1.3, 6e5, 1.3, 3e7, 1.3, 1e9, 2e10, 2.0, 1e12]
    x, misfit = _complex_fit(frequency, transfer, shape, first, lower, upper, "core transimpedance",
                             "rcore, two rises and a fall, a pole pair and a third pole")
    result = dict(zip(names, map(float, x)))
    for name in depths:
        result[name] -= 1
    return result | {"misfit": misfit}


def followers(frequency, transfer, start, stop):
    """afollow (1 + s/wz) / (1 + s/wp) fitted to (outp - outn) / (xp - xn)."""
    frequency, transfer = _band(frequency, transfer, start, stop, "follower transfer")
    level = float(abs(transfer[0]))

    def shape(x, s):
        return follower_transfer(dict(zip(("afollow", "ffollow", "ffollowz"), x)), s)

    x, misfit = _complex_fit(frequency, transfer, shape, [level, 3e9, 1.5e10], [0.1 * level, 1e7, 1e8],
                             [10 * level, 1e11, 1e13], "follower transfer", "afollow (1 + s/wz) / (1 + s/wp)")
    result = dict(zip(("afollow", "ffollow", "ffollowz"), map(float, x)))
    if result["ffollowz"] <= result["ffollow"]:
        raise cli.MeasureError(f"the followers' fitted zero ({result['ffollowz']:.4g} Hz) is not above their pole "
                               f"({result['ffollow']:.4g} Hz)")
    return result | {"misfit": misfit}


def loop_gain(frequency, gain, start, stop):
    """2 pi floop / (s (1 + s/w1) (1 + s/w2)) fitted to the DC loop's gain at the midband transimpedance."""
    frequency, gain = _band(frequency, gain, start, stop, "DC loop gain")
    s = 2j * np.pi * frequency
    unity = float(np.median(np.abs(gain * s)) / TWO_PI)

    def shape(x, s):
        return sink_transfer({"rt": 1.0, "floop": x[0], "ffilter": x[1], "ffilter2": x[2]}, s)

    x, misfit = _complex_fit(frequency, gain, shape, [unity, 3e5, 1.5e6], [0.01 * unity, 1e3, 1e3],
                             [100 * unity, 1e9, 1e9], "DC loop gain", "2 pi floop / (s (1 + s/w1) (1 + s/w2))")
    first, second = sorted(map(float, x[1:]))
    return {"floop": float(x[0]), "ffilter": first, "ffilter2": second, "misfit": misfit}


# Noise

def noise_power(params, frequency, capacitance):
    """Input-referred current density squared of the model, A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return (params["sw"] + params["kf"] / frequency ** params["af"]
            + params["sservo"] / (1 + (frequency / params["fservo"]) ** 2)
            + params["sv"] * (TWO_PI * frequency * capacitance) ** 2)


def noise_density(frequency, density, capacitance, start, stop):
    """White, flicker, the servo's Lorentzian and a voltage density through the capacitance, over start to stop."""
    frequency, density = _check_response(frequency, density, "noise density")
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise cli.MeasureError("noise density: the values must be positive real A/rtHz")
    if not capacitance > 0:
        raise cli.MeasureError(f"noise density: capacitance {capacitance:g} F must be positive")
    frequency, density = _band(frequency, density, start, stop, "noise density")
    power = density ** 2
    names = ("sw", "kf", "af", "sservo", "fservo", "sv")

    # Start each term from the measured power where it dominates, the flicker meeting the floor a
    # decade above the start
    floor = float(np.min(power))
    top = float(power[0])
    rise = max(float(power[-1]) - floor, 0.01 * floor) / (TWO_PI * stop * capacitance) ** 2
    first = [floor, floor * (10 * start) ** 1.2, 1.2, top, 10 * start, rise]
    lower = [1e-3 * floor, 1e-6 * floor * start ** 0.5, 0.5, 1e-6 * top, start, 1e-6 * rise]
    upper = [1e3 * floor, 1e6 * floor * stop ** 2.5, 2.5, 1e3 * top, stop, 1e3 * rise]

    def residual(x):
        return np.log(noise_power(dict(zip(names, np.exp(x))), frequency, capacitance) / power)

    fitted = least_squares(residual, np.log(first), bounds=(np.log(lower), np.log(upper)))
    misfit = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))
    if not fitted.success or misfit > NOISE_FIT_TOLERANCE:
        raise cli.MeasureError(f"noise density does not follow white + flicker + a Lorentzian + a capacitive rise "
                               f"({misfit:.2g} rms in log power from {start:g} to {stop:g} Hz)")
    return dict(zip(names, map(float, np.exp(fitted.x)))) | {"misfit": misfit}


# Distortion

def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise cli.MeasureError(f"{time.size} times against {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise cli.MeasureError("the record holds a value that is not a finite number")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise cli.MeasureError("the record's time must increase")
    return time, values


def _window(time, values, length, points, stop=None):
    # Resample the span of the given length that ends at stop, or at the last sample
    stop = time[-1] if stop is None else stop
    start = stop - length
    if start < time[0] - 1e-9 * length or stop > time[-1] + 1e-9 * length:
        raise cli.MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")
    grid = start + np.arange(points) * (length / points)
    return grid, np.interp(grid, time, values)


def harmonics(time, values, frequency, delay, periods, orders=3):
    """Phasors of the first harmonics over the last whole periods; harmonic k is referred to the k-th power of
    the phasor of the drive sin(2 pi f (t - delay))."""
    time, values = _check_record(time, values)
    if not frequency > 0:
        raise cli.MeasureError(f"frequency {frequency:g} Hz must be positive")
    if periods < 1:
        raise cli.MeasureError(f"need at least one period, not {periods}")
    period = 1 / frequency
    if time[-1] - periods * period < max(time[0], delay) - 1e-9 * period:
        raise cli.MeasureError(f"the sine holds {(time[-1] - max(time[0], delay)) / period:.3g} periods "
                               f"in the record, fewer than the {periods} requested")
    if np.count_nonzero(time >= time[-1] - periods * period) < MIN_SAMPLES_PER_PERIOD * periods:
        raise cli.MeasureError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples per period")
    grid, samples = _window(time, values, periods * period, periods * POINTS_PER_PERIOD)
    spectrum = np.fft.rfft(samples) * 2 / samples.size

    # The drive is cos(theta - pi/2) with theta = 2 pi f (t - delay)
    phase = TWO_PI * frequency * (grid[0] - delay) - math.pi / 2
    result = {order: complex(spectrum[order * periods] * np.exp(-1j * order * phase)) for order in range(1, orders + 1)}
    if abs(result[1]) <= 1e-6 * np.max(np.abs(spectrum[1:])) or result[1] == 0:
        raise cli.MeasureError(f"no {frequency:g} Hz fundamental in the record")
    return result


def intermodulation(time, values, low, high, length, stop=None):
    """Third-order products 2 low - high and 2 high - low in dB against the mean of the two tones."""
    time, values = _check_record(time, values)
    if not 0 < low < high:
        raise cli.MeasureError(f"tones {low:g} and {high:g} Hz must be positive and in order")
    if 2 * low - high <= 0:
        raise cli.MeasureError(f"tones {low:g} and {high:g} Hz put 2 f1 - f2 at or below 0 Hz")
    step = 1 / length
    bins = {name: value / step for name, value in
            (("low", low), ("high", high), ("lower", 2 * low - high), ("upper", 2 * high - low))}
    off = [name for name, count in bins.items() if abs(count - round(count)) > 1e-6]
    if off:
        raise cli.MeasureError(f"a window of {length:g} s does not hold whole periods of "
                               f"{', '.join(f'{bins[name] * step:g} Hz' for name in off)}")
    if np.count_nonzero(time >= (time[-1] if stop is None else stop) - length) < MIN_SAMPLES_PER_PERIOD * length * high:
        raise cli.MeasureError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples per period of {high:g} Hz")
    points = 2 ** math.ceil(math.log2(POINTS_PER_PERIOD * length * high))
    _, samples = _window(time, values, length, points, stop)
    spectrum = np.abs(np.fft.rfft(samples))
    level = {name: float(spectrum[int(round(count))]) for name, count in bins.items()}
    tone = (level["low"] + level["high"]) / 2
    if tone <= 1e-6 * spectrum[1:].max() or tone == 0:
        raise cli.MeasureError(f"no tones at {low:g} and {high:g} Hz in the record")
    if min(level["lower"], level["upper"]) == 0:
        raise cli.MeasureError("a third-order product is exactly zero, so the record is no circuit's output")
    return {"im3_lower_dbc": 20 * math.log10(level["lower"] / tone),
            "im3_upper_dbc": 20 * math.log10(level["upper"] / tone),
            "tone_ratio_db": 20 * math.log10(level["high"] / level["low"])}


def distortion(params, frequency, amplitude, vin, out, photodiode):
    """a2, a3, the bypassing share of the input capacitance, k2 and k3 from the sine's harmonic phasors.

    The input's harmonics reach the core in quadrature through the capacitance that bypasses it, and
    what is left of the output's harmonics in phase is the core's own curvature.
    """
    for name, phasors in (("v(in)", vin), ("output", out)):
        missing = [order for order in (1, 2, 3) if order not in phasors]
        if missing:
            raise cli.MeasureError(f"{name}: no phasor for harmonic {missing[0]}")
        if not all(math.isfinite(abs(phasors[order])) for order in (1, 2, 3)):
            raise cli.MeasureError(f"{name}: a harmonic phasor is not a finite number")
    if not amplitude > 0 or not frequency > 0:
        raise cli.MeasureError(f"amplitude {amplitude:g} A and frequency {frequency:g} Hz must be positive")
    if abs(out[1]) == 0 or abs(vin[1]) == 0:
        raise cli.MeasureError("the fundamental is zero")

    s = {order: 2j * np.pi * order * frequency for order in (1, 2, 3)}
    total = params["cin"] + params["ccore"] + photodiode
    conductance = {order: complex(admittance(params, s[order])) for order in s}
    opened = {order: 1 / (conductance[order] + s[order] * total) for order in s}
    forward = {order: complex(core_transfer(params, s[order]) * follower_transfer(params, s[order])) for order in s}

    def real_share(basis, target):
        return float((np.conj(basis) * target).real / abs(basis) ** 2)

    # Input curvature from v(in), on the model's own fundamental
    u1 = amplitude * opened[1]
    a2 = real_share(-(u1 ** 2 / 2) * conductance[2] * opened[2], vin[2])
    u2 = -a2 * (u1 ** 2 / 2) * conductance[2] * opened[2]
    cubic = -(u1 ** 3 / 4) * conductance[3] * opened[3]
    a3 = real_share(cubic, vin[3] + a2 * u1 * u2 * conductance[3] * opened[3])
    u3 = -(a2 * u1 * u2 + a3 * u1 ** 3 / 4) * conductance[3] * opened[3]

    # Bypass capacitance and k2 from the second harmonic: two real unknowns of one phasor
    wanted2 = out[2] / forward[2]
    bypass = total
    for _ in range(DISTORTION_ROUNDS):
        first = amplitude - s[1] * bypass * u1
        leak, square = -s[2] * u2, first ** 2 / 2
        if abs((np.conj(leak) * square).imag) <= 0.01 * abs(leak) * abs(square):
            raise cli.MeasureError("the input's second harmonic reaches the output in phase with the core's own, "
                                   "so the bypassing capacitance cannot be told from k2")
        matrix = np.array([[leak.real, square.real], [leak.imag, square.imag]])
        bypass, k2 = np.linalg.solve(matrix, [wanted2.real, wanted2.imag])
    clipped = not photodiode <= bypass <= total
    if clipped:
        bypass = min(max(bypass, photodiode), total)
        first = amplitude - s[1] * bypass * u1
        k2 = real_share(first ** 2 / 2, wanted2 + s[2] * bypass * u2)

    # k3 from what the third harmonic holds beyond the capacitive path and k2
    second = -s[2] * bypass * u2 + k2 * first ** 2 / 2
    rest = out[3] / forward[3] - (-s[3] * bypass * u3) - k2 * first * (-s[2] * bypass * u2)
    k3 = real_share(first ** 3 / 4, rest)
    modelled = {2: forward[2] * second, 3: forward[3] * (-s[3] * bypass * u3 + k2 * first * (-s[2] * bypass * u2)
                                                         + k3 * first ** 3 / 4)}
    return {"a2": a2, "a3": a3, "k2": float(k2), "k3": k3, "cin": float(bypass - photodiode),
            "ccore": float(total - bypass), "clipped": clipped,
            "hd2_pct": 100 * abs(modelled[2]) / abs(out[1]), "hd3_pct": 100 * abs(modelled[3]) / abs(out[1])}
