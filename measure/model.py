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
import droop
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
TONES = (90e6, 110e6)
TONE_AMPLITUDE = 100e-6
TONE_WINDOW = 100e-9
TONE_SETTLE = 10e-9
SWEEP_START = 1e3
SWEEP_STOP = 1e10
LOW_END_STOP = 10e6
LOOP_FIT_STOP = 1e6
FOLLOWER_FIT_START = 10e6
CORE_FIT_STOP = 4e9
NOISE_START = 1e5
NOISE_STOP = 1e9
DROOP_DECK = ROOT / "benches" / "lf_droop.sp"
DROOP_PERIOD = 1e-6
DROOP_FIRST_RISE = 100e-9
DROOP_EARLY = 15e-9
DROOP_LATE = 490e-9
FIT_ROUNDS = 3
SETTLED_V = 0.03
NGSPICE_MINUTES = 20

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such vector|Unable to open input file|could not find a valid", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Parameters of the Verilog-A model, in the order of its source
PARAMETERS = ["vin0", "cin", "ccore", "gin", "gboost", "fboost", "gcouple", "fcouple", "a2", "a3", "rcore", "k2", "k3",
              "drise", "frise", "drise2", "frise2", "dfall", "ffall", "fcore", "qcore", "fcore3", "afollow", "ffollow",
              "ffollowz", "vcm", "rt", "floop", "ffilter", "ffilter2", "sw", "kf", "af", "sservo", "fservo", "sv"]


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


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise cli.MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def droop_stimulus():
    # Take the square wave and the run length from the lf_droop testbench, so both runs see its stimulus
    lines = cli.read_lines(DROOP_DECK)
    starts = [index for index, line in enumerate(lines) if re.match(r"^Iph\s+vdd\s+in\s+PWL\(", line, re.I)]
    if len(starts) != 1:
        raise cli.MeasureError(f"{DROOP_DECK}: expected one 'Iph vdd in PWL(' source, found {len(starts)}")
    source = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        source.append(line)
    if not source[-1].rstrip().endswith(")"):
        raise cli.MeasureError(f"{DROOP_DECK}: the Iph PWL does not close on its continuation lines")
    runs = [re.match(r"^tran\s+(\S+)\s+(\S+)", line.strip()) for line in lines]
    runs = [run for run in runs if run]
    if len(runs) != 1:
        raise cli.MeasureError(f"{DROOP_DECK}: expected one tran line, found {len(runs)}")
    return "\n".join(source), spice_number(runs[0].group(1)), spice_number(runs[0].group(2))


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


def transistor_deck(title, iph, source, instance, body, klu=True):
    # KLU orders the extracted blocks' coupling capacitances with far less fill-in than Sparse, so
    # the transients use it. It breaks .noise and failed an operating point that Sparse's gmin
    # stepping found, so the ac decks keep Sparse.
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    solver = ".options klu\n" if klu else ""
    return (f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{FIXTURE}\"\n{solver}"
            f".param iph={iph:g}\n{source}\nVclk clk_drive 0 0\n{instance}\n"
            f".control\n{CONTROL}{body}.endc\n.end\n")


TOP = "Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 probalun"
OPEN = "Xdut in outp outn iref test_en inj_en tclk vref_t vdd 0 in sensep sensen vg3 vg3 refg refg probalun_open"
BREAK = "\nVbreakp sensep outp dc 0 ac 0.5\nVbreakn sensen outn dc 0 ac 0.5 180"

AC_BODY = f"""\
op
let op_in = v(in)
let op_cm = (v(outp) + v(outn)) / 2
let op_vdiff_mv = 1000 * (v(outp) - v(outn))
echo "op_in = $&op_in"
echo "op_cm = $&op_cm"
echo "op_vdiff_mv = $&op_vdiff_mv"
ac dec 50 {SWEEP_START:g} {SWEEP_STOP:g}
let z = v(outp) - v(outn)
let zin = v(in)
let core = (v(xdut.xopen.xp) - v(xdut.xopen.xn)) / v(in)
wrdata ac.txt z zin core
noise v(outp,outn) Iph dec 20 1e4 {SWEEP_STOP:g}
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise.txt inoise onoise
"""

LOOP_BODY = f"""\
op
ac dec 50 {SWEEP_START:g} {SWEEP_STOP:g}
let loop = -(v(outp) - v(outn)) / (v(sensep) - v(sensen))
wrdata loop.txt loop
"""

