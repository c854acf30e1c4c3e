# Window means of the testmode testbench

from dataclasses import dataclass

import averaging
import cli
from tester_runs import BAND_MV, CORNERS, RATES, RunError

WINDOW_START = 300e-9
NAMES = ([f"mean_{rate}_mv" for rate in RATES] + ["step_mv", "line_err_pct"]
         + [f"residue_pct_{rate}" for rate in RATES[1:]] + ["i1_drop_ua_100", "xn_drop_mv_100"]
         + [f"ivref_ua_{rate}" for rate in RATES] + ["idd_ma_0", "idd_ma_100", "outp_mv_0", "outn_mv_0"])
UNITS = {"mean": "mV", "step": "mV", "line": "%", "residue": "%", "i1": "uA", "xn": "mV", "ivref": "uA",
         "idd": "mA", "outp": "mV", "outn": "mV"}

BASIS = ("Testbench means", "`testmode_C` (extracted), `schematic_tt`",
         "the testmode testbench as its sign-off rows run it, 300 to 700 ns after the clock starts")


@dataclass
class Means:
    corners: dict
    schematic: dict
    ripple_us: dict


def figures(run):
    return dict(zip(NAMES, run.require(*NAMES)))


def ripple_time(run):
    # Averaging time that keeps the ripple of a part period under the band, at the worst rate
    longest = 0.0
    for rate in RATES[1:]:
        table = run.table(f"tm_{rate}.txt")
        try:
            area = averaging.ripple_area(table.scale, table.real("vdiff"), rate * 1e6, WINDOW_START)
        except cli.MeasureError as exc:
            raise RunError(f"{run.folder / f'tm_{rate}.txt'}: {exc}") from None
        longest = max(longest, area / (BAND_MV * 1e-3))
    return 1e6 * longest


def read(scratch):
    corners = {}
    ripple = {}
    for corner in CORNERS:
        scratch.finished(f"testmode_{corner}")
        run = scratch.run(f"testmode_{corner}", "testmode", corner)
        corners[corner] = figures(run)
        ripple[corner] = ripple_time(run)
    scratch.finished("schematic_tt")
    schematic = figures(scratch.run("schematic_tt", "testmode", "tt"))
    return Means(corners, schematic, ripple)


def section(means):
    lines = ["## Testbench means", "",
             "The testmode testbench averages the differential output over 300 to 700 ns after the tester clock "
             "starts, as `line.py` prints it, and its line error is taken on those window means. The pin currents "
             "and levels are means over the same window.", "",
             "| figure | unit | " + " | ".join(CORNERS) + " | schematic tt |",
             "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for name in NAMES:
        cells = [f"{means.corners[corner][name]:.4g}" for corner in CORNERS] + [f"{means.schematic[name]:.4g}"]
        lines.append(f"| `{name}` | {UNITS[name.split('_')[0]]} | " + " | ".join(cells) + " |")
    lines += ["", f"A window that is not a whole number of clock periods is off by at most {BAND_MV} mV after "
              "averaging for " + ", ".join(f"{means.ripple_us[corner]:.3g} us at {corner}" for corner in CORNERS)
              + " (the ripple's integral over the last period of each record, at the worst rate).", ""]
    return lines
