# Settled readings from the long records

from dataclasses import dataclass, field

import numpy as np

import cli
import line
from tester_jobs import CHECK_CORNER, CHECK_RATES, LONG_RATE, RECORD
from tester_runs import CORNERS, RATES, RunError

EARLY = (300e-9, 700e-9)
WINDOW = 2e-6
MID = (RECORD - 2 * WINDOW, RECORD - WINDOW)
LATE = (RECORD - WINDOW, RECORD)
READING = (30e-6, 60e-6)
SAME_POINT_MV = 0.01

BASIS = ("Settled readings", f"`long_C` at {LONG_RATE} MHz, `long_{CHECK_CORNER}_F` (extracted), `testmode_C`",
         f"the mean over {LATE[0] * 1e6:g} to {LATE[1] * 1e6:g} us of a {RECORD * 1e6:g} us record; the other rates "
         f"from the testbench's window steps divided by the {LONG_RATE} MHz pulsed share")


@dataclass
class Record:
    corner: str
    rate: int
    off: float
    early: float
    mid: float
    late: float
    ivref_ua: float
    idd_ma: float
    run: object = field(repr=False, default=None)

    @property
    def share(self):
        return (self.early - self.off) / (self.late - self.off)


@dataclass
class Settled:
    records: dict
    checks: dict
    readings: dict
    direct: dict
    dc_remainder: dict


def record(run, rate):
    off = run.require("off_mv")
    table = run.table("long.txt")
    if table.scale[-1] < RECORD * (1 - 1e-9):
        raise RunError(f"{run.folder / 'long.txt'} ends at {table.scale[-1]:g} s, before {RECORD:g} s")
    early, mid, late = (run.window_mean("long.txt", "vdiff", *window, 1e3) for window in (EARLY, MID, LATE))
    if abs(late - off) < 1e-3:
        raise RunError(f"{run.folder} shows no step at {rate} MHz")
    return Record(run.corner, rate, off, early, mid, late,
                  run.window_mean("long.txt", "ivref", *LATE, 1e6), run.window_mean("long.txt", "idd", *LATE, 1e3), run)


def long_run(scratch, job, corner, rate):
    scratch.finished(job)
    return scratch.run(job, "tester_long", corner, record=RECORD, **({} if rate == LONG_RATE else {"fclk": rate * 1e6}))


def settled_means(window_means, share):
    # Divide each window step by the pulsed share; the clock-off level is already settled
    zero = window_means[0]
    return {rate: zero + (window_means[rate] - zero) / share for rate in RATES}


def line_fit(means):
    # Least-squares line against the clock rate in MHz, with each mean's residual
    rates = np.array(RATES, dtype=float)
    values = np.array([means[rate] for rate in RATES])
    slope, offset = np.polyfit(rates, values, 1)
    return offset, slope, {rate: means[rate] - (offset + slope * rate) for rate in RATES}


def line_error(means):
    try:
        error, _ = line.fit([rate * 1e6 for rate in RATES], [means[rate] for rate in RATES])
    except cli.MeasureError as exc:
        raise RunError(f"the settled means give no line: {exc}") from None
    return error


def read(scratch, means):
    records = {}
    readings = {}
    for corner in CORNERS:
        records[corner] = record(long_run(scratch, f"long_{corner}", corner, LONG_RATE), LONG_RATE)
        window = {rate: means.corners[corner][f"mean_{rate}_mv"] for rate in RATES}
        if abs(window[0] - records[corner].off) > SAME_POINT_MV:
            raise RunError(f"the clock-off level of testmode_{corner} ({window[0]:.4f} mV) and long_{corner} "
                           f"({records[corner].off:.4f} mV) differ, so they are not the same circuit")
        settled = settled_means(window, records[corner].share)
        readings[corner] = {"means": settled, "steps": {rate: settled[rate] - settled[0] for rate in RATES[1:]},
                            "line_err": line_error(settled)}

    # The other rates at one corner, each as its own record
    checks = {rate: record(long_run(scratch, f"long_{CHECK_CORNER}_{rate}", CHECK_CORNER, rate), rate)
              for rate in CHECK_RATES}
    direct = {0: records[CHECK_CORNER].off, LONG_RATE: records[CHECK_CORNER].late}
    direct |= {rate: checks[rate].late for rate in CHECK_RATES}
    direct = {rate: direct[rate] for rate in RATES} if set(direct) == set(RATES) else None

    # What a DC step still moves after the late window, up to the tester's reading, scaled to
    # each corner's pulsed step
    remainder = {}
    for corner in CORNERS:
        step = scratch.run(f"settle_{corner}", "tester_step", corner)
        size = step.require("step_mv")
        late, reading = (step.window_mean("step.txt", "vdiff", *window, 1e3) for window in (LATE, READING))
        remainder[corner] = (reading - late) / size * (records[corner].late - records[corner].off)
    return Settled(records, checks, readings, direct, remainder)


