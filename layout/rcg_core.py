# rcg_core layout

import os
import sys

import klayout.db as db

# KLayout's -r runner leaves sys.argv to itself, so the output path may also come from the environment.
OUT = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else os.environ.get("RCG_CORE_GDS", "build/gds/rcg_core.gds")

# Load the kit's PCells
# KLayout's own runner loads SG13_dev at start, but a bare Python interpreter must import it.
if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
    kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    technology = db.Technology.create_technology("sg13g2") if not db.Technology.has_technology("sg13g2") else db.Technology.technology_by_name("sg13g2")
    technology.load(os.path.join(kit, "tech", "sg13g2.lyt"))
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
        raise SystemExit(f"rcg_core: the SG13_dev PCells did not load from {kit}")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rcg_core")

# Name the GDS layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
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
        raise SystemExit(f"rcg_core: the PCell {pcell} of SG13_dev did not load; check KLAYOUT_PATH")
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


# Draw and wire MOS rows
class Mos:
    """A placed SG13_dev MOS PCell with its diffusion strips and gate fingers in um."""

    def __init__(self, kind, width, length, fingers, x, y):
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        self.x, self.y, self.length = x, y, length
        self.height = width / fingers
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.right = x + 0.30 + fingers * pitch


def strip_vias(center, y1, y2):
    """Via1 down a 0.16 um diffusion strip between y1 and y2, widening its Metal1."""
    box("metal1", center - 0.105, y1 + 0.055, center + 0.105, y2 - 0.055)
    count = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.24
    for n in range(count):
        vy = first + n * 0.48
        box("via1", center - 0.095, vy - 0.095, center + 0.095, vy + 0.095)


def source_drain(device, strips, low, metal_bar=True):
    """Tie the given strips on Metal2, low half of the finger or high half; return the bar."""
    y1, y2 = (device.y + 0.25, device.y + 1.23) if low else (device.y + device.height - 1.23, device.y + device.height - 0.25)
    for center in strips:
        strip_vias(center, y1, y2)
    bar = (min(strips) - 0.15, y1, max(strips) + 0.15, y2)
    if metal_bar:
        box("metal2", *bar)
    return bar


def gate_bar(gates, y, length=0.13):
    """Poly bar joining the gate fingers at x = gates below the diffusion at y; return its Metal1 bar.

    The contacts sit between fingers, so the bar ends flush with the outer fingers and a dummy's
    own gate pad can sit one pitch away.
    """
    half = length / 2
    for gx in gates:
        box("gatpoly", gx - half, y - 0.62, gx + half, y - 0.18)
    box("gatpoly", gates[0] - half, y - 0.62, gates[-1] + half, y - 0.28)
    middles = [(a + b) / 2 for a, b in zip(gates, gates[1:])]
    for cx in middles:
        box("cont", cx - 0.08, y - 0.53, cx + 0.08, y - 0.37)
    bar = (middles[0] - 0.13, y - 0.58, middles[-1] + 0.13, y - 0.32)
    box("metal1", *bar)
    return bar


