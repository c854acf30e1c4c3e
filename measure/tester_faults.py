# Failing parts in test mode

import re
from dataclasses import dataclass

import cli
import line
import wrdata
from tester_runs import BAND_MV, RATES, RunError


@dataclass
class Fault:
    name: str
    text: str
    cell: str = None
    old: str = None
    new: str = None
    at: dict = None

    @property
    def options(self):
        return [word for name, value in (self.at or {}).items() for word in ("--at", f"{name}={value:g}")]


# Each fault is a defect of one leaf cell, or a pin held wrong; the copies live under build/
FAULTS = [
    Fault("injector_dead", "inj_en held low, as with a dead injector", at={"inj": 0.0}),
    Fault("dump_leak", "1 MOhm across the dump switch", "injector",
          ".ends injector", "Rleak inj_top in 1Meg\n.ends injector"),
    Fault("dump_stuck", "dump switch gate tied to vdd", "injector",
          "xn_dmp inj_top        dump_gate      in", "xn_dmp inj_top        vdd            in"),
    Fault("dump_weak", "dump switch at a quarter of its width", "injector",
          "xn_dmp inj_top        dump_gate      in             vss  sg13_lv_nmos w=3.8u l=0.3u ng=2",
          "xn_dmp inj_top        dump_gate      in             vss  sg13_lv_nmos w=0.95u l=0.3u ng=1"),
    Fault("follower_open", "outn follower's source open", "out_buffer",
          "XMFN vdd xn outn vss", "XMFN vdd xn outn_open vss"),
]

PINS = ("ivref_ua_0", "ivref_ua_100", "outp_mv_0", "outn_mv_0", "residue_pct_100")
VOIDED = re.compile(r"ngspice: (Error: [^,;]+)")
WINDOW_START = 300e-9

BASIS = ("Failing parts", "`fault_NAME` jobs against `schematic_tt`",
         "window means of the testmode testbench on the schematic at tt, one broken leaf cell or pin each")


@dataclass
class Row:
    text: str
    means: dict
    error: str
    pins: dict
    verdict: str


def window_means(run):
    # Average the records here, because line.py does not run after an ngspice error
    means = {}
    for rate in RATES:
        path = run.folder / f"tm_{rate}.txt"
        if path.is_file():
            table = run.table(path.name)
            try:
                means[rate] = 1e3 * line.window_mean(table.scale, table.real("vdiff"), rate * 1e6, WINDOW_START)
            except (cli.MeasureError, wrdata.WrdataError) as exc:
                raise RunError(f"{path}: {exc}") from None
    return means


def line_error(means):
    # line.py only refuses a step below 1e-9 of the mean, so a dead injector's numerical step of
    # 1e-7 mV is caught here, at the settling band
    if len(means) != len(RATES):
        return "none"
    if abs(means[100] - means[0]) < BAND_MV:
        return "the mean output does not step with the tester clock"
    try:
        error, _ = line.fit([rate * 1e6 for rate in RATES], [means[rate] for rate in RATES])
    except cli.MeasureError as exc:
        return str(exc)
    return f"{error:.2f}"


def row(scratch, job, text, at=None):
    voided = VOIDED.search(scratch.log(job).text)
    run = scratch.run(job, "testmode", "tt", voided=voided is not None, **(at or {}))
    means = window_means(run)

    # A run that ended normally must hold every figure; a voided one shows what it printed
    if voided is None:
        if len(means) != len(RATES):
            raise RunError(f"{run} ran to its end without a record at each rate")
        run.require(*PINS)
        verdict = "ran to its end"
    else:
        verdict = f"voided by an ngspice error ({voided.group(1).strip()})"
    pins = {name: run.figures[name] for name in PINS if name in run.figures}
    return Row(text, means, line_error(means), pins, verdict)


def read(scratch):
    rows = [row(scratch, "schematic_tt", "healthy")]
    rows += [row(scratch, f"fault_{fault.name}", fault.text, fault.at) for fault in FAULTS]
    return rows


def section(rows):
    lines = ["## Failing parts", "",
             "Each fault ran the testmode testbench on the schematic at tt (`fault_NAME` in the job table), with one "
             "leaf cell broken in a copy under `build/tester/faults/` or a pin held wrong. The means are the "
             "testbench's window means (300 to 700 ns), beside the healthy schematic's (`schematic_tt`), and the line "
             "error is taken from them here, because no row judges these configurations.", "",
             "| part | mean off (mV) | mean 25 MHz (mV) | mean 50 MHz (mV) | mean 100 MHz (mV) | step (mV) | "
             "line error (%) | vref_t off (uA) | vref_t 100 MHz (uA) | outp off (mV) | outn off (mV) | "
             "charge left at 100 MHz (%) | testbench |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in rows:
        means = [f"{item.means[rate]:.2f}" if rate in item.means else "none" for rate in RATES]
        step = f"{item.means[100] - item.means[0]:.2f}" if 0 in item.means and 100 in item.means else "none"
        pins = [f"{item.pins[name]:.4g}" if name in item.pins else "none" for name in PINS]
        lines.append(f"| {item.text} | " + " | ".join(means + [step, item.error] + pins + [item.verdict]) + " |")
    return lines + [""]
