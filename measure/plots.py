#!/usr/bin/env python3
# Datasheet curves

import concurrent.futures
import subprocess
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import ac
import cli
import droop
import eye
import line
import noise
import pam4
import thd
import wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/probalun.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NETLIST = "drawn rcg_core, out_buffer and dc_loop extracted, other blocks schematic"
SOURCES = ("cells", "benches", "layout", "signoff")

# Longest runs first, so two lanes finish together
RUNS = [("testmode", corner) for corner in CORNERS] + [("pam4", "tt")] + \
       [("lf_droop", corner) for corner in CORNERS] + \
       [("ac", corner) for corner in CORNERS] + [("thd", "tt"), ("noise", "tt")]

# Files each testbench writes for the figures, in every run folder of the bench
DATA = {
    "ac": ["ac.txt"],
    "lf_droop": ["droop.txt"],
    "thd": ["thd.txt"],
    "noise": ["noise.txt", "rt.txt"],
    "pam4": ["pam4.txt"],
    "testmode": ["tm_0.txt", "tm_25.txt", "tm_50.txt", "tm_100.txt"],
}

NOISE_GROUPS = ("m1", "pmos", "fold_sink", "booster", "rd", "sink", "loop", "servo", "bias")
TESTMODE_RATES = (0.0, 25e6, 50e6, 100e6)
TESTMODE_SKIP = 300e-9
PAM4_BAUD = 1e9
PAM4_START = 20e-9
DROOP_PERIOD = 1e-6
DROOP_FIRST_RISE = 100e-9


def stamp():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise cli.MeasureError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True)
    commit = head.stdout.strip()
    return commit + " with local changes" if changed.stdout.strip() else commit


def command(bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0"


def simulate(bench, corner, build, commit):
    folder = build / f"{bench}_{corner}"
    log = build / f"{bench}_{corner}.log"
    (folder / "commit").unlink(missing_ok=True)
    cli.progress("plots", f"running {command(bench, corner)}")

    # One core a run, and a folder of its own so that runs of one bench never collide
    arguments = command(bench, corner).split() + ["-j", "1", "--out", str(folder)]
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run(arguments, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    # Accept a run by its data, because signoff sim also exits with 1 when a row is missed
    points = sorted((folder / "spec" / bench).glob(f"{corner}*"))
    missing = [str(point / name) for point in points for name in DATA[bench] if not (point / name).is_file()]
    if not points or missing:
        held = ", ".join(missing) or f"no run folder under {folder / 'spec' / bench}"
        raise cli.MeasureError(f"{command(bench, corner)} wrote no data ({held}), exit {result.returncode}; "
                               f"see {log}")
    (folder / "commit").write_text(commit + "\n", encoding="ascii")
    cli.progress("plots", f"{bench} at {corner} done")


def collect(build, reuse, jobs):
    commit = stamp()
    build.mkdir(parents=True, exist_ok=True)
    missing = []
    for bench, corner in RUNS:
        kept = build / f"{bench}_{corner}" / "commit"
        if reuse and kept.exists():
            cli.progress("plots", f"reusing {bench} at {corner}, run at commit {kept.read_text().strip()}")
        else:
            missing.append((bench, corner))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, bench, corner, build, commit) for bench, corner in missing]
        for future in futures:
            future.result()

    # Every figure names the commit its runs were made at
    commits = {(build / f"{bench}_{corner}" / "commit").read_text().strip() for bench, corner in RUNS}
    return ", ".join(sorted(commits))


def run_folder(build, bench, corner, point=None):
    pattern = f"{corner}_{point}" if point else corner
    folder = build / f"{bench}_{corner}" / "spec" / bench / pattern
    if not folder.is_dir():
        raise cli.MeasureError(f"{folder} is missing; run without --reuse")
    return folder


