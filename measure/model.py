#!/usr/bin/env python3
# Behavioural model against the transistors

import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

import ac
import cli
import eye
import loop
import modelfit
import noise
import pam4
import thd
import wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "probalun.osdi"
FIXTURE = ROOT / "benches" / "fixture.sp"
STIMULUS = ROOT / "benches" / "pam4_stimulus.sp"

MID = 10e6
SINE_FREQUENCY = 100e6
SINE_AMPLITUDE = 200e-6
SINE_DELAY = 5e-9
SINE_PERIODS = 6
NOISE_START = 1e5
NOISE_STOP = 1e9
# The common-mode servo's noise plateau below its 1 to 2 MHz crossover is no white + flicker
# shape, so the density is fitted from above it; the model leaves that plateau out.
NOISE_FIT_START = 5e6
SETTLED_V = 0.03
NGSPICE_MINUTES = 20

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such vector|Unable to open input file|could not find a valid", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Parameters of the Verilog-A model, in the order of its source
PARAMETERS = ["rt", "rin", "lin", "cin", "vin0", "fcore", "a2", "a3", "vcm", "floop", "ffilter", "sw", "kf", "af"]


def photodiode():
    text = cli.read_lines(FIXTURE)
    for line in text:
        match = re.match(r"^Cpd\s+in\s+vdd\s+(\d+(?:\.\d+)?)f\s*$", line, re.I)
        if match:
            return float(match.group(1)) * 1e-15
    raise cli.MeasureError(f"{FIXTURE}: no photodiode line 'Cpd in vdd NNNf'")


def stimulus():
    # The stimulus file's first line holds the command that wrote it
    first = cli.read_lines(STIMULUS)[0]
    found = {key: re.search(rf"--{key} (\S+)", first) for key in ("symbols", "baud", "start", "rise")}
    if not all(found.values()) or "pam4.py pwl" not in first:
        raise cli.MeasureError(f"{STIMULUS}: the first line does not name the pam4.py pwl command that wrote it")
    return (ROOT / found["symbols"].group(1), float(found["baud"].group(1)), float(found["start"].group(1)),
            float(found["rise"].group(1)))


def osdi():
    if not OSDI.is_file():
        raise cli.MeasureError(f"{OSDI.relative_to(ROOT)} is missing; build it with make model")
    return OSDI


# ngspice runs

def ngspice(folder, name, deck, outputs):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                   timeout=60 * NGSPICE_MINUTES)
    except FileNotFoundError:
        raise cli.MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise cli.MeasureError(f"{path}: ngspice ran longer than {NGSPICE_MINUTES} minutes") from None
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    cli.progress("model", f"{name}: ngspice took {time.monotonic() - started:.1f} s")

    # Refuse any run that reported an error or left out a file
    errors = ERROR_LINE.findall(log)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if completed.returncode != 0 or errors or missing:
        reason = f"exit {completed.returncode}" if completed.returncode else ""
        reason = reason or (f"an error line in {name}.log" if errors else f"no {', '.join(missing)}")
        raise cli.MeasureError(f"{path}: ngspice failed ({reason})")
    return {key: float(value) for key, value in FIGURE_LINE.findall(completed.stdout) if _number(value)}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


CONTROL = """\
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
"""


def transistor_deck(title, iph, source, instance, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{FIXTURE}\"\n"
            f".param iph={iph:g}\n{source}\nVclk clk_drive 0 0\n{instance}\n"
            f".control\n{CONTROL}{body}.endc\n.end\n")


TOP = "Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun"
OPEN = "Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen vg3 vg3 refg refg probalun_open"
BREAK = "\nVbreakp sensep outp dc 0 ac 0.5\nVbreakn sensen outn dc 0 ac 0.5 180"

AC_BODY = """\
op
let op_in = v(in)
let op_cm = (v(outp) + v(outn)) / 2
let op_vdiff_mv = 1000 * (v(outp) - v(outn))
echo "op_in = $&op_in"
echo "op_cm = $&op_cm"
echo "op_vdiff_mv = $&op_vdiff_mv"
ac dec 50 1e4 1e10
let z = v(outp) - v(outn)
let zin = v(in)
let core = (v(xdut.xopen.xp) - v(xdut.xopen.xn)) / v(in)
wrdata ac.txt z zin core
noise v(outp,outn) Iph dec 20 1e4 1e10
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise.txt inoise onoise
"""

