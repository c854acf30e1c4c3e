# dc_loop layout

import os
import sys

import klayout.db as db

# KLayout's -r runner leaves sys.argv to itself, so the output path may also come from the environment.
OUT = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else os.environ.get("LAYOUT_GDS", "build/gds/dc_loop.gds")

# Load the kit's PCells
# KLayout's own runner loads SG13_dev at start, but a bare Python interpreter must import it.
if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
    kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    technology = db.Technology.create_technology("sg13g2") if not db.Technology.has_technology("sg13g2") else db.Technology.technology_by_name("sg13g2")
    technology.load(os.path.join(kit, "tech", "sg13g2.lyt"))
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
        raise SystemExit(f"dc_loop: the SG13_dev PCells did not load from {kit}")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dc_loop")

# Set the device sizes
MILLER_SIDE = 45.5               # eight units, the area of XCM1 and XCM2 (2 x 91 x 91 um)
FILTER_SIDE = 36.5               # four units, the area of XCF (73 x 73 um)
INPUT_SIDE = 13.0                # four units, the area of XCIN (26 x 26 um)
STRIP = 71.43                    # every 0.5 um rsil strip, a fifth of XRREF
STRIP_PITCH = 0.9
CHAINS = (("xrc", 22, "cs", "vss"), ("xrref", 5, "gsrc", "vss"))
CHAIN_X = 62.5                   # XRC's first strip
# XRZ and XRF as single rppd strips: name, l, centre, upper and lower nets
RPPD = (("xrz", 67.24, 32.0, "vint", "vz"), ("xrf", 57.59, 87.2, "gref", "gate"))
SINK_STRIP = 71.5                # XRSINK as two 10 um wide strips
UNIT_GAP = 2.0

# Name the GDS layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "extblock": (111, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
LABEL_PURPOSE = 25
PIN_PURPOSE = 2


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, metal, x1, y1, x2, y2):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, PIN_PURPOSE)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"dc_loop: the PCell {pcell} of SG13_dev did not load; check KLAYOUT_PATH")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


# Draw via arrays
def via_fill(via, x1, y1, x2, y2):
    """Fill a box with a via array; the box is where via edges may go."""
    size, space = (0.42, 0.42) if via == "topvia1" else (0.19, 0.29)
    count_x = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    count_y = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            vx, vy = start_x + i * (size + space), start_y + j * (size + space)
            box(via, vx, vy, vx + size, vy + size)


