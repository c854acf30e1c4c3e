# Mismatch tolerance of the expected readings

from dataclasses import dataclass

import numpy as np

from tester_jobs import DRAWS, LONG_RATE, SAMPLE_RECORD, SAMPLES, seeds
from tester_runs import CORNERS, RATES, RunError
from tester_settled import EARLY

SAMPLE_WINDOW = (SAMPLE_RECORD - 1e-6, SAMPLE_RECORD)
KEYS = ([f"mean_{rate}" for rate in RATES] + [f"step_{rate}" for rate in RATES[1:]] + ["line_err"]
        + [f"ivref_ua_{rate}" for rate in RATES] + ["outp_mv_0", "outn_mv_0", "idd_ma_0", f"idd_ma_{LONG_RATE}"])
LABELS = {
    "mean": ("mean differential output, clock {rate}", "mV"),
    "step": ("step from clock off to {rate}", "mV"),
    "ivref_ua": ("vref_t pin current, clock {rate}", "uA"),
    "outp_mv": ("outp level, clock {rate}", "mV"),
    "outn_mv": ("outn level, clock {rate}", "mV"),
    "idd_ma": ("supply current, clock {rate}", "mA"),
}

BASIS = ("Expected readings", "corners from Settled readings and `testmode_C`; sigma from `mismatch_N` (schematic)",
         f"{SAMPLES} fixed-seed samples at tt, each a {SAMPLE_RECORD * 1e6:g} us record at {LONG_RATE} MHz with the "
         "tt corner's remaining tail added")


@dataclass
class Window:
    corners: list
    mean: float = None
    sigma: float = None
    lowest: float = None
    highest: float = None
    low: float = None
    high: float = None


@dataclass
class Mismatch:
    corners: dict
    samples: list
    shares: list
    tail_mv: float


def label(key):
    if key == "line_err":
        return "line error", "% of step"
    stem, rate = key.rsplit("_", 1)
    text, unit = LABELS[stem]
    return text.format(rate="off" if rate == "0" else f"{rate} MHz"), unit


def corner_readings(settled, means, corner):
    # Take the clock-off levels from the testbench and the clocked currents from the long record,
    # the lower rates' vref_t currents scaled from the testbench's window to it
    reading = settled.readings[corner]
    record = settled.records[corner]
    window = means.corners[corner]
    values = {f"mean_{rate}": reading["means"][rate] for rate in RATES}
    values |= {f"step_{rate}": reading["steps"][rate] for rate in RATES[1:]}
    values["line_err"] = reading["line_err"]
    scale = record.ivref_ua / window[f"ivref_ua_{LONG_RATE}"]
    values["ivref_ua_0"] = window["ivref_ua_0"]
    values |= {f"ivref_ua_{rate}": window[f"ivref_ua_{rate}"] * scale for rate in RATES[1:]}
    values |= {name: window[name] for name in ("outp_mv_0", "outn_mv_0", "idd_ma_0")}
    values[f"idd_ma_{LONG_RATE}"] = record.idd_ma
    return values


def sample_readings(run, tail_mv, step_ratios, ivref_ratios):
    # A sample has its own clock-off point and 100 MHz step; the lower rates follow the tt corner's ratios
    off, outp, outn, idd, ivref = run.require("off_mv", "off_outp_mv", "off_outn_mv", "off_idd_ma", "off_ivref_ua")
    table = run.table("long.txt")
    if table.scale[-1] < SAMPLE_RECORD * (1 - 1e-9):
        raise RunError(f"{run.folder / 'long.txt'} ends at {table.scale[-1]:g} s, before {SAMPLE_RECORD:g} s")
    early, end = (run.window_mean("long.txt", "vdiff", *window, 1e3) for window in (EARLY, SAMPLE_WINDOW))
    step = end - off + tail_mv
    values = {"mean_0": off, "ivref_ua_0": ivref, "outp_mv_0": outp, "outn_mv_0": outn, "idd_ma_0": idd}
    for rate in RATES[1:]:
        values[f"step_{rate}"] = step * step_ratios[rate]
        values[f"mean_{rate}"] = off + values[f"step_{rate}"]
        values[f"ivref_ua_{rate}"] = run.window_mean("long.txt", "ivref", *SAMPLE_WINDOW, 1e6) * ivref_ratios[rate]
    values[f"idd_ma_{LONG_RATE}"] = run.window_mean("long.txt", "idd", *SAMPLE_WINDOW, 1e3)
    return values, (early - off) / step


