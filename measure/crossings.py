#!/usr/bin/env python3
# Block testbenches at the crossing corners

import argparse
import concurrent.futures
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = Path("build/crossings")
CONFIG = SCRATCH / "blocks.toml"
CROSSINGS = Path("signoff/crossings.toml")
PROJECT = Path("signoff/probalun.toml")
ROW_FILES = [Path("signoff/probalun.limits.toml"), PROJECT, CROSSINGS]
OUTPUT = Path("doc/crossings.md")
PHOTOCURRENTS = ["iph=0,300e-6"]


class Block:
    def __init__(self, name, bench, options, required, held=""):
        self.name = name
        self.bench = bench
        self.options = options
        self.required = required
        self.held = held


# The shortest testbench of each block; ac's own rows in crossings.toml set its photocurrents
BLOCKS = [
    Block("core and buffer", "ac", [], ["rt_db", "bw_mhz", "peak_db", "xn_xp_ratio", "flat_dev_db", "low_corner_khz"]),
    Block("low end", "lf_droop", [], ["droop_pct", "droop_high_pct", "droop_low_pct"],
          "1 MHz square wave, 400 uA pp on 200 uA"),
    Block("core linearity", "thd", [], ["thd_pct", "thd_xp_pct", "thd_xn_pct"], "400 uA pp at 100 MHz on 200 uA"),
    Block("DC loop", "offset", ["--samples", "0", "--at", *PHOTOCURRENTS],
          ["vos_mv", "i1_ua", "integrator_v"]),
    Block("DC loop", "dcloop", ["--at", *PHOTOCURRENTS], ["pm_deg", "crossover_hz"]),
    Block("common-mode servo", "servoloop", ["--at", *PHOTOCURRENTS], ["pm_deg", "crossover_hz"]),
    Block("injector", "leak", [], ["leak_na"], "injector alone"),
    Block("whole-circuit supply", "power", [], ["p_mw"], "0 uA"),
    # margins reads vds and vdsat of named devices, which only the schematic keeps
    Block("headroom", "margins", ["--schematic"],
          ["margin_m1_mv", "margin_m2_mv", "margin_m2c_mv", "margin_mp_mv", "margin_m3_mv", "margin_m3c_mv",
           "margin_followp_mv", "margin_follown_mv", "margin_sinkp_mv", "margin_sinkn_mv", "margin_dcsink_mv"],
          "swept 0 to 400 uA"),
]

RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)(?:,|$)")


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def quoted(text):
    # A JSON string is a valid TOML basic string
    return json.dumps(text)


def write_config():
    benches = {bench["name"]: bench for bench in read_toml(PROJECT)["bench"]}
    own = {bench["name"] for bench in read_toml(CROSSINGS).get("bench", [])}
    lines = ["# scratch configuration written by measure/crossings.py", f"include = {quoted(str(CROSSINGS))}", ""]

    # Add only the testbenches that the crossings configuration does not hold itself
    for block in BLOCKS:
        if block.bench in own:
            continue
        bench = benches[block.bench]
        lines.append("[[bench]]")
        for key, value in bench.items():
            lines.append(f"{key} = {quoted(value)}")
        lines.append("")
    (ROOT / SCRATCH).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text("\n".join(lines))


def limits():
    rows = {}
    for path in ROW_FILES:
        for row in read_toml(path).get("spec", []):
            if "min" in row or "max" in row:
                rows.setdefault(row["figure"], []).append(row)
    return rows


def condition(pairs):
    if not pairs:
        return ""
    words = []
    for pair in pairs.split():
        name, value = pair.split("=")
        if name == "iph":
            words.append(f"{float(value) * 1e6:g} uA")
        else:
            words.append(pair)
    return ", ".join(words)


def simulate(block, corner):
    folder = SCRATCH / "runs" / f"{block.bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), block.bench, "--corner", corner, *block.options, "--out", str(folder)]
    progress(" ".join(command))
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    results = {}
    problems = []
    for line in completed.stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != block.bench or match.group(2) != corner:
            continue
        where = condition(match.group(3).strip())
        figures = {name: float(value) for name, value in PAIR.findall(match.group(4))}
        missing = [name for name in block.required if name not in figures or not math.isfinite(figures[name])]
        if missing:
            problems.append(f"{block.bench} at {corner} {where}: no value for {', '.join(missing)} "
                            f"({match.group(4).strip()})")
        results[where] = figures
    if completed.returncode != 0 or not results:
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-1:] or ["no output"]
        problems.append(f"{block.bench} at {corner}: signoff sim exited {completed.returncode} ({tail[0]})")
    return results, problems