def stack(low, high, x1, y1, x2, y2):
    """Metal on every level from low to high over the box, with vias between them."""
    for level in range(low, high + 1):
        box(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        margin = 0.42 if level == 5 else 0.06
        via_fill(VIAS[level - 1], x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def point(low, high, x, y, half=0.25):
    stack(low, high, x - half, y - half, x + half, y + half)


def top_via(x1, y1, x2, y2):
    """Metal5 and TopMetal1 over the box, with TopVia1 between them."""
    box("metal5", x1, y1, x2, y2)
    box("topmetal1", x1, y1, x2, y2)
    via_fill("topvia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42)


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def ntap(x1, y1, x2, y2):
    place("ntap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def mim(width, height, x, y):
    """Place a cap_cmim with its MIM at (x, y); return the MIM box and its TopMetal1 plate."""
    cell = place("cmim", {"w": f"{width:g}u", "l": f"{height:g}u"}, x, y)
    plate = cell.dbbox_per_layer(layer("topmetal1")).moved(x, y)
    return (x, y, x + width, y + height), (plate.left, plate.bottom, plate.right, plate.top)


def mim_array(side, columns, rows, x, y):
    """A tiled capacitor: Metal5 joined under the gaps, TopMetal1 joined across them; return its outline."""
    pitch = side + UNIT_GAP
    for i in range(columns):
        for j in range(rows):
            mim(side, side, x + i * pitch, y + j * pitch)
    right, upper = x + columns * pitch - UNIT_GAP, y + rows * pitch - UNIT_GAP
    box("metal5", x - 0.6, y - 0.6, right + 0.6, upper + 0.6)
    for i in range(columns - 1):
        gap = x + i * pitch + side
        for j in range(rows):
            box("topmetal1", gap - 2.0, y + j * pitch + 5.0, gap + UNIT_GAP + 2.0, y + j * pitch + side - 5.0)
    for j in range(rows - 1):
        gap = y + j * pitch + side
        for i in range(columns):
            box("topmetal1", x + i * pitch + 5.0, gap - 2.0, x + i * pitch + side - 5.0, gap + UNIT_GAP + 2.0)
    return (x, y, right, upper)


# Draw MOS devices
class Mos:
    """A placed SG13_dev MOS PCell with its diffusion strips and gate fingers in um."""

    def __init__(self, kind, width, length, fingers, x, y):
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        self.x, self.y, self.length = x, y, length
        self.height = width / fingers
        self.top = y + self.height
        self.mid = y + self.height / 2
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.right = x + 0.30 + fingers * pitch


def contacted_gates(device, contacts, below=True):
    """Poly bar along the device's gates beyond its diffusion, below or above it; return the pads' span."""
    edge = device.y if below else device.top

    def band(near, far):
        return (edge - far, edge - near) if below else (edge + near, edge + far)

    half = device.length / 2
    for gx in device.gates:
        box("gatpoly", gx - half, band(0.18, 0.62)[0], gx + half, band(0.18, 0.62)[1])
    low = min(device.gates[0] - half, min(contacts) - 0.15)
    high = max(device.gates[-1] + half, max(contacts) + 0.15)
    box("gatpoly", low, band(0.28, 0.62)[0], high, band(0.28, 0.62)[1])
    y1, y2 = band(0.30, 0.60)
    for cx in contacts:
        box("cont", cx - 0.08, band(0.37, 0.53)[0], cx + 0.08, band(0.37, 0.53)[1])
        box("metal1", cx - 0.155, y1, cx + 0.155, y2)
        box("via1", cx - 0.095, (y1 + y2) / 2 - 0.095, cx + 0.095, (y1 + y2) / 2 + 0.095)
    return (min(contacts) - 0.155, y1, max(contacts) + 0.155, y2)


def dummy_tie(device, below=True):
    """Tie a one-finger dummy's gate and both strips together beyond its diffusion."""
    gate = device.gates[0]
    edge = device.y if below else device.top
    sign = -1 if below else 1
    box("gatpoly", gate - device.length / 2, edge + sign * 0.18, gate + device.length / 2, edge + sign * 0.62)
    box("cont", gate - 0.08, edge + sign * 0.37, gate + 0.08, edge + sign * 0.53)
    for strip in device.strips:
        box("metal1", strip - 0.08, edge, strip + 0.08, edge + sign * 0.58)
    box("metal1", device.strips[0] - 0.08, edge + sign * 0.32, device.strips[1] + 0.08, edge + sign * 0.58)


# Collect the terminals of each routing channel
# Every terminal drops to its net's Metal3 track: gates on Metal2, strips on Metal4, long links on Metal5.
CHANNELS = {"upper": {}, "lower": {}}


def tap(channel, net, x, metal, y_from):
    CHANNELS[channel].setdefault(net, []).append((x, metal, y_from))


def strip_stack(center, y):
    """Via1 to Via3 on a diffusion strip, for a Metal4 drop."""
    box("metal1", center - 0.105, y - 0.2, center + 0.105, y + 0.2)
    box("via1", center - 0.095, y - 0.095, center + 0.095, y + 0.095)
    for metal, via in (("metal2", "via2"), ("metal3", "via3")):
        box(metal, center - 0.15, y - 0.25, center + 0.15, y + 0.25)
        box(via, center - 0.095, y - 0.095, center + 0.095, y + 0.095)


def wire(device, nets, gate, rail, channel, below, gate_contacts=None):
    """Strips on the rail's net go to the rail on Metal1; the others and the gate drop to the channel.

    below says that the channel lies below the device, so its gate is contacted there.
    """
    net_rail, rail_y = rail
    for strip, net in zip(device.strips, nets):
        if net == net_rail:
            edge = device.top if below else device.y
            box("metal1", strip - 0.08, edge, strip + 0.08, rail_y)
        else:
            strip_stack(strip, device.mid)
            tap(channel, net, strip, "metal4", device.mid)
    pads = contacted_gates(device, gate_contacts or device.gates, below=below)
    box("metal2", pads[0], pads[1] - 0.04, pads[2], pads[3] + 0.04)
    tap(channel, gate, gate_contacts[0] if gate_contacts else device.gates[0], "metal2", (pads[1] + pads[3]) / 2)


# Set the floorplan
# The Miller array fills the bottom, the resistor bank and XCF and XCIN sit above it, and the
# devices and the sink take the top, whose edge meets the core: in under the sink, vdd along the rest.
MILLER_Y = 0.6
BANK_Y = 97.0
ROW_N_Y = 175.0
VSS_RAIL = (172.4, 173.6)
LOWER_TRACKS = 182.3
PAIR_Y = 193.0
TAIL_RAIL = (197.2, 198.2)
UPPER_TRACKS = 200.0
ROW_V_Y = 206.5
VDD_RAIL = (215.2, 216.6)
TOP = 217.0
TRACK_PITCH = 0.7
VSS_COLUMN = (114.0, 117.0)
SINK_X = 122.0

# Place the Miller capacitor, XCM1 and XCM2 as eight equal units in one array
miller = mim_array(MILLER_SIDE, 4, 2, 1.2, MILLER_Y)

# Place the input capacitor XCIN as four units at the left
cin = mim_array(INPUT_SIDE, 2, 2, 0.8, 139.6)

# Place the sink-gate capacitor XCF as four units under the sink
cf = mim_array(FILTER_SIDE, 2, 2, 119.2, BANK_Y - 0.4)

# Place the rsil bank
# Every strip has the same length, so each resistor is a whole number of strips in series.
bank_x = [CHAIN_X + k * STRIP_PITCH for k in range(sum(chain[1] for chain in CHAINS))]
for center in bank_x:
    place("rsil", {"w": "0.5u", "l": f"{STRIP:g}u"}, center - 0.25, BANK_Y)
box("extblock", bank_x[0] - 0.43, BANK_Y - 0.53, bank_x[-1] + 0.43, BANK_Y + STRIP + 0.53)
bank_top = BANK_Y + STRIP
LOW_PAD = (BANK_Y - 0.7, BANK_Y - 0.07)
HIGH_PAD = (bank_top + 0.07, bank_top + 0.7)
for center in bank_x:
    for y1, y2 in (LOW_PAD, HIGH_PAD):
        box("metal1", center - 0.23, y1, center + 0.23, y2)

# Chain each resistor, linking neighbours at alternate ends
ends = {}
first = 0
for name, count, start, finish in CHAINS:
    for k in range(first, first + count - 1):
        y1, y2 = LOW_PAD if (k - first) % 2 == 0 else HIGH_PAD
        box("metal1", bank_x[k], y1, bank_x[k + 1], y2)
    ends[start] = (bank_x[first], HIGH_PAD)
    ends[finish + ("_" + name if finish == "vss" else "")] = (bank_x[first + count - 1], HIGH_PAD if count % 2 == 0 else LOW_PAD)
    first += count

# Place XRZ and XRF beside the bank, one rppd strip each
for name, length, center, upper, lower in RPPD:
    place("rppd", {"w": "0.5u", "l": f"{length:g}u"}, center - 0.25, BANK_Y)
    ends[upper] = (center, (BANK_Y + length + 0.13, BANK_Y + length + 0.43))
    ends[lower] = (center, (BANK_Y - 0.43, BANK_Y - 0.13))

# Place the lower device row: isolators, the mirror, second stage and control devices
# The mirror XNA (A) and XNB (B) run D A B B A D, each split in two 1 um halves, so both share
# one centroid; the end dummies are shorted to vss.
iso_p = Mos("nmos", 0.15, 6.0, 1, 4.0, ROW_N_Y)
iso_n = Mos("nmos", 0.15, 6.0, 1, 11.5, ROW_N_Y)
mirror = []
x = 20.0
for role in "DABBAD":
    mirror.append((role, Mos("nmos", 1.0, 10.0, 1, x, ROW_N_Y)))
    x = mirror[-1][1].right + 0.21
xn2 = Mos("nmos", 12.0, 4.0, 2, 86.5, ROW_N_Y)
xpark = Mos("nmos", 1.0, 0.13, 1, 96.8, ROW_N_Y)
xinvn = Mos("nmos", 0.5, 0.13, 1, 98.6, ROW_N_Y)
xbnd = Mos("nmos", 2.0, 2.0, 1, 100.6, ROW_N_Y)
xmc = Mos("nmos", 10.0, 1.0, 2, 104.5, ROW_N_Y)
xref = Mos("nmos", 2.0, 1.0, 1, 108.8, ROW_N_Y)
ptap(3.5, VSS_RAIL[0] + 0.1, VSS_COLUMN[0], VSS_RAIL[1] - 0.1)
box("metal1", 3.5, VSS_RAIL[0], VSS_COLUMN[1], VSS_RAIL[1])
box("metal2", 3.5, VSS_RAIL[0], VSS_COLUMN[1], VSS_RAIL[1])
via_fill("via1", 3.6, VSS_RAIL[0] + 0.06, VSS_COLUMN[0] - 0.5, VSS_RAIL[1] - 0.06)
vss_rail = ("vss", VSS_RAIL[1] - 0.3)

# Wire the lower row
for role, device in mirror:
    if role == "D":
        dummy_tie(device, below=True)
        for strip in device.strips:
            box("metal1", strip - 0.08, VSS_RAIL[1] - 0.3, strip + 0.08, device.y)
    else:
        wire(device, ["vss", "da" if role == "A" else "x1"], "da", vss_rail, "lower", below=False)
wire(xn2, ["vss", "vint", "vss"], "x1", vss_rail, "lower", below=False)
wire(xpark, ["vss", "vint"], "test_en", vss_rail, "lower", below=False)
wire(xinvn, ["vss", "test_b"], "test_en", vss_rail, "lower", below=False)
wire(xbnd, ["vss", "bn_loop"], "bn_loop", vss_rail, "lower", below=False)
wire(xmc, ["cs", "cd", "cs"], "vint", vss_rail, "lower", below=False)
wire(xref, ["gsrc", "gref"], "gref", vss_rail, "lower", below=False)

# Wire the isolators, held on by vdd through a poly pad at mid-gate
for device, outside, inside in ((iso_p, "outp", "inp"), (iso_n, "outn", "inn")):
    for strip, net in zip(device.strips, (outside, inside)):
        box("metal1", strip - 0.15, device.y - 0.05, strip + 0.15, device.y + 0.35)
        box("via1", strip - 0.095, device.y + 0.055, strip + 0.095, device.y + 0.245)
        for metal, via in (("metal2", "via2"), ("metal3", "via3")):
            box(metal, strip - 0.15, device.y - 0.1, strip + 0.15, device.y + 0.4)
            box(via, strip - 0.095, device.y + 0.055, strip + 0.095, device.y + 0.245)
        tap("lower", net, strip, "metal4", device.y + 0.15)
    center = device.gates[0]
    box("gatpoly", center - 0.3, device.y + 0.3, center + 0.3, device.y + 0.9)
    box("cont", center - 0.08, device.y + 0.62, center + 0.08, device.y + 0.78)
    box("metal1", center - 0.3, device.y + 0.55, center + 0.3, device.y + 0.85)
    box("via1", center - 0.095, device.y + 0.605, center + 0.095, device.y + 0.795)
    box("metal2", center - 0.3, device.y + 0.55, center + 0.3, device.y + 0.85)
    tap("lower", "vdd", center, "metal2", device.y + 0.7)

# Place the input pair in its own n-well on tail
# XPA (A) and XPB (B) run D A B B A D in 3 um halves, common-centroid; bulk and dummies on tail.
pair = []
x = 28.0
for role in "DABBAD":
    pair.append((role, Mos("pmos", 3.0, 2.0, 1, x, PAIR_Y)))
    x = pair[-1][1].right + 0.21
tail_rail = ("tail", TAIL_RAIL[0] + 0.3)
for role, device in pair:
    if role == "D":
        dummy_tie(device, below=False)
        box("metal1", device.strips[0] - 0.08, device.top + 0.32, device.strips[1] + 0.08, TAIL_RAIL[0] + 0.3)
    else:
        wire(device, ["tail", "da" if role == "A" else "x1"], "inn" if role == "A" else "inp", tail_rail, "lower", below=True)
ntap(pair[0][1].x, TAIL_RAIL[0], pair[-1][1].right, TAIL_RAIL[1])
box("metal1", pair[0][1].x, TAIL_RAIL[0] + 0.03, pair[-1][1].right, TAIL_RAIL[1] - 0.03)
box("nwell", pair[0][1].x - 0.31, PAIR_Y - 0.31, pair[-1][1].right + 0.31, TAIL_RAIL[1] + 0.24)

# Place the upper PMOS row on vdd
xinvp = Mos("pmos", 1.0, 0.13, 1, 5.0, ROW_V_Y)
xtail = Mos("pmos", 1.0, 7.0, 1, 7.0, ROW_V_Y)
xbpd = Mos("pmos", 10.0, 2.0, 10, 16.0, ROW_V_Y)
xp2 = Mos("pmos", 2.0, 2.0, 2, 41.5, ROW_V_Y)
xfix = Mos("pmos", 5.0, 2.0, 5, 48.0, ROW_V_Y)
xtst = Mos("pmos", 3.0, 2.0, 3, 61.5, ROW_V_Y)
xtsw = Mos("pmos", 2.0, 0.13, 1, 70.3, ROW_V_Y)
xmcm = Mos("pmos", 16.0, 2.0, 2, 72.5, ROW_V_Y)
xmcd = Mos("pmos", 32.0, 2.0, 4, 79.0, ROW_V_Y)
ntap(3.5, VDD_RAIL[0] + 0.2, 90.0, VDD_RAIL[1] - 0.2)
box("metal1", 0.0, VDD_RAIL[0], 110.0, VDD_RAIL[1])
box("metal2", 0.0, VDD_RAIL[0], 110.0, VDD_RAIL[1])
via_fill("via1", 0.1, VDD_RAIL[0] + 0.06, 109.9, VDD_RAIL[1] - 0.06)
box("nwell", 3.26, ROW_V_Y - 0.31, 90.24, VDD_RAIL[1] + 0.04)
vdd_rail = ("vdd", VDD_RAIL[0] + 0.3)


def alternate(device, outer, inner):
    return [outer if k % 2 == 0 else inner for k in range(len(device.strips))]


# Wire the upper row
wire(xinvp, ["vdd", "test_b"], "test_en", vdd_rail, "upper", below=True)
wire(xtail, ["vdd", "tail"], "bp_loop", vdd_rail, "upper", below=True)
wire(xbpd, alternate(xbpd, "vdd", "bp_loop"), "bp_loop", vdd_rail, "upper", below=True)
wire(xp2, alternate(xp2, "vdd", "vint"), "bp_loop", vdd_rail, "upper", below=True)
wire(xfix, alternate(xfix, "vdd", "gref"), "bp_loop", vdd_rail, "upper", below=True)
wire(xtst, alternate(xtst, "vdd", "tsrc"), "bp_loop", vdd_rail, "upper", below=True)
wire(xtsw, ["tsrc", "gref"], "test_b", vdd_rail, "upper", below=True)
wire(xmcm, alternate(xmcm, "vdd", "gref"), "cd", vdd_rail, "upper", below=True)
wire(xmcd, alternate(xmcd, "vdd", "cd"), "cd", vdd_rail, "upper", below=True)

# Feed tail from XTAIL to the pair's rail
TAIL_X = 28.6
tap("upper", "tail", TAIL_X, "metal2", TAIL_RAIL[0] + 0.5)
box("metal2", TAIL_X - 0.15, TAIL_RAIL[0] + 0.2, TAIL_X + 0.15, TAIL_RAIL[0] + 0.8)
via_fill("via1", TAIL_X - 0.15, TAIL_RAIL[0] + 0.2, TAIL_X + 0.15, TAIL_RAIL[0] + 0.8)

# Place the sink
# 50 fingers of 2 um, in on the odd strips up to the edge, ssrc on the even strips down
# through the gate pads to its bar. The gate bar is on Metal3, so ssrc passes on Metal2, and a
# substrate tie runs under the whole row.
sink = Mos("nmos", 100.0, 1.0, 50, SINK_X, 212.0)
IN_BAR = (214.8, TOP)
for strip in sink.strips[1::2]:
    box("metal1", strip - 0.13, sink.top, strip + 0.13, IN_BAR[1])
box("metal1", sink.x, IN_BAR[0], sink.right, IN_BAR[1])
stack(1, 3, sink.x, IN_BAR[0], sink.right, IN_BAR[1])
gate_pads = contacted_gates(sink, sink.gates, below=True)
for gx in sink.gates:
    box("metal2", gx - 0.15, gate_pads[1] - 0.1, gx + 0.15, gate_pads[3] + 0.1)
    box("via2", gx - 0.095, (gate_pads[1] + gate_pads[3]) / 2 - 0.095, gx + 0.095, (gate_pads[1] + gate_pads[3]) / 2 + 0.095)
GATE_BAR = (gate_pads[1] - 0.05, gate_pads[3] + 0.05)
box("metal3", sink.x - 3.0, GATE_BAR[0], sink.right, GATE_BAR[1])
SINK_TIE = (209.2, 210.2)
SSRC_BAR = (205.4, 208.4)
ptap(sink.x, SINK_TIE[0], sink.right, SINK_TIE[1])
box("metal1", VSS_COLUMN[0], SINK_TIE[0] + 0.03, sink.right, SINK_TIE[1] - 0.03)
for strip in sink.strips[0::2]:
    box("metal1", strip - 0.105, sink.y + 0.2, strip + 0.105, sink.y + 1.0)
    via_fill("via1", strip - 0.1, sink.y + 0.25, strip + 0.1, sink.y + 0.95)
    box("metal2", strip - 0.2, SSRC_BAR[0], strip + 0.2, sink.y + 1.0)
box("metal2", sink.x - 2.0, SSRC_BAR[0], sink.right, SSRC_BAR[1])
box("metal1", sink.x - 2.0, SSRC_BAR[0], sink.right, SSRC_BAR[1])
via_fill("via1", sink.x - 1.95, SSRC_BAR[0] + 0.05, sink.right - 0.05, SSRC_BAR[1] - 0.05)

# Place XRSINK below, two strips in series linked at their right ends
sink_strips = []
for y in (193.9, 182.0):
    place("rsil", {"w": "10u", "l": f"{SINK_STRIP:g}u"}, SINK_X + SINK_STRIP, y, rotation=90)
    sink_strips.append(y)
right_head = SINK_X + SINK_STRIP + 0.07
left_head = SINK_X - 0.07
stack(1, 2, right_head, sink_strips[1], right_head + 1.5, sink_strips[0] + 10.0)
stack(1, 2, left_head - 1.8, sink_strips[0], left_head, SSRC_BAR[0])
stack(1, 2, VSS_COLUMN[1], sink_strips[1], left_head, sink_strips[1] + 10.0)

# Run vss down the column between the devices and the sink
stack(1, 4, VSS_COLUMN[0], VSS_RAIL[0], VSS_COLUMN[1], TOP)
stack(1, 5, VSS_COLUMN[0], BANK_Y - 1.5, VSS_COLUMN[1], VSS_RAIL[0])

# Tie the bank's vss ends
# XRC ends under the rail; XRREF ends at the bottom, on the bar that also reaches the column.
x_rc, pad = ends["vss_xrc"]
box("metal1", x_rc - 0.23, pad[0], x_rc + 0.23, VSS_RAIL[1])
x_rref, pad = ends["vss_xrref"]
box("metal1", x_rref - 0.23, BANK_Y - 1.5, x_rref + 0.23, pad[1])
box("metal1", x_rref - 0.23, BANK_Y - 1.5, VSS_COLUMN[1], BANK_Y - 0.9)

# Join XCF's lower plate to vss
box("metal5", VSS_COLUMN[0], cf[1], cf[0], cf[1] + 6.0)

# Take the gate from XRF's lower end to XCF, then up to the sink
x_gate, pad = ends["gate"]
stack(1, 5, x_gate - 0.23, pad[0], x_gate + 0.23, pad[1] + 0.6)
top_via(x_gate - 0.85, pad[1] + 0.6, x_gate + 0.85, pad[1] + 2.3)
box("topmetal1", x_gate - 0.85, pad[1] + 0.6, cf[0] + 10.0, pad[1] + 2.3)
GATE_X = sink.x - 2.6
stack(3, 5, GATE_X - 0.4, GATE_BAR[0] - 0.3, GATE_X + 0.4, GATE_BAR[1] + 0.3)
box("topmetal1", GATE_X - 0.9, cf[3] - 4.0, GATE_X + 0.9, GATE_BAR[1] + 0.5)
top_via(GATE_X - 0.9, GATE_BAR[0] - 0.5, GATE_X + 0.9, GATE_BAR[1] + 0.5)

# Take vz from XRZ's end to the Miller array's upper plate
x_vz, pad = ends["vz"]
stack(1, 5, x_vz - 0.23, pad[0] - 0.8, x_vz + 0.23, pad[1])
via_fill("topvia1", x_vz - 0.4, pad[0] - 1.6, x_vz + 0.4, pad[1])
box("metal5", x_vz - 0.6, pad[0] - 1.8, x_vz + 0.6, pad[1] + 0.6)
box("topmetal1", x_vz - 1.0, miller[3] - 6.0, x_vz + 1.0, pad[1] + 0.6)

# Bring the bank's other ends up to the lower channel on Metal5
for net in ("vint", "cs", "gsrc", "gref"):
    x_end, pad = ends[net]
    stack(1, 5, x_end - 0.3, pad[0], x_end + 0.3, pad[1] + 0.2)
    tap("lower", net, x_end, "metal5", pad[1])

# Bring x1 down to the Miller array's lower plate, inp and inn up from XCIN
X1_X = 30.2
box("metal5", X1_X - 0.3, miller[3], X1_X + 0.3, BANK_Y)
tap("lower", "x1", X1_X, "metal5", BANK_Y)
box("topmetal1", 10.0, cin[3] - 4.0, 12.0, cin[3] + 4.0)
stack(4, 5, 10.0, cin[3] + 2.0, 12.0, cin[3] + 4.0)
top_via(10.0, cin[3] + 2.0, 12.0, cin[3] + 4.0)
tap("lower", "inp", iso_p.strips[1], "metal5", cin[3] + 3.0)
box("metal5", 20.0, cin[3], 21.0, cin[3] + 3.0)
tap("lower", "inn", 20.5, "metal5", cin[3] + 3.0)

# Carry the links between the two channels, and the sense inputs and vdd from the top edge
for net, x in (("outp", 1.0), ("outn", 2.2)):
    tap("lower", net, x, "metal5", TOP)
point(2, 5, 3.4, VDD_RAIL[0] + 0.7)
tap("lower", "vdd", 3.4, "metal5", VDD_RAIL[0] + 0.7)
for net, x in (("test_en", 92.0), ("test_b", 93.0), ("vint", 94.0), ("gref", 95.0), ("cd", 96.0)):
    tap("upper", net, x, "metal5", PAIR_Y)
    tap("lower", net, x, "metal5", PAIR_Y)
    box("metal5", x - 0.3, PAIR_Y - 0.3, x + 0.3, PAIR_Y + 0.3)

# Lay the tracks
LOWER = ["gsrc", "vdd", "outp", "outn", "bn_loop", "test_b", "test_en", "cs", "cd", "gref", "vint", "x1", "da", "inp", "inn"]
UPPER = ["cd", "tsrc", "gref", "vint", "tail", "test_b", "test_en", "bp_loop"]
PINS = {"test_en", "bp_loop", "bn_loop"}


def lay(channel, order, base):
    for index, net in enumerate(order):
        y = base + index * TRACK_PITCH
        taps = CHANNELS[channel][net]
        xs = [x for x, metal, y_from in taps]
        left = 0.0 if net in PINS and channel == ("lower" if net == "bn_loop" else "upper") else min(xs) - 0.3
        box("metal3", left, y - 0.15, max(xs) + 0.3, y + 0.15)
        if left == 0.0:
            label(net, "metal3", 0.0, y - 0.15, 0.6, y + 0.15)
        for x, metal, y_from in taps:
            box(metal, x - 0.15, min(y, y_from) - 0.15, x + 0.15, max(y, y_from) + 0.15)
            if metal == "metal2":
                box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            elif metal == "metal4":
                box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            else:
                point(3, 5, x, y)


lay("lower", LOWER, LOWER_TRACKS)
lay("upper", UPPER, UPPER_TRACKS)

# Label the ports
label("in", "metal2", sink.x + 30.0, IN_BAR[0], sink.x + 40.0, IN_BAR[1])
label("vdd", "metal2", 40.0, VDD_RAIL[0], 44.0, VDD_RAIL[1])
label("vss", "metal2", VSS_COLUMN[0], TOP - 1.0, VSS_COLUMN[1], TOP)
label("outp", "metal5", 0.85, TOP - 1.0, 1.15, TOP)
label("outn", "metal5", 2.05, TOP - 1.0, 2.35, TOP)

# Write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"dc_loop: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