def caption(figure, text, commit):
    words = textwrap.fill(f"{text}, {NETLIST}, commit {commit}. Drawn by measure/plots.py (make plots).", 118)
    figure.text(0.01, 0.01, words, fontsize=6.5, color="0.3", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    cli.progress("plots", f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


def draw_transimpedance(build, doc, commit):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)

    # Plot every corner at both photocurrents
    for corner in CORNERS:
        for point, style, label in (("iph_0.0", "-", "0 uA"), ("iph_0.0003", "--", "300 uA")):
            table = wrdata.read(run_folder(build, "ac", corner, point) / "ac.txt")
            magnitude = np.abs(table.column("z"))
            result = ac.analyse(table.scale, magnitude, 10e6)
            low = ac.low_end(table.scale, magnitude, 10e6, 1e5, 1e8)
            axes.semilogx(table.scale, 20 * np.log10(magnitude), style, color=COLOURS[corner], linewidth=1.2,
                          label=f"{corner}, {label}: {result['rt_db']:.2f} dBOhm, {low['low_corner_khz']:.1f} kHz "
                                f"to {result['bw_mhz']:.0f} MHz, flat within {low['flat_dev_db']:.2f} dB")

    # Mark the limits
    axes.axhline(60, color="0.4", linestyle=":", linewidth=1)
    axes.axvline(600e6, color="0.4", linestyle=":", linewidth=1)
    axes.text(2e6, 58.6, "60 dBOhm", fontsize=7, color="0.3")
    axes.text(630e6, 36, "600 MHz", fontsize=7, color="0.3")

    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(35, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|v(outp) - v(outn)| / Iph (dBOhm)")
    axes.set_title("Differential transimpedance", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    caption(figure, f"{command('ac', 'C')} at C = tt, ss_cold and ff_hot", commit)
    save(figure, doc / "transimpedance.png")


def draw_droop(build, doc, commit):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)

    # Plot the two runs that the droop is read on, from the falling edge before the last rise
    for corner in CORNERS:
        table = wrdata.read(run_folder(build, "lf_droop", corner) / "droop.txt")
        values = table.real("vdiff")
        result = droop.droop(table.scale, values, DROOP_PERIOD, DROOP_FIRST_RISE, 15e-9, 490e-9)
        window = (table.scale >= result["fall"] - 50e-9) & (table.scale <= result["fall"] + DROOP_PERIOD)
        axes.plot((table.scale[window] - result["fall"]) * 1e9, values[window] * 1e3, color=COLOURS[corner],
                  linewidth=1.2, label=f"{corner}: droop {result['droop_high_pct']:+.2f} % high, "
                                       f"{result['droop_low_pct']:+.2f} % low")

    # Mark the measured span of each run
    for start in (15, 490, 515, 990):
        axes.axvline(start, color="0.6", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time after the falling edge before the last rise (ns)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.set_title("1 MHz square wave, 400 uA pp on 200 uA DC", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    caption(figure, f"{command('lf_droop', 'C')} at C = tt, ss_cold and ff_hot, the last low and high runs of 8 us", commit)
    save(figure, doc / "lf_droop.png")


def draw_thd(build, doc, commit):
    table = wrdata.read(run_folder(build, "thd", "tt") / "thd.txt")
    vectors = (("vdiff", "differential", "tab:blue"), ("xp", "xp", "tab:green"), ("xn", "xn", "tab:red"))
    orders = np.array(list(thd.HARMONICS))
    floor = -100

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.25)

    # Bars of each harmonic relative to the fundamental
    width = 0.26
    for index, (name, label, colour) in enumerate(vectors):
        ratio = thd.harmonics(table.scale, table.real(name), 100e6, 10)
        total = thd.distortion(table.scale, table.real(name), 100e6, 10)["thd"]
        level = np.array([20 * np.log10(max(ratio[order], 1e-12)) for order in orders])
        axes.bar(orders + (index - 1) * width, level - floor, width, bottom=floor, color=colour,
                 label=f"{label}: THD {total:.2f} %")

    axes.axhline(20 * np.log10(0.02), color="0.4", linestyle=":", linewidth=1)
    axes.text(8.6, 20 * np.log10(0.02) + 1.5, "2 %", fontsize=7, color="0.3")
    axes.set_xticks(orders)
    axes.set_ylim(floor, 0)
    axes.set_xlabel("harmonic order (x 100 MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Harmonics at tt, 400 uA pp at 100 MHz on 200 uA DC", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    caption(figure, f"{command('thd', 'tt')}, last 10 periods", commit)
    save(figure, doc / "thd_spectrum.png")


def draw_noise(build, doc, commit):
    folder = run_folder(build, "noise", "tt")
    table = wrdata.read(folder / "noise.txt")
    held = wrdata.read(folder / "rt.txt")
    rt = float(np.abs(held.column(held.names()[-1]))[0])
    frequency = table.scale

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.11, right=0.80, top=0.92, bottom=0.24)

    # Refer the total and each group to the input through the midband transimpedance
    total = table.real("onoise_spectrum")
    irn = np.sqrt(noise.band_power(frequency, total, 1e5, 1e9)) / rt
    axes.loglog(frequency, total / rt * 1e12, color="black", linewidth=1.8,
                label=f"total\n{irn * 1e6:.3f} uA rms")
    for index, name in enumerate(NOISE_GROUPS):
        density = table.real(name)
        share = np.sqrt(noise.band_power(frequency, density, 1e5, 1e9)) / rt
        axes.loglog(frequency, density / rt * 1e12, color=f"C{index}", linewidth=1,
                    label=f"{name}: {share * 1e6:.3f}")

    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise / midband Zt (pA/rtHz)")
    axes.set_title(f"Input-referred noise at tt, 300 uA DC (Zt = {20 * np.log10(rt):.2f} dBOhm)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0),
                title="0.1 to 1000 MHz,\nuA rms", title_fontsize=6.5)
    caption(figure, command("noise", "tt"), commit)
    save(figure, doc / "noise_density.png")


def draw_eye(build, doc, commit):
    table = wrdata.read(run_folder(build, "pam4", "tt") / "pam4.txt")
    symbols = pam4.read_symbols(str(ROOT / "benches" / "pam4_prbs7.sym"))
    time = table.scale
    values = table.real("vdiff")

    # Take the sampling delay and polarity that the eye row uses
    result = eye.eyes(time, values, symbols, PAM4_BAUD, PAM4_START)
    if result["inverted"]:
        values = -values
    ui = 1 / PAM4_BAUD
    offsets = np.linspace(-ui, ui, 129)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)

    # Fold two UI around each sampling instant
    for index in range(result["symbols"]):
        moment = PAM4_START + index * ui + result["delay"]
        if moment - ui < time[0] or moment + ui > time[-1]:
            continue
        trace = np.interp(moment + offsets, time, values)
        axes.plot(offsets / ui, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.25)

    axes.axvline(0, color="0.3", linestyle=":", linewidth=1)
    openings = result["openings"] * 1e3
    axes.set_title(f"PAM4 eye at tt, 1 Gbaud PRBS7, openings {openings[0]:.1f}, {openings[1]:.1f}, "
                   f"{openings[2]:.1f} mV", fontsize=10)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.grid(True, linewidth=0.3)
    caption(figure, f"{command('pam4', 'tt')}, {result['symbols']} symbols, "
                    f"sampled {result['delay'] * PAM4_BAUD:.2f} UI after each symbol start", commit)
    save(figure, doc / "pam4_eye.png")


def draw_testmode(build, doc, commit):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.24)
    rates = np.array(TESTMODE_RATES)

    # Average each record as the line row does, then fit
    for corner in CORNERS:
        folder = run_folder(build, "testmode", corner)
        means = []
        for rate in rates:
            table = wrdata.read(folder / f"tm_{rate / 1e6:g}.txt")
            means.append(line.window_mean(table.scale, table.real("vdiff"), rate, TESTMODE_SKIP))
        means = np.array(means)
        error, step = line.fit(rates, means)
        slope, offset = np.polyfit(rates, means, 1)
        span = np.array([0, rates.max()])
        axes.plot(rates / 1e6, means * 1e3, "o", color=COLOURS[corner], markersize=5,
                  label=f"{corner}: step {step * 1e3:.2f} mV, line error {error:.2f} %")
        axes.plot(span / 1e6, (slope * span + offset) * 1e3, "-", color=COLOURS[corner], linewidth=1)

    axes.set_xlim(-5, 105)
    axes.set_xticks(rates / 1e6)
    axes.set_xlabel("tester clock (MHz)")
    axes.set_ylabel("mean v(outp) - v(outn) (mV)")
    axes.set_title("Test mode: mean output and its least-squares line", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    caption(figure, f"{command('testmode', 'C')} at C = tt, ss_cold and ff_hot, mean over whole clock "
                    f"periods after {TESTMODE_SKIP * 1e9:.0f} ns", commit)
    save(figure, doc / "testmode_line.png")


def main(argv):
    parser = cli.Parser(prog="plots.py", description="Run the datasheet's testbenches and draw its curves.")
    parser.add_argument("--build", default="build/plots", help="folder for the runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    parser.add_argument("--reuse", action="store_true", help="keep runs already in the build folder")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise cli.MeasureError(f"--jobs {args.jobs} must be at least 1")

    build = ROOT / args.build
    doc = ROOT / args.doc
    commit = collect(build, args.reuse, args.jobs)

    # Draw every figure
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 10})
    draw_transimpedance(build, doc, commit)
    draw_droop(build, doc, commit)
    draw_thd(build, doc, commit)
    draw_noise(build, doc, commit)
    draw_eye(build, doc, commit)
    draw_testmode(build, doc, commit)
    return []


if __name__ == "__main__":
    cli.run(main)