def judge(value, rows):
    for row in rows:
        if "min" in row and value < row["min"]:
            return False
        if "max" in row and value > row["max"]:
            return False
    return True


def limit_text(rows):
    bounds = set()
    for row in rows:
        if "min" in row and "max" in row:
            bounds.add(f"{row['min']:g} to {row['max']:g}")
        elif "min" in row:
            bounds.add(f">= {row['min']:g}")
        else:
            bounds.add(f"<= {row['max']:g}")
    return "; ".join(sorted(bounds))


def cell(value, rows):
    if value is None:
        return "no value"
    text = f"{value:.4g}"
    if rows and not judge(value, rows):
        return f"**{text}**"
    return text


def revision():
    completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT,
                           capture_output=True, text=True)
    commit = completed.stdout.strip() or "an unknown commit"
    return commit + (" with local changes in cells/ or benches/" if state.stdout.strip() else "")


def write_table(corners, measured, problems):
    rows = limits()
    header = ["Block", "Figure", "Photocurrent", "Limit"] + corners
    lines = [
        "<!-- generated by measure/crossings.py (make crossings); do not edit -->",
        "# Crossing corners",
        "",
        "Each block's shortest testbench was run once at the five crossing corners of "
        f"`{CROSSINGS}`, where the rsil load resistors sit at their extremes. The figures below come "
        f"from `signoff sim {CONFIG} BENCH --corner CORNER` at commit {revision()}: the drawn "
        "blocks (rcg_core, out_buffer and dc_loop) extracted with their capacitances and every other block "
        "as its schematic, except the "
        "margins testbench, which reads the vds and vdsat of named devices and so ran with "
        "`--schematic`. The offset testbench ran with `--samples 0`, so its figures carry no mismatch, "
        "and every testbench ran at the corner's own supply and temperature.",
        "",
        "The limit is the bar of the row in `signoff/` that judges the figure at the CI corners. No "
        "row is checked at the crossings (the power row holds at tt alone), so a figure in bold is a "
        "miss to be mended or listed, not a failed check. A headroom margin below zero means that the "
        "device has left saturation, and no row judges it.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    misses = []
    for block in BLOCKS:
        wheres = []
        names = []
        for corner in corners:
            for where, figures in measured.get((block.bench, corner), {}).items():
                if where not in wheres:
                    wheres.append(where)
                for name in figures:
                    if name not in names:
                        names.append(name)
        for name in block.required + [name for name in names if name not in block.required]:
            figure = f"{block.bench}.{name}"
            judged = rows.get(figure, [])
            for where in wheres or [""]:
                values = []
                for corner in corners:
                    value = measured.get((block.bench, corner), {}).get(where, {}).get(name)
                    values.append(cell(value, judged))
                    if value is not None and judged and not judge(value, judged):
                        misses.append(f"{figure} = {value:.4g} at {corner} {where}".strip())
                    if value is not None and name.startswith("margin_") and value < 0:
                        misses.append(f"{figure} = {value:.4g} at {corner}, below zero")
                limit = limit_text(judged) if judged else ""
                lines.append("| " + " | ".join([block.name, f"`{figure}`", where or block.held, limit] + values)
                             + " |")
    lines.append("")
    if misses:
        lines.append("These figures miss their limit or lie below zero:")
        lines.append("")
        lines.extend(f"- {miss}" for miss in misses)
    else:
        lines.append("Every judged figure meets its limit, and every margin lies above zero.")
    if problems:
        lines.append("")
        lines.append("These runs gave no figure:")
        lines.append("")
        lines.extend(f"- {problem}" for problem in problems)
    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="run only these crossing corners")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        progress(f"error: --jobs {arguments.jobs} must be at least 1")
        return 1

    corners = [corner["name"] for corner in read_toml(CROSSINGS)["corner"]]
    if arguments.corner:
        unknown = sorted(set(arguments.corner) - set(corners))
        if unknown:
            progress(f"error: no crossing corner {', '.join(unknown)}")
            return 1
        corners = [corner for corner in corners if corner in arguments.corner]

    # Write the scratch configuration
    write_config()
    progress(f"wrote {CONFIG}")

    # Run every block at every corner, each run in its own folder
    measured = {}
    problems = []
    cases = [(block, corner) for block in BLOCKS for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda case: simulate(*case), cases))
    for (block, corner), (results, failed) in zip(cases, outcomes):
        measured[(block.bench, corner)] = results
        problems.extend(failed)
        for failure in failed:
            progress(f"error: {failure}")

    # Write the table
    misses = write_table(corners, measured, problems)
    progress(f"wrote {OUTPUT}: {len(misses)} misses, {len(problems)} runs without figures")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