SINE_STOP = SINE_DELAY + (SINE_PERIODS + 1.5) / SINE_FREQUENCY
TONE_STOP = SINE_DELAY + TONE_SETTLE + TONE_WINDOW
NODES = ".save v(in) v(outp) v(outn) v(xdut.xopen.xp) v(xdut.xopen.xn)"


def sine_source(iph, amplitude):
    return f"Iph vdd in dc {iph:g} sin({iph:g} {amplitude:g} {SINE_FREQUENCY:g} {SINE_DELAY:g})"


def tone_source(iph):
    low, high = TONES
    return (f"Iph vdd in dc {iph:g} sin({iph:g} {TONE_AMPLITUDE:g} {low:g} {SINE_DELAY:g})\n"
            f"Itone vdd in dc 0 sin(0 {TONE_AMPLITUDE:g} {high:g} {SINE_DELAY:g})")


def transient_body(step, stop, name, nodes):
    columns = " ".join(nodes)
    lets = "".join(f"let {node} = {expression}\n" for node, expression in nodes.items())
    return f"option method=gear\ntran {step:g} {stop:g} 0 {step:g}\n{lets}wrdata {name}.txt {columns}\n"


TRANSISTOR_NODES = {"vdiff": "v(outp) - v(outn)", "vin": "v(in)", "xp": "v(xdut.xopen.xp)", "xn": "v(xdut.xopen.xn)"}
OUTPUT = {"vdiff": "v(outp) - v(outn)"}
MODEL_NODES = {"vdiff": "v(outp) - v(outn)", "vin": "v(in)"}


def droop_body(step, stop, name):
    # Write the record only from an operating point at the mean
    return (f"option method=gear\ntran {step:g} {stop:g} 0 {step:g}\nlet vdiff = v(outp) - v(outn)\n"
            f"if abs(vdiff[0]) < {SETTLED_V:g}\n  wrdata {name}.txt vdiff\nelse\n"
            f"  echo \"error: the DC loop did not settle at the mean, so no record is written\"\nend\n")


def simulate_transistors(folder, iph):
    # Whole circuit: ac and noise, DC loop gain, a large sine, two tones and the square wave
    figures = ngspice(folder, "transistors_ac", transistor_deck(
        "probalun transistors, ac and noise", iph, "Iph vdd in dc {iph} ac 1", TOP, AC_BODY, klu=False),
        ["ac.txt", "noise.txt"])
    for name in ("op_in", "op_cm", "op_vdiff_mv"):
        if name not in figures:
            raise cli.MeasureError(f"transistors_ac.log: no {name} line")
    if abs(figures["op_vdiff_mv"]) > 1000 * SETTLED_V:
        raise cli.MeasureError(f"the DC loop did not settle ({figures['op_vdiff_mv']:.4g} mV between the outputs)")
    ngspice(folder, "transistors_loop", transistor_deck(
        "probalun transistors, DC loop gain", iph, "Iph vdd in dc {iph}", OPEN + BREAK, LOOP_BODY, klu=False),
        ["loop.txt"])
    ngspice(folder, "transistors_sine", transistor_deck(
        "probalun transistors, large sine", iph, sine_source(iph, SINE_AMPLITUDE), f"{TOP}\n{NODES}",
        transient_body(10e-12, SINE_STOP, "sine", TRANSISTOR_NODES)), ["sine.txt"])
    ngspice(folder, "transistors_tones", transistor_deck(
        "probalun transistors, two tones", iph, tone_source(iph), f"{TOP}\n.save v(outp) v(outn)",
        transient_body(10e-12, TONE_STOP, "tones", OUTPUT)), ["tones.txt"])
    source, step, stop = droop_stimulus()
    ngspice(folder, "transistors_droop", transistor_deck(
        "probalun transistors, square wave", iph, source, f"{TOP}\n.save v(outp) v(outn)",
        droop_body(step, stop, "droop")), ["droop.txt"])
    return figures


# Fit

def same_sweep(first, second, what):
    if first.size != second.size or not np.allclose(first, second, rtol=1e-6):
        raise cli.MeasureError(f"{what}: the two sweeps do not share their frequencies")