LOOP_BODY = """\
op
ac dec 50 10 1e9
let loop = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata loop.txt loop
"""

SINE_STOP = SINE_DELAY + (SINE_PERIODS + 1.5) / SINE_FREQUENCY

SINE_BODY = f"""\
option method=gear
tran 10p {SINE_STOP:g} 0 10p
let vdiff = v(outp) - v(outn)
wrdata sine.txt vdiff
"""


def simulate_transistors(folder, iph):
    # Whole circuit: ac and noise, DC loop gain, and a large sine
    figures = ngspice(folder, "transistors_ac", transistor_deck(
        "probalun transistors, ac and noise", iph, "Iph vdd in dc {iph} ac 1", TOP, AC_BODY),
        ["ac.txt", "noise.txt"])
    for name in ("op_in", "op_cm", "op_vdiff_mv"):
        if name not in figures:
            raise cli.MeasureError(f"transistors_ac.log: no {name} line")
    if abs(figures["op_vdiff_mv"]) > 1000 * SETTLED_V:
        raise cli.MeasureError(f"the DC loop did not settle ({figures['op_vdiff_mv']:.4g} mV between the outputs)")
    ngspice(folder, "transistors_loop", transistor_deck(
        "probalun transistors, DC loop gain", iph, "Iph vdd in dc {iph}", OPEN + BREAK, LOOP_BODY), ["loop.txt"])
    ngspice(folder, "transistors_sine", transistor_deck(
        "probalun transistors, large sine", iph,
        f"Iph vdd in dc {{iph}} sin({{iph}} {SINE_AMPLITUDE:g} {SINE_FREQUENCY:g} {SINE_DELAY:g})",
        TOP + "\n.save v(outp) v(outn)", SINE_BODY), ["sine.txt"])
    return figures


# Fit

def fit(folder, figures):
    table = wrdata.read(folder / "ac.txt")
    frequency = table.scale
    z = table.column("z")
    params = {}

    # Midband transimpedance, whose sign the loop relies on
    at_mid = np.interp(MID, frequency, z.real) + 1j * np.interp(MID, frequency, z.imag)
    if abs(np.angle(at_mid)) > math.pi / 4:
        raise cli.MeasureError(f"the transimpedance at {MID:g} Hz has a phase of {math.degrees(np.angle(at_mid)):.3g} "
                               "deg, so a positive input current does not raise outp - outn")
    params["rt"] = float(abs(at_mid))

    # Input pole pair and core pole, each from its own block response
    network = modelfit.input_network(frequency, table.column("zin"), MID, photodiode())
    params.update({key: network[key] for key in ("rin", "lin", "cin")})
    params["vin0"] = figures["op_in"]
    params["vcm"] = figures["op_cm"]
    params["fcore"] = modelfit.corner_frequency(frequency, table.column("core"), MID, "core transfer")
    cli.progress("model", f"input: rin {network['rin']:.4g} Ohm, lin {network['lin'] * 1e9:.4g} nH, cin "
                          f"{network['cin'] * 1e15:.4g} fF ({100 * network['misfit']:.2g} % rms to "
                          f"{network['fitted_to_hz'] / 1e6:.4g} MHz); core pole {params['fcore'] / 1e6:.4g} MHz")

    # Curvature from the sine, referred to the input voltage
    sine = wrdata.read(folder / "sine.txt")
    shape = modelfit.curvature(sine.scale, sine.real("vdiff"), SINE_FREQUENCY, SINE_AMPLITUDE, SINE_DELAY,
                               SINE_PERIODS)
    params["a2"] = shape["k2"] / params["rin"]
    params["a3"] = shape["k3"] / params["rin"] ** 2
    cli.progress("model", f"curvature: HD2 {shape['hd2_pct']:.3g} %, HD3 {shape['hd3_pct']:.3g} %, "
                          f"a2 {params['a2']:.4g} /V, a3 {params['a3']:.4g} /V^2")

    # DC loop
    gain = wrdata.read(folder / "loop.txt")
    crossover, margin, _ = loop.analyse(gain.scale, gain.column("loop"))
    if crossover is None:
        raise cli.MeasureError("the DC loop gain has no crossover")
    params.update(modelfit.loop_filter(crossover, margin))
    cli.progress("model", f"DC loop: crossover {crossover:.4g} Hz, margin {margin:.3g} deg, "
                          f"filter pole {params['ffilter']:.4g} Hz")

    # Input noise
    spectrum = wrdata.read(folder / "noise.txt")
    density = modelfit.noise_density(spectrum.scale, spectrum.real("inoise"), NOISE_FIT_START, NOISE_STOP)
    params.update({key: density[key] for key in ("sw", "kf", "af")})
    cli.progress("model", f"noise: white {math.sqrt(params['sw']) * 1e12:.4g} pA/rtHz, flicker exponent "
                          f"{params['af']:.3g} ({density['misfit']:.2g} rms in log power)")

    measured = {
        "bw_mhz": ac.analyse(frequency, np.abs(z), MID)["bw_mhz"],
        "irn_ua": irn(spectrum.scale, spectrum.real("onoise"), params["rt"]),
        "thd_pct": thd.distortion(sine.scale, sine.real("vdiff"), SINE_FREQUENCY, SINE_PERIODS)["thd"],
        "hd2_pct": shape["hd2_pct"],
        "hd3_pct": shape["hd3_pct"],
        "loop_crossover_hz": crossover,
        "loop_pm_deg": margin,
    }
    return params, measured