def read(scratch, settled, means):
    corners = {corner: corner_readings(settled, means, corner) for corner in CORNERS}

    # Take the tail that the short records miss from the tt corner's long record
    tt = settled.records["tt"]
    tail = tt.late - tt.run.window_mean("long.txt", "vdiff", *SAMPLE_WINDOW, 1e3)
    step_ratios = {rate: corners["tt"][f"step_{rate}"] / corners["tt"][f"step_{LONG_RATE}"] for rate in RATES[1:]}
    ivref_ratios = {rate: corners["tt"][f"ivref_ua_{rate}"] / corners["tt"][f"ivref_ua_{LONG_RATE}"]
                    for rate in RATES[1:]}

    samples = []
    shares = []
    for draw in range(DRAWS):
        scratch.finished(f"mismatch_{draw}")
        for run in scratch.samples(f"mismatch_{draw}", "tester_long", seeds(draw)):
            values, share = sample_readings(run, tail, step_ratios, ivref_ratios)
            samples.append(values)
            shares.append(share)
    return Mismatch(corners, samples, shares, tail)


def windows(mismatch):
    # Corner spread and mismatch spread added linearly
    found = {}
    for key in KEYS:
        values = [mismatch.corners[corner][key] for corner in CORNERS]
        if key not in mismatch.samples[0]:
            found[key] = Window(values)
            continue
        spread = np.array([sample[key] for sample in mismatch.samples])
        sigma = float(np.std(spread, ddof=1))
        found[key] = Window(values, float(spread.mean()), sigma, float(spread.min()), float(spread.max()),
                            min(values) - 3 * sigma, max(values) + 3 * sigma)
    return found


def section(mismatch):
    shares = np.array(mismatch.shares)
    lines = ["## Expected readings", "",
             "A corner's reading is its settled mean (see Settled readings). Its clock-off levels and currents are "
             f"the testbench's, its vref_t and supply currents at {LONG_RATE} MHz the long record's late means, and its "
             "vref_t currents at the lower rates the testbench's scaled by the same factor. Sigma is taken over the mismatch samples, each the clock-off operating point "
             f"and a {SAMPLE_RECORD * 1e6:g} us record at {LONG_RATE} MHz on the schematic at tt. A sample's step is "
             f"its mean over {SAMPLE_WINDOW[0] * 1e6:g} to {SAMPLE_WINDOW[1] * 1e6:g} us plus the "
             f"{mismatch.tail_mv:+.4f} mV that the tt corner's long record still moves after that window, and its "
             "steps and vref_t currents at the lower rates are its own at 100 MHz times the tt corner's ratios. The "
             "tolerance runs from the lowest corner less 3 sigma to the highest corner plus 3 sigma, so the corner "
             f"spread and the mismatch spread are added linearly. Sigma is taken over {len(mismatch.samples)} samples.",
             "", "| reading | unit | " + " | ".join(CORNERS)
             + " | sample mean | samples from | to | sigma | low | high |",
             "|---|---|" + "---|" * (len(CORNERS) + 6)]
    for key, window in windows(mismatch).items():
        text, unit = label(key)
        cells = [f"{value:.4g}" for value in window.corners]
        if window.sigma is None:
            cells += ["not sampled"] * 6
        else:
            cells += [f"{window.mean:.4g}", f"{window.lowest:.4g}", f"{window.highest:.4g}", f"{window.sigma:.3g}",
                      f"{window.low:.4g}", f"{window.high:.4g}"]
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", f"The testbench's window holds {shares.min():.4f} to {shares.max():.4f} of a sample's step (sigma "
              f"{np.std(shares, ddof=1):.4f}), the part of the step that settles late as it moves with mismatch.", ""]
    return lines