def gate_vias(bar):
    """Via1 along a Metal1 gate bar onto a Metal2 bar of the same extent."""
    x1, y1, x2, y2 = bar
    via_fill("via1", x1 + 0.06, y1 + 0.035, x2 - 0.06, y2 - 0.035)
    box("metal2", x1, y1 - 0.04, x2, y2 + 0.04)


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def ntap(x1, y1, x2, y2):
    place("ntap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def dummy_tie(device, outer, drop=True):
    """Tie a dummy's gate to its outer strip below the diffusion, and run that strip down by 1.9 um to a tie."""
    gate = device.gates[0]
    half = device.length / 2
    box("gatpoly", gate - half, device.y - 0.62, gate + half, device.y - 0.18)
    box("gatpoly", gate - 0.15, device.y - 0.62, gate + 0.15, device.y - 0.28)
    box("cont", gate - 0.08, device.y - 0.53, gate + 0.08, device.y - 0.37)
    box("metal1", min(outer - 0.08, gate - 0.13), device.y - 0.58, max(outer + 0.08, gate + 0.13), device.y - 0.32)
    box("metal1", outer - 0.08, device.y - (1.9 if drop else 0.58), outer + 0.08, device.y)


# Set the floorplan
AXIS = 95.0          # the column's centre line; every matched array is symmetric about it
RIGHT = AXIS + 11.0  # left edge of the bias and bleed devices
CAP_Y = 4.0

# Place the coupling capacitors
# XCC3 lies at the left edge and XCC1 next to the column, so g1 stays short.
place("cmim", {"w": "48u", "l": "48u"}, 0.6, CAP_Y + 0.6)
CC3_RIGHT = 49.2
place("cmim", {"w": "31u", "l": "31u"}, 51.8, CAP_Y + 0.6)
CC1_LEFT, CC1_RIGHT = 51.2, 83.4

# Place the balun row: dummy, M3 half, M2, M3 half, dummy on one diffusion
ROW3_Y = 3.0
row3_x = AXIS - 0.15 - 10 * 0.51
dummy3a = Mos("nmos", 3, 0.13, 1, row3_x, ROW3_Y)
m3a = Mos("nmos", 24, 0.13, 8, row3_x + 0.51, ROW3_Y)
m2 = Mos("nmos", 6, 0.13, 2, row3_x + 9 * 0.51, ROW3_Y)
m3b = Mos("nmos", 24, 0.13, 8, row3_x + 11 * 0.51, ROW3_Y)
dummy3b = Mos("nmos", 3, 0.13, 1, row3_x + 19 * 0.51, ROW3_Y)

# Wire the balun row
vss3 = source_drain(m3a, [dummy3a.strips[0]] + m3a.strips[0::2] + m3b.strips[0::2] + [dummy3b.strips[1]], low=True)
d3a = source_drain(m3a, m3a.strips[1::2], low=False)
d3b = source_drain(m3b, m3b.strips[1::2], low=False)
d2c = source_drain(m2, m2.strips[1:2], low=False)
g3 = gate_bar(m3a.gates + m2.gates + m3b.gates, ROW3_Y)
dummy_tie(dummy3a, dummy3a.strips[0])
dummy_tie(dummy3b, dummy3b.strips[1])

# Place the cascode row: dummy, M3C half, M2C, M3C half, dummy, each on its own diffusion
ROWC_Y = 7.5
width_c = 0.30 + 8 * 0.51
rowc_x = AXIS - 0.66 - 0.72 - width_c
m3ca = Mos("nmos", 24, 0.13, 8, rowc_x, ROWC_Y)
m2c = Mos("nmos", 6, 0.13, 2, AXIS - 0.66, ROWC_Y)
m3cb = Mos("nmos", 24, 0.13, 8, AXIS + 0.66 + 0.72, ROWC_Y)
dummyca = Mos("nmos", 3, 0.13, 1, rowc_x - 0.72 - 0.81, ROWC_Y)
dummycb = Mos("nmos", 3, 0.13, 1, m3cb.right + 0.72, ROWC_Y)
for device, outer in ((dummyca, dummyca.strips[0]), (dummycb, dummycb.strips[1])):
    dummy_tie(device, outer, drop=False)
    for strip in device.strips:
        box("metal1", strip - 0.08, ROWC_Y + 3.0, strip + 0.08, 12.0)
s3ca = source_drain(m3ca, m3ca.strips[0::2], low=True)
s3cb = source_drain(m3cb, m3cb.strips[0::2], low=True)
s2c = source_drain(m2c, m2c.strips[0::2], low=True)
xna = source_drain(m3ca, m3ca.strips[1::2], low=False)
xnb = source_drain(m3cb, m3cb.strips[1::2], low=False)
d2 = source_drain(m2c, m2c.strips[1:2], low=False)
vc = gate_bar(m3ca.gates + m2c.gates + m3cb.gates, ROWC_Y)

# Strap d3 and d2c between the rows
d3_straps = []
for bar_low, bar_high in ((d3a, s3ca), (d3b, s3cb)):
    x1, x2 = max(bar_low[0], bar_high[0]) + 0.3, min(bar_low[2], bar_high[2]) - 0.3
    d3_straps.append((x1, x2))
    box("metal3", x1, bar_low[1], x2, bar_high[3])
    via_fill("via2", x1 + 0.06, bar_low[1] + 0.06, x2 - 0.06, bar_low[3] - 0.06)
    via_fill("via2", x1 + 0.06, bar_high[1] + 0.06, x2 - 0.06, bar_high[3] - 0.06)
# The two d3 halves meet on Metal4 over M2's strap.
D3_BRIDGE = (d3a[1], d3a[3])
box("metal4", d3a[0] + 0.3, D3_BRIDGE[0], d3b[2] - 0.3, D3_BRIDGE[1])
for x1, x2 in d3_straps:
    via_fill("via3", x1 + 0.06, D3_BRIDGE[0] + 0.06, x2 - 0.06, D3_BRIDGE[1] - 0.06)
box("metal3", AXIS - 0.15, d2c[1], AXIS + 0.15, s2c[3])
via_fill("via2", AXIS - 0.095, d2c[1] + 0.06, AXIS + 0.095, d2c[3] - 0.06)
via_fill("via2", AXIS - 0.095, s2c[1] + 0.06, AXIS + 0.095, s2c[3] - 0.06)

# Place the input row: dummy, M1, dummy, each on its own diffusion
ROW1_Y = 13.6
width_1 = 0.30 + 6 * 0.51
m1 = Mos("nmos", 18, 0.13, 6, AXIS - width_1 / 2, ROW1_Y)
dummy1a = Mos("nmos", 3, 0.13, 1, m1.x - 0.72 - 0.81, ROW1_Y)
dummy1b = Mos("nmos", 3, 0.13, 1, m1.right + 0.72, ROW1_Y)
source1 = source_drain(m1, m1.strips[0::2], low=True)
drain1 = source_drain(m1, m1.strips[1::2], low=False)
g1 = gate_bar(m1.gates, ROW1_Y)
for device in (dummy1a, dummy1b):
    outer, inner = (device.strips[0], device.strips[1]) if device is dummy1a else (device.strips[1], device.strips[0])
    dummy_tie(device, outer)
    box("metal1", inner - 0.08, device.y - 0.58, inner + 0.08, device.y)
    box("metal1", min(outer, inner) - 0.08, device.y - 0.58, max(outer, inner) + 0.08, device.y - 0.32)

# Tie the substrate under the NMOS rows
ptap(AXIS - 8.0, 0.5, RIGHT + 19.0, 1.5)
ptap(AXIS - 8.0, 11.6, AXIS + 7.6, 12.4)
box("metal1", AXIS - 8.0, 0.55, AXIS - 7.2, 12.35)

# Lift the gate bars onto Metal2
gate_vias(g3)
gate_vias(g1)
gate_vias(vc)

# Place the load resistors
# RD3 on the even strips and RD1 on the odd ones, B A B A B A B A B about the axis.
RES_Y = 20.5
RES_PITCH = 2.0
strip_x = [AXIS + RES_PITCH * (i - 4) for i in range(9)]
for center in strip_x:
    place("rsil", {"w": "1u", "l": "31u"}, center - 0.5, RES_Y)
top_y = RES_Y + 31.0
bottom_pad = (RES_Y - 0.7, RES_Y - 0.07)
top_pad = (top_y + 0.07, top_y + 0.7)


def resistor_end(i, pad, metal3):
    center = strip_x[i]
    y1, y2 = pad
    box("metal1", center - 0.48, y1, center + 0.48, y2)
    via_fill("via1", center - 0.42, y1 + 0.06, center + 0.42, y2 - 0.06)
    box("metal2", center - 0.48, y1, center + 0.48, y2)
    if metal3:
        via_fill("via2", center - 0.42, y1 + 0.06, center + 0.42, y2 - 0.06)
        box("metal3", center - 0.48, y1, center + 0.48, y2)


for i in range(9):
    resistor_end(i, bottom_pad, metal3=i % 2 == 1 or i in (7, 8))
    resistor_end(i, top_pad, metal3=i % 2 == 1 or i == 0)

# Chain RD3: vdd, B1 top, B1-B2 bottom, B2-B3 top, B3-B4 bottom, B4-B5 top, B5 bottom is xn
LOW_TRACK = (RES_Y - 1.9, RES_Y - 1.3)
HIGH_TRACK = (top_y + 1.3, top_y + 1.9)
for i, j, pad, track in ((0, 2, bottom_pad, LOW_TRACK), (4, 6, bottom_pad, LOW_TRACK),
                         (2, 4, top_pad, HIGH_TRACK), (6, 8, top_pad, HIGH_TRACK)):
    for k in (i, j):
        box("metal2", strip_x[k] - 0.3, min(pad[0], track[0]), strip_x[k] + 0.3, max(pad[1], track[1]))
    box("metal2", strip_x[i] - 0.3, track[0], strip_x[j] + 0.3, track[1])

# Chain RD1: vdd, A1 bottom, A1-A2 top, A2-A3 bottom, A3-A4 top, A4 bottom is xp
for i, j, pad in ((1, 3, top_pad), (3, 5, bottom_pad), (5, 7, top_pad)):
    box("metal3", strip_x[i], pad[0], strip_x[j], pad[1])

# Route the outputs
# xp runs from A4 to M1's drains, xn from B5 to the cascode drains and the bleed.
box("metal3", strip_x[7] - 0.5, drain1[1], strip_x[7] + 0.5, bottom_pad[1])
box("metal3", drain1[0], drain1[1], strip_x[7] + 0.5, drain1[3])
via_fill("via2", drain1[0] + 0.06, drain1[1] + 0.06, drain1[2] - 0.06, drain1[3] - 0.06)
XN_BAR = (10.6, 11.5)
box("metal3", strip_x[8] - 0.5, XN_BAR[0], strip_x[8] + 0.5, bottom_pad[1])
for bar in (xna, xnb):
    x1, x2 = bar[0] + 0.3, bar[2] - 0.3
    box("metal3", x1, bar[1], x2, XN_BAR[1])
    via_fill("via2", x1 + 0.06, bar[1] + 0.06, x2 - 0.06, bar[3] - 0.06)
box("metal3", xna[0] + 0.3, XN_BAR[0], RIGHT + 8.0, XN_BAR[1])

# Strap the input port over M1's sources
box("metal3", AXIS - 7.0, source1[1], source1[2], source1[3])
via_fill("via2", source1[0] + 0.06, source1[1] + 0.06, source1[2] - 0.06, source1[3] - 0.06)

# Place the bias devices at the bottom right
BIAS_Y = 3.0
rb3n = Mos("nmos", 0.5, 8, 1, RIGHT, BIAS_Y)
rb3p = Mos("pmos", 0.5, 2, 1, RIGHT + 10.0, BIAS_Y)
rb1 = Mos("pmos", 0.5, 4, 1, RIGHT + 14.0, BIAS_Y)


def small_gate(device, below):
    """Contacted poly pad at the middle of a long gate; return its Metal1 pad."""
    center = (device.gates[0])
    if below:
        box("gatpoly", center - 0.3, device.y - 0.5, center + 0.3, device.y)
        box("cont", center - 0.08, device.y - 0.43, center + 0.08, device.y - 0.27)
        pad = (center - 0.3, device.y - 0.48, center + 0.3, device.y - 0.22)
    else:
        top_edge = device.y + device.height
        box("gatpoly", center - 0.3, top_edge, center + 0.3, top_edge + 0.5)
        box("cont", center - 0.08, top_edge + 0.27, center + 0.08, top_edge + 0.43)
        pad = (center - 0.3, top_edge + 0.22, center + 0.3, top_edge + 0.48)
    box("metal1", *pad)
    return pad


# Wire XRB3N: source g3 on the left, drain vg3 on the right, gate vdd above
gate_rb3n = small_gate(rb3n, below=False)
box("metal1", rb3n.strips[0] - 0.08, g3[1] - 0.04, rb3n.strips[0] + 0.08, BIAS_Y + 0.5)
box("metal1", rb3n.strips[0] - 0.25, g3[1] - 0.04, rb3n.strips[0] + 0.08, g3[3] + 0.04)
via_fill("via1", rb3n.strips[0] - 0.20, g3[1], rb3n.strips[0] + 0.03, g3[3])

# Wire XRB3P: drain vg3 on the left, source g3 on the right, gate vss below
gate_rb3p = small_gate(rb3p, below=True)
box("metal1", rb3n.strips[1] - 0.08, BIAS_Y, rb3p.strips[0] + 0.08, BIAS_Y + 0.5)
label("vg3", "metal1", rb3n.strips[1] + 0.2, BIAS_Y, rb3p.strips[0] - 0.2, BIAS_Y + 0.5)
box("metal1", rb3p.strips[1] - 0.08, g3[1] - 0.04, rb3p.strips[1] + 0.08, BIAS_Y + 0.5)
box("metal1", rb3p.strips[1] - 0.15, g3[1] - 0.04, rb3p.strips[1] + 0.15, g3[3] + 0.04)
via_fill("via1", rb3p.strips[1] - 0.095, g3[1], rb3p.strips[1] + 0.095, g3[3])
box("metal2", g3[0] - 12.0, g3[1] - 0.04, rb3p.strips[1] + 0.2, g3[3] + 0.04)
box("metal1", gate_rb3p[0], 1.0, gate_rb3p[2], gate_rb3p[3])

# Wire XRB1: source g1 on the left, drain vg1 on the right, gate vss below
gate_rb1 = small_gate(rb1, below=True)
box("metal1", gate_rb1[0], 1.0, gate_rb1[2], gate_rb1[3])
G1_X = RIGHT + 13.1
box("metal1", G1_X, BIAS_Y, rb1.strips[0] + 0.08, BIAS_Y + 0.5)
stack(1, 3, G1_X - 0.1, BIAS_Y - 0.1, G1_X + 0.6, BIAS_Y + 0.6)
box("metal3", G1_X - 0.1, BIAS_Y - 0.1, G1_X + 0.6, g1[3] + 0.04)
box("metal2", g1[0], g1[1] - 0.04, G1_X + 0.6, g1[3] + 0.04)
via_fill("via2", G1_X - 0.04, g1[1] - 0.04, G1_X + 0.54, g1[3] + 0.04)
box("metal1", rb1.strips[1] - 0.08, BIAS_Y, rb1.strips[1] + 0.08, BIAS_Y + 1.2)
label("vg1", "metal1", rb1.strips[1] - 0.08, BIAS_Y + 0.5, rb1.strips[1] + 0.08, BIAS_Y + 1.2)

# Place the xn bleed above the bias devices
MB_Y = 6.8
mb = Mos("pmos", 80, 0.13, 16, RIGHT, MB_Y)
vdd_mb = source_drain(mb, mb.strips[0::2], low=True)
xn_mb = source_drain(mb, mb.strips[1::2], low=False)
vbn = gate_bar(mb.gates, MB_Y)
box("metal3", xn_mb[0] + 0.3, xn_mb[1], xn_mb[2] - 0.3, XN_BAR[1])
via_fill("via2", xn_mb[0] + 0.36, xn_mb[1] + 0.06, xn_mb[2] - 0.36, xn_mb[3] - 0.06)

# Draw the n-well and its ties
box("nwell", RIGHT - 0.6, MB_Y - 1.3, RIGHT + 21.0, MB_Y + 5.6)
box("nwell", RIGHT + 9.5, BIAS_Y - 0.5, RIGHT + 21.0, MB_Y - 1.3)
ntap(RIGHT + 10.2, vdd_mb[1] - 0.01, RIGHT + 11.4, vdd_mb[3] + 0.01)
ntap(RIGHT + 19.2, BIAS_Y - 0.2, RIGHT + 20.4, BIAS_Y + 1.0)
box("metal2", vdd_mb[0], vdd_mb[1], RIGHT + 22.0, vdd_mb[3])
via_fill("via1", RIGHT + 10.36, vdd_mb[1] + 0.1, RIGHT + 11.24, vdd_mb[3] - 0.1)
box("metal1", RIGHT + 19.2, BIAS_Y - 0.2, RIGHT + 20.4, vdd_mb[3])
via_fill("via1", RIGHT + 19.3, vdd_mb[1] + 0.1, RIGHT + 20.3, vdd_mb[3] - 0.1)

# Tie XRB3N's gate to vdd
box("metal1", gate_rb3n[0], gate_rb3n[1], RIGHT + 9.2, gate_rb3n[3])
box("metal1", RIGHT + 8.9, gate_rb3n[1], RIGHT + 9.2, vdd_mb[3])
via_fill("via1", RIGHT + 8.955, vdd_mb[1] + 0.1, RIGHT + 9.145, vdd_mb[3] - 0.1)

# Distribute vdd on Metal5 along the top and down the right edge
VDD_BUS = (54.0, 55.4)
box("metal5", 0.0, VDD_BUS[0], RIGHT + 22.0, VDD_BUS[1])
box("metal5", RIGHT + 20.6, vdd_mb[1], RIGHT + 22.0, VDD_BUS[1])
stack(2, 5, RIGHT + 20.6, vdd_mb[1], RIGHT + 22.0, vdd_mb[3])
# Feed B1's top end
box("metal3", strip_x[0] - 0.5, top_pad[0], strip_x[0] + 0.5, VDD_BUS[1])
stack(3, 5, strip_x[0] - 0.5, VDD_BUS[0], strip_x[0] + 0.5, VDD_BUS[1])
# Feed A1's bottom end
box("metal3", AXIS - 10.6, bottom_pad[0], strip_x[1] + 0.48, bottom_pad[1])
box("metal4", AXIS - 10.6, bottom_pad[0], AXIS - 9.6, VDD_BUS[1])
via_fill("via3", AXIS - 10.54, bottom_pad[0] + 0.06, AXIS - 9.66, bottom_pad[1] - 0.06)
via_fill("via4", AXIS - 10.54, VDD_BUS[0] + 0.06, AXIS - 9.66, VDD_BUS[1] - 0.06)

# Place the booster load along the top, vdd at its left end and d2 at its right end
RL_Y = 56.6
place("rsil", {"w": "1u", "l": "130u"}, 131.5, RL_Y, rotation=90)
rl_left, rl_right = 1.5, 131.5
stack(1, 5, rl_left - 1.3, VDD_BUS[0], rl_left - 0.07, VDD_BUS[1])
box("metal1", rl_left - 1.3, VDD_BUS[0], rl_left - 0.07, RL_Y + 1.0)

# Route d2 to M2C's drain, the right end of RL and XCC1's top plate
D2_BAR = (d2[1], d2[3])
stack(2, 4, AXIS - 0.15, d2[1], AXIS + 0.15, d2[3])
box("metal4", CC1_RIGHT + 0.7, D2_BAR[0], rl_right + 1.0, D2_BAR[1])
stack(1, 4, rl_right + 0.07, D2_BAR[0], rl_right + 1.0, D2_BAR[1])
box("metal1", rl_right + 0.07, D2_BAR[0], rl_right + 1.0, RL_Y + 1.0)
middle = (D2_BAR[0] + D2_BAR[1]) / 2
box("metal5", CC1_RIGHT + 0.7, middle - 1.3, CC1_RIGHT + 2.9, middle + 1.3)
via_fill("via4", CC1_RIGHT + 0.76, D2_BAR[0] + 0.06, CC1_RIGHT + 2.84, D2_BAR[1] - 0.06)
box("topmetal1", CC1_RIGHT - 3.0, middle - 1.3, CC1_RIGHT + 2.9, middle + 1.3)
via_fill("topvia1", CC1_RIGHT + 1.12, middle - 0.88, CC1_RIGHT + 2.48, middle + 0.88)

# Route g1 onto XCC1's bottom plate
box("metal5", CC1_RIGHT - 1.0, g1[1] - 0.5, CC1_RIGHT + 1.6, g1[3] + 0.5)
stack(2, 5, CC1_RIGHT, g1[1] - 0.5, CC1_RIGHT + 1.6, g1[3] + 0.5)
box("metal2", CC1_RIGHT, g1[1] - 0.04, g1[2], g1[3] + 0.04)

# Route g3 onto XCC3's bottom plate, under XCC1
box("metal5", CC3_RIGHT - 3.0, 1.6, CC3_RIGHT, CAP_Y + 0.5)
stack(2, 5, CC3_RIGHT - 3.0, 1.6, CC3_RIGHT - 0.5, 3.4)
box("metal2", CC3_RIGHT - 3.0, g3[1] - 0.04, g3[0], g3[3] + 0.04)

# Label the ports
label("vss", "metal1", AXIS - 8.0, 0.6, AXIS - 7.2, 1.4)
label("vdd", "metal5", 10.0, VDD_BUS[0], 12.0, VDD_BUS[1])
label("in", "metal3", AXIS - 7.0, source1[1], AXIS - 5.0, source1[3])
label("xp", "metal3", strip_x[7] - 0.5, 17.0, strip_x[7] + 0.5, 18.0)
label("xn", "metal3", strip_x[8] - 0.5, 14.0, strip_x[8] + 0.5, 15.0)
label("inb", "topmetal1", 20.0, 20.0, 24.0, 24.0)
label("vc", "metal1", vc[0], vc[1], vc[0] + 0.6, vc[3])
label("vbn", "metal1", vbn[0], vbn[1], vbn[0] + 0.6, vbn[3])

# Write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"rcg_core: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