def irn(frequency, density, rt):
    return math.sqrt(noise.band_power(frequency, density, NOISE_START, NOISE_STOP)) / rt * 1e6


# Model runs

def model_card(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise cli.MeasureError(f"the parameter set lacks {', '.join(missing)}")
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f".model probalun_model probalun {values}"


def model_deck(title, params, source, body, extra=""):
    cpd = photodiode()
    return (f"* {title}\nVdd vdd 0 1.2\nCpd in vdd {cpd:.6g}\nCloadp outp 0 100f\nCloadn outn 0 100f\n"
            f"{source}\n{extra}{model_card(params)}\nNmodel in outp outn vdd 0 probalun_model\n"
            f".control\npre_osdi {osdi()}\n{CONTROL}{body}.endc\n.end\n")


MODEL_AC_BODY = """\
op
ac dec 50 1e4 1e10
let z = v(outp) - v(outn)
wrdata model_ac.txt z
noise v(outp,outn) Iph dec 20 1e4 1e10
setplot noise1
let onoise = onoise_spectrum
wrdata model_noise.txt onoise
"""


def model_ac(folder, params, iph):
    ngspice(folder, "model_ac", model_deck("probalun model, ac and noise", params, f"Iph vdd in dc {iph:g} ac 1",
                                           MODEL_AC_BODY), ["model_ac.txt", "model_noise.txt"])
    table = wrdata.read(folder / "model_ac.txt")
    response = ac.analyse(table.scale, np.abs(table.column("z")), MID)
    spectrum = wrdata.read(folder / "model_noise.txt")
    response["irn_ua"] = irn(spectrum.scale, spectrum.real("onoise"), params["rt"])
    return response


def model_sine(folder, params, iph, amplitude, name="model_sine"):
    source = f"Iph vdd in dc {iph:g} sin({iph:g} {amplitude:g} {SINE_FREQUENCY:g} {SINE_DELAY:g})"
    body = f"tran 10p {SINE_STOP:g} 0 10p\nlet vdiff = v(outp) - v(outn)\nwrdata {name}.txt vdiff\n"
    ngspice(folder, name, model_deck("probalun model, large sine", params, source, body), [f"{name}.txt"])
    table = wrdata.read(folder / f"{name}.txt")
    return thd.distortion(table.scale, table.real("vdiff"), SINE_FREQUENCY, SINE_PERIODS)


def model_pam4(folder, params, source, symbols_file, baud, start, count, name="model_pam4", step=5e-12):
    stop = start + count / baud
    body = f"tran {step:g} {stop:g} 0 {step:g}\nlet vdiff = v(outp) - v(outn)\nwrdata {name}.txt vdiff\n"
    ngspice(folder, name, model_deck("probalun model, PAM4", params, source, body), [f"{name}.txt"])
    table = wrdata.read(folder / f"{name}.txt")
    return eye.eyes(table.scale, table.real("vdiff"), pam4.read_symbols(symbols_file), baud, start)


# Commands

def signoff_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise cli.MeasureError(f"{', '.join(missing)} not set; run this through signoff sim or signoff run")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise cli.MeasureError(f"{name} names {os.environ[name]}, which is no file")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]