def fit(folder, figures):
    table = wrdata.read(folder / "ac.txt")
    frequency = table.scale
    z, zin, core = table.column("z"), table.column("zin"), table.column("core")
    broken = wrdata.read(folder / "loop.txt")
    same_sweep(frequency, broken.scale, "ac.txt and loop.txt")
    gain = broken.column("loop")
    s = 2j * np.pi * frequency
    cpd = photodiode()
    params = {"vin0": figures["op_in"], "vcm": figures["op_cm"]}

    # Midband transimpedance, whose sign the loop relies on
    at_mid = np.interp(MID, frequency, z.real) + 1j * np.interp(MID, frequency, z.imag)
    if abs(np.angle(at_mid)) > math.pi / 4:
        raise cli.MeasureError(f"the transimpedance at {MID:g} Hz has a phase of {math.degrees(np.angle(at_mid)):.3g} "
                               "deg, so a positive input current does not raise outp - outn")
    params["rt"] = float(abs(at_mid))

    # Open the DC loop: the sink acts on the input node, so it divides z and zin alike
    opened = zin * (1 + gain)
    forward = z * (1 + gain)

    # Input admittance
    network = modelfit.input_admittance(frequency, opened, SWEEP_START, SWEEP_STOP)
    params.update({key: network[key] for key in ("gin", "gboost", "fboost", "gcouple", "fcouple")})
    total = network["capacitance"] - cpd
    if total <= 0:
        raise cli.MeasureError(f"the fitted input capacitance {network['capacitance'] * 1e15:.4g} fF is not above "
                               f"the photodiode's {cpd * 1e15:.4g} fF")
    cli.progress("model", f"input: gin {network['gin'] * 1e3:.4g} mS, gboost {network['gboost'] * 1e3:.4g} mS "
                          f"to {network['fboost'] / 1e9:.4g} GHz, gcouple {network['gcouple'] * 1e3:.4g} mS below "
                          f"{network['fcouple'] / 1e3:.4g} kHz, {total * 1e15:.4g} fF besides the photodiode "
                          f"({100 * network['misfit']:.2g} % rms)")

    # Followers
    following = z / (zin * core)
    measured = {"follower_bw_mhz": modelfit.corner_frequency(frequency, following, MID, "follower transfer") / 1e6}
    stage = modelfit.followers(frequency, following, FOLLOWER_FIT_START, SWEEP_STOP)
    params.update({key: stage[key] for key in ("afollow", "ffollow", "ffollowz")})
    cli.progress("model", f"followers: gain {stage['afollow']:.4g}, pole {stage['ffollow'] / 1e9:.4g} GHz, zero "
                          f"{stage['ffollowz'] / 1e9:.4g} GHz ({100 * stage['misfit']:.2g} % rms), own -3 dB at "
                          f"{measured['follower_bw_mhz']:.5g} MHz")

    # DC loop: the sink's transadmittance is the loop gain over the open-loop transimpedance
    sink = modelfit.loop_gain(frequency, gain * params["rt"] / forward, SWEEP_START, LOOP_FIT_STOP)
    params.update({key: sink[key] for key in ("floop", "ffilter", "ffilter2")})
    crossover, margin, _ = loop.analyse(frequency, gain)
    if crossover is None:
        raise cli.MeasureError("the DC loop gain has no crossover")
    cli.progress("model", f"DC loop: crossover {crossover / 1e3:.4g} kHz, margin {margin:.3g} deg; fitted unity "
                          f"{sink['floop'] / 1e3:.4g} kHz, poles {sink['ffilter'] / 1e3:.4g} and "
                          f"{sink['ffilter2'] / 1e3:.4g} kHz ({100 * sink['misfit']:.2g} % rms)")

    # Harmonics of the sine at each node
    sine = wrdata.read(folder / "sine.txt")
    phasors = {}
    for node in TRANSISTOR_NODES:
        phasors[node] = modelfit.harmonics(sine.scale, sine.real(node), SINE_FREQUENCY, SINE_DELAY, SINE_PERIODS)
    phasors["xd"] = {order: phasors["xp"][order] - phasors["xn"][order] for order in (1, 2, 3)}
    for node in ("vin", "xp", "xn", "xd", "vdiff"):
        ratio = {order: phasors[node][order] / phasors[node][1] ** order * abs(phasors[node][1]) ** (order - 1)
                 for order in (2, 3)}
        angle = {order: math.degrees(np.angle(ratio[order])) for order in (2, 3)}
        cli.progress("model", f"sine at {node}: HD2 {100 * abs(ratio[2]):.3g} % at {angle[2]:.0f} deg, "
                              f"HD3 {100 * abs(ratio[3]):.3g} % at {angle[3]:.0f} deg")

    # Core and distortion together: the capacitance that bypasses the core sets both
    params["cin"], params["ccore"] = total, 0.0
    for _ in range(FIT_ROUNDS):
        branch = 1 / opened - s * (params["cin"] + cpd)
        shape = modelfit.core_transimpedance(frequency, core / branch, SWEEP_START, CORE_FIT_STOP)
        params.update({key: shape[key] for key in modelfit.CORE_NAMES})
        curvature = modelfit.distortion(params, SINE_FREQUENCY, SINE_AMPLITUDE, phasors["vin"], phasors["vdiff"],
                                        cpd)
        params.update({key: curvature[key] for key in ("a2", "a3", "k2", "k3", "cin", "ccore")})
    cli.progress("model", f"core: {shape['rcore']:.5g} Ohm, rises {100 * shape['drise']:.3g} % above "
                          f"{shape['frise'] / 1e3:.4g} kHz and {100 * shape['drise2']:.3g} % above "
                          f"{shape['frise2'] / 1e6:.4g} MHz, fall {100 * shape['dfall']:.3g} % above "
                          f"{shape['ffall'] / 1e6:.4g} MHz, pole pair {shape['fcore'] / 1e9:.4g} GHz at Q "
                          f"{shape['qcore']:.3g}, third pole {shape['fcore3'] / 1e9:.4g} GHz "
                          f"({100 * shape['misfit']:.2g} % rms)")
    held = " (held at a limit)" if curvature["clipped"] else ""
    cli.progress("model", f"curvature: a2 {params['a2']:.4g} /V, a3 {params['a3']:.4g} /V^2, k2 {params['k2']:.4g} /A, "
                          f"k3 {params['k3']:.4g} /A^2; {params['cin'] * 1e15:.4g} fF bypasses the core and "
                          f"{params['ccore'] * 1e15:.4g} fF does not{held}")

    # Input noise
    spectrum = wrdata.read(folder / "noise.txt")
    density = modelfit.noise_density(spectrum.scale, spectrum.real("inoise"), params["cin"] + cpd, NOISE_START,
                                     NOISE_STOP)
    params.update({key: density[key] for key in ("sw", "kf", "af", "sservo", "fservo", "sv")})
    cli.progress("model", f"noise: white {math.sqrt(params['sw']) * 1e12:.4g} pA/rtHz, flicker slope "
                          f"{params['af']:.3g}, servo {math.sqrt(params['sservo']) * 1e12:.4g} pA/rtHz below "
                          f"{params['fservo'] / 1e6:.4g} MHz, {math.sqrt(params['sv']) * 1e9:.3g} nV/rtHz "
                          f"({density['misfit']:.2g} rms in log power)")

    tones = wrdata.read(folder / "tones.txt")
    square = wrdata.read(folder / "droop.txt")
    measured.update({
        "frequency": frequency,
        "z": z,
        "bw_mhz": ac.analyse(frequency, np.abs(z), MID)["bw_mhz"],
        "irn_ua": irn(spectrum.scale, spectrum.real("onoise"), params["rt"]),
        "thd": thd.distortion(sine.scale, sine.real("vdiff"), SINE_FREQUENCY, SINE_PERIODS),
        "im3": modelfit.intermodulation(tones.scale, tones.real("vdiff"), *TONES, TONE_WINDOW),
        "droop_pct": droop.droop(square.scale, square.real("vdiff"), DROOP_PERIOD, DROOP_FIRST_RISE,
                                 DROOP_EARLY, DROOP_LATE)["droop_pct"],
    })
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


