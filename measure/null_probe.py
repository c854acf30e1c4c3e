#!/usr/bin/env python3
# Null of the balun's second harmonic from a quasi-static sweep

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import cli
import wrdata

FREQUENCY = 10e6
PERIODS = 2
PEAK = 200e-6
BIAS_LINE = re.compile(r"^bias (\S+) ip_ua (\S+) gmid (\S+)$")

ROOT = Path(__file__).resolve().parent.parent
CORNERS = """
# the skewed corners, where the N-to-P ratio of gm/Id moves
[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
"""
BENCH = """
[[bench]]
name = "null_probe"
deck = "benches/null_probe.sp"
post = "python3 measure/null_probe.py fit $SIGNOFF_DIR --width 60"
"""


def terms(photocurrent, values):
    """Signed HD2 and HD3 (%) and the fundamental of values against a sine photocurrent."""
    swing = np.ptp(photocurrent)
    if swing <= 0:
        raise cli.MeasureError("the photocurrent does not move")
    u = (photocurrent - (photocurrent.max() + photocurrent.min()) / 2) / (swing / 2)

    # Fit a cubic, then turn its terms into the harmonics of a full-scale sine
    c = np.polynomial.polynomial.polyfit(u, values, 3)
    fundamental = c[1] + 0.75 * c[3]
    if abs(fundamental) < 1e-12:
        raise cli.MeasureError("no fundamental in the record")
    return fundamental, 100 * c[2] / 2 / fundamental, 100 * c[3] / 4 / fundamental


def record(path):
    table = wrdata.read(path)
    time = table.scale
    period = 1 / FREQUENCY
    if time[-1] - time[0] < (PERIODS + 0.5) * period:
        raise cli.MeasureError(f"{path}: the record holds fewer than {PERIODS} periods after its lead-in")
    keep = time >= time[-1] - PERIODS * period * (1 + 1e-9)
    photocurrent = PEAK + PEAK * np.sin(2 * np.pi * FREQUENCY * time[keep])
    xp = table.column("xp")[keep]
    xn = table.column("xn")[keep]
    return photocurrent, xp, xn


def null(density, hd2):
    """Density where hd2 crosses zero, by linear interpolation; None if it never does."""
    order = np.argsort(density)
    density, hd2 = np.asarray(density)[order], np.asarray(hd2)[order]
    for k in range(len(hd2) - 1):
        if hd2[k] == 0:
            return density[k]
        if hd2[k] * hd2[k + 1] < 0:
            return density[k] - hd2[k] * (density[k + 1] - density[k]) / (hd2[k + 1] - hd2[k])
    return None


def fit(folder, width):
    folder = Path(folder)
    biases = {}
    for line in cli.read_lines(folder / "run.log"):
        match = BIAS_LINE.match(line.strip())
        if match:
            biases[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not biases:
        raise cli.MeasureError(f"{folder}/run.log: no bias steps")

    # Fit every step
    rows = []
    for scale, (current, gmid) in biases.items():
        photocurrent, xp, xn = record(folder / f"null_{scale}.txt")
        p = terms(photocurrent, xp)
        n = terms(photocurrent, xn)
        d = terms(photocurrent, xp - xn)
        rows.append((float(scale), current, current / width, gmid, -n[0] / p[0], p[1], n[1], d[1], d[2]))
    rows.sort(key=lambda row: row[2])
    cli.progress("null_probe", f"{folder}: {len(rows)} bias steps fitted")
    print("bias  Ip(uA)  uA/um  gm/Id  xn/xp  HD2 xp  HD2 xn  HD2 diff  HD3 diff (%)", file=sys.stderr)
    for row in rows:
        print("{:4.2f}  {:6.0f}  {:5.2f}  {:5.2f}  {:5.3f}  {:+6.3f}  {:+6.3f}  {:+8.3f}  {:+8.3f}".format(*row),
              file=sys.stderr)

    figures = []
    for index, row in enumerate(rows):
        for name, value in zip(("ip_ua", "density", "gmid", "ratio", "hd2_xp", "hd2_xn", "hd2_diff", "hd3_diff"), row[1:]):
            figures.append((f"{name}_{index}", value))
    densities = [row[2] for row in rows]
    hd2 = [row[7] for row in rows]
    crossing = null(densities, hd2)
    if crossing is None:
        cli.progress("null_probe", "the differential HD2 does not cross zero over the steps")
    else:
        figures.append(("null_density", crossing))
    best = min(rows, key=lambda row: abs(row[7]))
    figures += [("min_hd2_diff", best[7]), ("min_density", best[2])]
    return figures


def run(corner, schematic=True):
    # Write the scratch configuration
    text = ["# scratch configuration written by measure/null_probe.py",
            'include = "signoff/probalun.toml"', CORNERS, BENCH]
    # Give each corner its own configuration, so runs at several corners can go at once
    config = Path(f"build/null/probe_{corner}.toml")
    (ROOT / config).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text("\n".join(text))

    # The probe alters the replica diode by name, which only the schematic keeps
    command = ["signoff", "sim", str(config), "null_probe", "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    cli.progress("null_probe", " ".join(command))
    completed = subprocess.run(command, cwd=ROOT)

    # Show the fitted table from the post step's log
    log = ROOT / f"build/signoff/probe_{corner}.sim.null_probe/spec/null_probe/{corner}/post.log"
    if log.exists():
        print(log.read_text(), end="")
    return completed.returncode


def main(argv):
    parser = cli.Parser(prog="null_probe.py", description="Quasi-static null probe of the PMOS balun device.")
    sub = parser.add_subparsers(dest="action", required=True)
    fit_parser = sub.add_parser("fit")
    fit_parser.add_argument("folder")
    fit_parser.add_argument("--width", type=float, required=True, help="the PMOS's width in um")
    run_parser = sub.add_parser("run")
    run_parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    if args.action == "run":
        status = run(args.corner)
        if status:
            raise cli.MeasureError(f"signoff sim exited {status}")
        return []
    return fit(args.folder, args.width)


if __name__ == "__main__":
    cli.run(main)