def command_bench(args):
    folder, corner = signoff_environment()
    started = time.monotonic()
    osdi()

    # Transistors, then the fit
    figures = simulate_transistors(folder, args.iph)
    params, measured = fit(folder, figures)
    (folder / "model_params.json").write_text(json.dumps({"corner": corner, "iph": args.iph, **params}, indent=2) + "\n")

    # The model at the same corner
    response = model_ac(folder, params, args.iph)
    distortion = model_sine(folder, params, args.iph, SINE_AMPLITUDE)
    symbols_file, baud, start, _ = stimulus()
    count = len(pam4.read_symbols(symbols_file))
    levels = model_pam4(folder, params, f".include \"{STIMULUS}\"", symbols_file, baud, start, count)

    error = 100 * (response["bw_mhz"] - measured["bw_mhz"]) / measured["bw_mhz"]
    cli.progress("model", f"{corner}: bandwidth {response['bw_mhz']:.5g} MHz on the model against "
                          f"{measured['bw_mhz']:.5g} MHz on the transistors ({error:+.3g} %), "
                          f"{time.monotonic() - started:.0f} s in all")
    return [
        ("bw_err_pct", abs(error)),
        ("rlm", levels["rlm"]),
        ("bw_transistor_mhz", measured["bw_mhz"]),
        ("bw_model_mhz", response["bw_mhz"]),
        ("rt_transistor_db", 20 * math.log10(params["rt"])),
        ("rt_model_db", response["rt_db"]),
        ("eye_model_mv", 1e3 * levels["openings"].min()),
        ("thd_transistor_pct", measured["thd_pct"]),
        ("thd_model_pct", distortion["thd"]),
        ("irn_transistor_ua", measured["irn_ua"]),
        ("irn_model_ua", response["irn_ua"]),
        ("rin_ohm", params["rin"]),
        ("lin_nh", params["lin"] * 1e9),
        ("cin_ff", params["cin"] * 1e15),
        ("fcore_mhz", params["fcore"] / 1e6),
        ("a2_per_v", params["a2"]),
        ("a3_per_v2", params["a3"]),
        ("floop_khz", params["floop"] / 1e3),
        ("ffilter_khz", params["ffilter"] / 1e3),
        ("noise_white_pa", math.sqrt(params["sw"]) * 1e12),
        ("noise_corner_mhz", (params["kf"] / params["sw"]) ** (1 / params["af"]) / 1e6),
        ("noise_slope", params["af"]),
    ]


def read_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise cli.MeasureError(f"{path}: file not found; run signoff sim signoff/probalun.toml model first") from None
    except (OSError, ValueError) as exc:
        raise cli.MeasureError(f"{path}: cannot be read as JSON ({exc})") from None
    bad = [name for name in PARAMETERS if not isinstance(params.get(name), (int, float))]
    if bad or not isinstance(params.get("iph"), (int, float)):
        raise cli.MeasureError(f"{path}: no number for {', '.join(bad or ['iph'])}")
    return params


def command_prbs(args):
    params = read_params(args.params)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi()

    # Write a PRBS15 pattern around the same mean and swing as the CI stimulus
    symbols_file = folder / "prbs15.sym"
    points_file = folder / "prbs15_points.txt"
    symbols = pam4.prbs15_symbols(args.count)
    symbols_file.write_text("".join(f"{symbol}\n" for symbol in symbols))
    points = pam4.pwl_points(symbols, args.baud, args.start, args.low, args.high, args.rise)
    points_file.write_text("".join(f"{moment:.12g} {value:.9g}\n" for moment, value in points))

    # ngspice searches a PWL source from its first point at every step, which takes minutes on
    # tens of thousands of points, so an XSPICE file source drives the current instead
    source = (f"Astimulus %v([stimulus]) stimulus_file\n"
              f".model stimulus_file filesource (file=\"{points_file}\" amploffset=[0] amplscale=[1] "
              f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
              f"Rstimulus stimulus 0 1G\nGiph vdd in stimulus 0 1")
    cli.progress("model", f"{args.count} PRBS15 symbols at {args.baud:g} baud, {args.low * 1e6:g} to "
                          f"{args.high * 1e6:g} uA, corner {params.get('corner', '?')}")

    levels = model_pam4(folder, params, source, symbols_file, args.baud, args.start, args.count, "prbs",
                        step=0.01 / args.baud)
    openings = levels["openings"] * 1e3
    return [("symbols", levels["symbols"]), ("rlm", levels["rlm"]), ("eye_mv", openings.min()),
            ("eye_low_mv", openings[0]), ("eye_mid_mv", openings[1]), ("eye_high_mv", openings[2])]


