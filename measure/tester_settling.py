# Settling in test mode

from dataclasses import dataclass

from tester_runs import BAND_MV, CORNERS

STEP = ("settle_us", "window_share", "step_mv", "initial_mv", "final_mv", "outp_mv", "outn_mv")
SERVO = ("crossover_hz", "pm_deg")

# Windows of the DC step against its last value, from the testbench's window to the tester's reading
PROFILE = ((0.3e-6, 0.7e-6), (2e-6, 4e-6), (4e-6, 8e-6), (8e-6, 12e-6), (12e-6, 16e-6), (30e-6, 60e-6))

BASIS = ("Settling", "`settle_C`, `servo` (extracted)",
         "the DC input-current step, the supply ramp and the entry into test mode, each to the end of its record")


@dataclass
class Settling:
    figures: dict
    profile: dict


def read(scratch):
    figures = {}
    profile = {}
    scratch.finished("servo")
    for corner in CORNERS:
        job = f"settle_{corner}"
        scratch.finished(job)
        step = scratch.run(job, "tester_step", corner)
        found = dict(zip(STEP, step.require(*STEP)))
        found["power_settle_us"] = scratch.run(job, "tester_power", corner).require("power_settle_us")
        found["enable_settle_us"] = scratch.run(job, "tester_enable", corner).require("enable_settle_us")
        found |= dict(zip(SERVO, scratch.run("servo", "servoloop", corner).require(*SERVO)))
        figures[corner] = found
        final = found["final_mv"]
        profile[corner] = [step.window_mean("step.txt", "vdiff", begin, end, 1e3) - final for begin, end in PROFILE]
    return Settling(figures, profile)


def section(settling):
    rows = [("tester_step", "settle_us", "input-current step of 28 uA, clock off", "us"),
            ("tester_power", "power_settle_us", "supply ramp of 10 us with the test pins asserted", "us"),
            ("tester_enable", "enable_settle_us", "test_en asserted from normal mode", "us"),
            ("tester_step", "window_share", "share of the settled DC step in the 300 to 700 ns window", ""),
            ("tester_step", "step_mv", "settled DC step", "mV"),
            ("servoloop", "crossover_hz", "common-mode servo crossover", "Hz"),
            ("servoloop", "pm_deg", "common-mode servo phase margin", "deg")]
    lines = ["## Settling", "",
             f"Each settling time runs to the point after which the differential output stays within {BAND_MV} mV "
             "of the last value of its record. The DC step (`tester_step`) stands in for the injector's mean current "
             "and starts at 0 like the testbench's clock, so the same window can be read from it.", "",
             "| event | figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, text, unit in rows:
        cells = [f"{settling.figures[corner][name]:.4g}" for corner in CORNERS]
        lines.append(f"| {text} | `{bench}.{name}` | {unit} | " + " | ".join(cells) + " |")
    lines += ["", "The DC step's mean over each window, less the last value of its record, shows which part "
              "settles last:", "",
              "| window (us) | " + " | ".join(f"{corner} (mV)" for corner in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for index, (begin, end) in enumerate(PROFILE):
        cells = [f"{settling.profile[corner][index]:+.4f}" for corner in CORNERS]
        lines.append(f"| {begin * 1e6:g} to {end * 1e6:g} | " + " | ".join(cells) + " |")
    return lines + [""]