def section(settled, means):
    lines = ["## Settled readings", "",
             f"The tester waits 30 us after each change of clock and then averages, so its readings are settled ones. "
             f"A long record runs the tester clock for {RECORD * 1e6:g} us from clock off (`tester_long`, 50 ps step "
             f"limit) and averages the differential output over {EARLY[0] * 1e9:g} to {EARLY[1] * 1e9:g} ns (early, "
             f"the testbench's window), {MID[0] * 1e6:g} to {MID[1] * 1e6:g} us (mid) and {LATE[0] * 1e6:g} to "
             f"{LATE[1] * 1e6:g} us (late). The pulsed share is the early step as a part of the late one. Each corner "
             f"has a record at {LONG_RATE} MHz, and {CHECK_CORNER} also has one at "
             + " and ".join(f"{rate}" for rate in CHECK_RATES) + " MHz.", "",
             "| corner | clock (MHz) | off (mV) | early (mV) | mid (mV) | late (mV) | late less mid (mV) | "
             "pulsed share | vref_t, late (uA) | supply, late (mA) |", "|---|---|---|---|---|---|---|---|---|---|"]
    listed = [settled.records[corner] for corner in CORNERS] + [settled.checks[rate] for rate in CHECK_RATES]
    for item in listed:
        lines.append(f"| {item.corner} | {item.rate} | {item.off:.3f} | {item.early:.3f} | {item.mid:.3f} | "
                     f"{item.late:.3f} | {item.late - item.mid:+.3f} | {item.share:.4f} | {item.ivref_ua:.3f} | "
                     f"{item.idd_ma:.4f} |")

    # Step limit of the records against the testbench's
    offsets = [f"{settled.records[corner].early - means.corners[corner][f'mean_{LONG_RATE}_mv']:+.4f} mV at {corner}"
               for corner in CORNERS]
    lines += ["", f"The early window of each {LONG_RATE} MHz record lies " + ", ".join(offsets)
              + f" from the testbench's `mean_{LONG_RATE}_mv`, which runs at a 50 ps step limit."]

    # Settled means from the shares at the highest rate
    lines += ["", f"A corner's settled mean at each rate is its testbench window step divided by the corner's "
              f"{LONG_RATE} MHz pulsed share, added to the clock-off level. A common factor on every step leaves the "
              "line error of the window means as it is, so the line rests on the share holding at every rate, which "
              f"the {CHECK_CORNER} records at " + " and ".join(f"{rate}" for rate in CHECK_RATES) + " MHz test.", "",
              "| corner | " + " | ".join(f"{'off' if rate == 0 else f'{rate} MHz'} (mV)" for rate in RATES)
              + " | line error (%) | window line error (%) |", "|---|" + "---|" * (len(RATES) + 2)]
    for corner in CORNERS:
        reading = settled.readings[corner]
        cells = [f"{reading['means'][rate]:.3f}" for rate in RATES]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {reading['line_err']:.3f} | "
                     f"{means.corners[corner]['line_err_pct']:.3f} |")
    if settled.direct is not None:
        cells = [f"{settled.direct[rate]:.3f}" for rate in RATES]
        lines.append(f"| {CHECK_CORNER}, each rate its own record | " + " | ".join(cells)
                     + f" | {line_error(settled.direct):.3f} | |")
    # Worked line fit at the check corner
    example = settled.readings[CHECK_CORNER]["means"]
    offset, slope, residuals = line_fit(example)
    lines += ["", f"At {CHECK_CORNER} the settled means lie on the line {offset:.3f} mV plus {slope:.5f} mV/MHz as "
              "follows:", "", "| clock | reading (mV) | line (mV) | residual (mV) |", "|---|---|---|---|"]
    for rate in RATES:
        lines.append(f"| {'off' if rate == 0 else f'{rate} MHz'} | {example[rate]:.3f} | {offset + slope * rate:.3f} | "
                     f"{residuals[rate]:+.3f} |")

    shares = {rate: settled.checks[rate].share for rate in CHECK_RATES}
    shares[LONG_RATE] = settled.records[CHECK_CORNER].share
    spread = max(shares.values()) - min(shares.values())
    lines += ["", f"At {CHECK_CORNER} the pulsed shares at " + ", ".join(f"{rate}" for rate in sorted(shares))
              + f" MHz lie within {spread:.4f} of each other.", ""]

    # Tail after the late window
    lines += [f"A DC step (`tester_step`) of the same size as the corner's {LONG_RATE} MHz step would still move by "
              + ", ".join(f"{settled.dc_remainder[corner]:+.4f} mV at {corner}" for corner in CORNERS)
              + f" between the late window and the tester's {READING[0] * 1e6:g} to {READING[1] * 1e6:g} us reading. "
              "The readings above leave this out, because the pulsed step's tail need not have the DC step's "
              "shape.", ""]
    return lines