MODEL_AC_BODY = f"""\
op
ac dec 50 {SWEEP_START:g} {SWEEP_STOP:g}
let z = v(outp) - v(outn)
let zin = v(in)
wrdata model_ac.txt z zin
noise v(outp,outn) Iph dec 20 1e4 {SWEEP_STOP:g}
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata model_noise.txt inoise onoise
"""


def model_ac(folder, params, iph):
    ngspice(folder, "model_ac", model_deck("probalun model, ac and noise", params, f"Iph vdd in dc {iph:g} ac 1",
                                           MODEL_AC_BODY), ["model_ac.txt", "model_noise.txt"])
    table = wrdata.read(folder / "model_ac.txt")
    response = ac.analyse(table.scale, np.abs(table.column("z")), MID)
    response["frequency"] = table.scale
    response["z"] = table.column("z")
    spectrum = wrdata.read(folder / "model_noise.txt")
    response["irn_ua"] = irn(spectrum.scale, spectrum.real("onoise"), params["rt"])
    return response


def model_sine(folder, params, iph, amplitude, name="model_sine"):
    ngspice(folder, name, model_deck("probalun model, large sine", params, sine_source(iph, amplitude),
                                     transient_body(10e-12, SINE_STOP, name, MODEL_NODES)), [f"{name}.txt"])
    table = wrdata.read(folder / f"{name}.txt")
    return thd.distortion(table.scale, table.real("vdiff"), SINE_FREQUENCY, SINE_PERIODS)