def command_linearity(args):
    params = read_params(args.params)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi()
    symbols_file, baud, start, rise = stimulus()
    symbols = pam4.read_symbols(symbols_file)
    cli.progress("model", f"THD at {SINE_FREQUENCY / 1e6:g} MHz and PAM4 RLM on {params['iph'] * 1e6:g} uA against "
                          f"peak-to-peak current, corner {params.get('corner', '?')}")

    # Sweep the peak-to-peak current of a sine and of the PAM4 stimulus
    figures = []
    for peak_to_peak in args.amplitudes:
        label = f"{peak_to_peak * 1e6:g}".replace(".", "p")
        result = model_sine(folder, params, params["iph"], peak_to_peak / 2, f"sine_{label}")
        low, high = params["iph"] - peak_to_peak / 2, params["iph"] + peak_to_peak / 2
        points = pam4.pwl_points(symbols, baud, start, low, high, rise)
        stimulus_file = folder / f"stimulus_{label}.sp"
        stimulus_file.write_text(pam4.pwl_text("Iph", "vdd in", points, "measure/model.py linearity"))
        levels = model_pam4(folder, params, f".include \"{stimulus_file}\"", symbols_file, baud, start, len(symbols),
                            f"pam4_{label}")
        cli.progress("model", f"{peak_to_peak * 1e6:g} uA pp: THD {result['thd']:.4g} %, HD2 {result['hd2']:.4g} %, "
                              f"HD3 {result['hd3']:.4g} %, RLM {levels['rlm']:.4g}")
        figures += [(f"thd_{label}_pct", result["thd"]), (f"hd2_{label}_pct", result["hd2"]),
                    (f"hd3_{label}_pct", result["hd3"]), (f"rlm_{label}", levels["rlm"])]
    return figures


def main(argv):
    parser = cli.Parser(prog="model.py", description="Fit the behavioural model and compare it with the transistors.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=cli.Parser)

    bench = commands.add_parser("bench", help="the signoff command bench at one corner")
    bench.add_argument("--iph", type=float, default=200e-6)

    prbs = commands.add_parser("prbs", help="a long PRBS15 PAM4 record on the model")
    prbs.add_argument("--params", required=True)
    prbs.add_argument("--folder", default="build/model/prbs")
    prbs.add_argument("--count", type=int, default=32767)
    prbs.add_argument("--baud", type=float, default=1e9)
    prbs.add_argument("--start", type=float, default=20e-9)
    prbs.add_argument("--low", type=float, default=0.0)
    prbs.add_argument("--high", type=float, default=400e-6)
    prbs.add_argument("--rise", type=float, default=100e-12)

    linearity = commands.add_parser("linearity", help="THD and RLM against amplitude on the model")
    linearity.add_argument("--params", required=True)
    linearity.add_argument("--folder", default="build/model/linearity")
    linearity.add_argument("--amplitudes", type=cli.number_list, default=[50e-6, 100e-6, 200e-6, 300e-6, 400e-6])

    args = parser.parse_args(argv)
    if args.command == "bench":
        if not args.iph > 0:
            raise cli.MeasureError(f"--iph {args.iph:g} must be positive")
        return command_bench(args)
    if args.command == "prbs":
        if args.count < 16:
            raise cli.MeasureError(f"--count {args.count} is too short for an eye")
        return command_prbs(args)
    if any(value <= 0 for value in args.amplitudes):
        raise cli.MeasureError("every amplitude must be positive")
    return command_linearity(args)


if __name__ == "__main__":
    cli.run(main)
