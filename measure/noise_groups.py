#!/usr/bin/env python3
# Device noise grouped by block, from an ngspice ASCII rawfile

import re
import sys

import numpy as np

import cli

# Each device lands in the first group whose pattern matches its instance path
GROUPS = [
    ("m1", r"xcore\.xm1\."),
    ("pmos", r"xcore\.x(mp|rbp[np])\."),
    ("fold_sink", r"xcore\.xm3\."),
    ("rd", r"xcore\.xrd[13][a-d]\."),
    ("cascode", r"xcore\.xm3c\."),
    ("booster", r"xcore\."),
    ("sink", r"xloop\.x(sink|rsink)\."),
    ("loop", r"xloop\."),
    ("servo", r"xcorebias\.xs"),
    ("bias", r"x(core)?bias\."),
    ("buffer", r"xbuffer\."),
    ("injector", r"xinjector\."),
]


def read_raw(path):
    lines = cli.read_lines(path)

    # Read the header
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise cli.MeasureError(f"{path}: no rawfile header with variable and point counts") from None
    if "real" not in header.get("Flags", ""):
        raise cli.MeasureError(f"{path}: expected real data (a noise1 plot), found flags '{header.get('Flags')}'")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise cli.MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise cli.MeasureError(f"{path}: no 'Values:' section after {count} variables")

    # Read the values, one point after the other
    numbers = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise cli.MeasureError(f"{path}: value '{fields[-1]}' is not a number") from None
    if len(numbers) != count * points:
        raise cli.MeasureError(f"{path}: {len(numbers)} values, {count} x {points} were expected")
    data = np.array(numbers).reshape(points, count)
    if not np.isfinite(data).all():
        raise cli.MeasureError(f"{path}: NaN or infinite value in the data")
    return dict(zip(names, data.T))


def core_label(model, nets):
    """Name the group of one extracted rcg_core device from the nets it joins."""
    if model.startswith("sg13_lv"):
        drain, gate, source = nets[0], nets[1], nets[2]
        pair = {drain, source}
        if gate == "g1":
            return "m1"
        if gate == "gp" or "gp" in pair:
            return "pmos"
        if gate == "vg3":
            return "fold_sink"
        if gate == "vc":
            return "cascode" if "fold" in pair else "booster"
        return "booster"
    if model == "rsil":
        return "booster" if "d2" in nets[:2] else "rd"
    return "booster"


def loop_label(model, nets):
    """Name the group of one extracted dc_loop device: the input sink and its degeneration, or the rest."""
    return "sink" if "ssrc" in nets[:3] or (model.startswith("sg13_lv") and nets[0] == "in") else "loop"


# Drawn blocks: instance in the top level, and how their extracted devices are grouped
DRAWN = {"rcg_core": ("xcore", core_label), "dc_loop": ("xloop", loop_label)}


def drawn_groups(path):
    """Group the devices of the extracted blocks by the nets they join.

    Extraction renumbers the devices, so the schematic names above no longer apply.
    """
    rules = []
    block = None
    for line in cli.read_lines(path):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            block = fields[1] if len(fields) > 1 and fields[1] in DRAWN else None
            continue
        if fields[0] == ".ends":
            block = None
            continue
        if block is None or not fields[0].startswith("x"):
            continue
        model = next((field for field in fields[1:] if "=" not in field and field.startswith(("sg13", "rsil", "cap"))), "")
        nets = fields[1:fields.index(model)] if model else []
        instance, label = DRAWN[block]
        rules.append((label(model, nets), rf"{instance}\." + re.escape(fields[0]) + r"\."))
    if not rules:
        raise cli.MeasureError(f"{path}: no devices of a drawn block found")
    return rules


def group(vectors, groups=GROUPS):
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise cli.MeasureError("the rawfile holds no frequency or onoise_spectrum vector")

    # Keep device totals only, not their named parts
    devices = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in devices
              if not any(name != other and name.startswith(other + "_") for other in devices)]
    if not totals:
        raise cli.MeasureError("the rawfile holds no per-device noise (the .noise line needs its summary argument)")

    power = {name: np.zeros_like(vectors["frequency"]) for name, _ in GROUPS}
    power["rest"] = np.zeros_like(vectors["frequency"])
    for name in totals:
        label = next((label for label, pattern in groups if re.search(pattern, name)), "rest")
        power[label] += vectors[name] ** 2

    # The groups must account for the whole spectrum
    whole = vectors["onoise_spectrum"] ** 2
    summed = sum(power.values())
    error = np.max(np.abs(summed - whole) / np.maximum(whole, 1e-300))
    if error > 0.01:
        raise cli.MeasureError(f"the device densities miss the total by {100 * error:.2g} %")
    return vectors["frequency"], vectors["onoise_spectrum"], {name: np.sqrt(value) for name, value in power.items()}


def main(argv):
    parser = cli.Parser(prog="noise_groups.py", description="Group device noise densities by block.")
    parser.add_argument("rawfile")
    parser.add_argument("output")
    parser.add_argument("--netlist", help="the run's cell netlist, to group the extracted blocks' devices by their nets")
    args = parser.parse_args(argv)

    vectors = read_raw(args.rawfile)
    rules = GROUPS
    if args.netlist and any(re.search(r"x(core|loop)\.x\d+\.", name) for name in vectors):
        rules = drawn_groups(args.netlist) + GROUPS
        cli.progress("noise_groups", f"{args.netlist}: {len(rules) - len(GROUPS)} extracted devices grouped by their nets")
    frequency, total, groups = group(vectors, rules)
    cli.progress("noise_groups", f"{args.rawfile}: {frequency.size} points, {len(groups)} groups")

    # Write a wrdata-style table
    names = ["frequency", "onoise_spectrum", *groups]
    columns = [frequency, total, *groups.values()]
    with open(args.output, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return []


if __name__ == "__main__":
    cli.run(main)