def model_tones(folder, params, iph):
    ngspice(folder, "model_tones", model_deck("probalun model, two tones", params, tone_source(iph),
                                              transient_body(10e-12, TONE_STOP, "model_tones", OUTPUT)),
            ["model_tones.txt"])
    table = wrdata.read(folder / "model_tones.txt")
    return modelfit.intermodulation(table.scale, table.real("vdiff"), *TONES, TONE_WINDOW)


def model_droop(folder, params):
    source, step, stop = droop_stimulus()
    ngspice(folder, "model_droop", model_deck("probalun model, square wave", params, source,
                                              droop_body(step, stop, "model_droop")), ["model_droop.txt"])
    table = wrdata.read(folder / "model_droop.txt")
    return droop.droop(table.scale, table.real("vdiff"), DROOP_PERIOD, DROOP_FIRST_RISE, DROOP_EARLY, DROOP_LATE)


def model_pam4(folder, params, source, symbols_file, baud, start, count, name="model_pam4", step=5e-12):
    stop = start + count / baud
    body = f"tran {step:g} {stop:g} 0 {step:g}\nlet vdiff = v(outp) - v(outn)\nwrdata {name}.txt vdiff\n"
    ngspice(folder, name, model_deck("probalun model, PAM4", params, source, body), [f"{name}.txt"])
    table = wrdata.read(folder / f"{name}.txt")
    return eye.eyes(table.scale, table.real("vdiff"), pam4.read_symbols(symbols_file), baud, start)


def low_end_error(measured, response):
    # Compare |Z| point by point up to LOW_END_STOP on the shared sweep
    same_sweep(measured["frequency"], response["frequency"], "the transistors' and the model's ac sweeps")
    band = measured["frequency"] <= LOW_END_STOP * (1 + 1e-9)
    error = 20 * np.log10(np.abs(response["z"][band]) / np.abs(measured["z"][band]))
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), float(measured["frequency"][band][worst])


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
    record = {"corner": corner, "iph": args.iph, **params}
    (folder / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")

    # The model at the same corner
    response = model_ac(folder, params, args.iph)
    distortion = model_sine(folder, params, args.iph, SINE_AMPLITUDE)
    products = model_tones(folder, params, args.iph)
    square = model_droop(folder, params)
    symbols_file, baud, start, _ = stimulus()
    count = len(pam4.read_symbols(symbols_file))
    levels = model_pam4(folder, params, f".include \"{STIMULUS}\"", symbols_file, baud, start, count)

    # Compare
    error = 100 * (response["bw_mhz"] - measured["bw_mhz"]) / measured["bw_mhz"]
    low_end, worst_at = low_end_error(measured, response)
    im3 = {key: (measured["im3"][key], products[key]) for key in ("im3_lower_dbc", "im3_upper_dbc")}
    im3_error = max(abs(model - transistor) for transistor, model in im3.values())
    noise_error = 100 * (response["irn_ua"] - measured["irn_ua"]) / measured["irn_ua"]
    cli.progress("model", f"{corner}: bandwidth {response['bw_mhz']:.5g} MHz on the model against "
                          f"{measured['bw_mhz']:.5g} MHz on the transistors ({error:+.3g} %)")
    reference = measured["thd"]
    cli.progress("model", f"{corner}: THD {distortion['thd']:.3g} % (HD2 {distortion['hd2']:.3g}, HD3 "
                          f"{distortion['hd3']:.3g}) against {reference['thd']:.3g} % ({reference['hd2']:.3g}, "
                          f"{reference['hd3']:.3g}); IM3 {products['im3_lower_dbc']:.1f} and "
                          f"{products['im3_upper_dbc']:.1f} dBc against {im3['im3_lower_dbc'][0]:.1f} and "
                          f"{im3['im3_upper_dbc'][0]:.1f} dBc")
    cli.progress("model", f"{corner}: noise {response['irn_ua']:.4g} uA against {measured['irn_ua']:.4g} uA, |Z| "
                          f"within {low_end:.3g} dB up to {LOW_END_STOP / 1e6:g} MHz (worst at {worst_at:.3g} Hz), "
                          f"droop {square['droop_pct']:.3g} % against {measured['droop_pct']:.3g} %")
    cli.progress("model", f"{corner}: {time.monotonic() - started:.0f} s in all")
    return [
        ("bw_err_pct", abs(error)),
        ("rlm", levels["rlm"]),
        ("bw_transistor_mhz", measured["bw_mhz"]),
        ("bw_model_mhz", response["bw_mhz"]),
        ("follower_bw_mhz", measured["follower_bw_mhz"]),
        ("rt_transistor_db", 20 * math.log10(params["rt"])),
        ("rt_model_db", response["rt_db"]),
        ("lowend_err_db", low_end),
        ("eye_model_mv", 1e3 * levels["openings"].min()),
        ("thd_transistor_pct", measured["thd"]["thd"]),
        ("thd_model_pct", distortion["thd"]),
        ("thd_ratio", distortion["thd"] / measured["thd"]["thd"]),
        ("im3_lower_transistor_dbc", im3["im3_lower_dbc"][0]),
        ("im3_upper_transistor_dbc", im3["im3_upper_dbc"][0]),
        ("im3_lower_model_dbc", im3["im3_lower_dbc"][1]),
        ("im3_upper_model_dbc", im3["im3_upper_dbc"][1]),
        ("im3_err_db", im3_error),
        ("irn_transistor_ua", measured["irn_ua"]),
        ("irn_model_ua", response["irn_ua"]),
        ("irn_err_pct", noise_error),
        ("droop_transistor_pct", measured["droop_pct"]),
        ("droop_model_pct", square["droop_pct"]),
        ("droop_diff_pct", square["droop_pct"] - measured["droop_pct"]),
        ("gin_ms", params["gin"] * 1e3),
        ("gboost_ms", params["gboost"] * 1e3),
        ("fboost_mhz", params["fboost"] / 1e6),
        ("gcouple_ms", params["gcouple"] * 1e3),
        ("fcouple_khz", params["fcouple"] / 1e3),
        ("cin_ff", params["cin"] * 1e15),
        ("ccore_ff", params["ccore"] * 1e15),
        ("rcore_ohm", params["rcore"]),
        ("drise_pct", 100 * params["drise"]),
        ("frise_khz", params["frise"] / 1e3),
        ("drise2_pct", 100 * params["drise2"]),
        ("frise2_mhz", params["frise2"] / 1e6),
        ("dfall_pct", 100 * params["dfall"]),
        ("ffall_mhz", params["ffall"] / 1e6),
        ("fcore_mhz", params["fcore"] / 1e6),
        ("qcore", params["qcore"]),
        ("fcore3_mhz", params["fcore3"] / 1e6),
        ("afollow", params["afollow"]),
        ("ffollow_mhz", params["ffollow"] / 1e6),
        ("ffollowz_mhz", params["ffollowz"] / 1e6),
        ("a2_per_v", params["a2"]),
        ("a3_per_v2", params["a3"]),
        ("k2_per_a", params["k2"]),
        ("k3_per_a2", params["k3"]),
        ("floop_khz", params["floop"] / 1e3),
        ("ffilter_khz", params["ffilter"] / 1e3),
        ("ffilter2_khz", params["ffilter2"] / 1e3),
        ("noise_white_pa", math.sqrt(params["sw"]) * 1e12),
        ("noise_slope", params["af"]),
        ("noise_servo_pa", math.sqrt(params["sservo"]) * 1e12),
        ("noise_servo_mhz", params["fservo"] / 1e6),
        ("noise_voltage_nv", math.sqrt(params["sv"]) * 1e9),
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
