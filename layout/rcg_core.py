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

def contacted_gates(gates, edge, between, below=True, length=0.13):
    """Poly bar along the gates at x = gates, beyond the diffusion edge at y = edge.

    Each contact, at an x in between, has its own Metal1 pad and Via1, so strips between
    the pads can cross the poly bar on Metal1. Return the span of the pads.
    """
    def band(near, far):
        return (edge - far, edge - near) if below else (edge + near, edge + far)

    half = length / 2
    for gx in gates:
        box("gatpoly", gx - half, band(0.18, 0.62)[0], gx + half, band(0.18, 0.62)[1])
    low, high = (gates[0] - 0.15, gates[0] + 0.15) if len(gates) == 1 else (gates[0] - half, gates[-1] + half)
    box("gatpoly", low, band(0.28, 0.62)[0], high, band(0.28, 0.62)[1])
    y1, y2 = band(0.30, 0.60)
    for cx in between:
        box("cont", cx - 0.08, band(0.37, 0.53)[0], cx + 0.08, band(0.37, 0.53)[1])
        box("metal1", cx - 0.155, y1, cx + 0.155, y2)
        box("via1", cx - 0.095, (y1 + y2) / 2 - 0.095, cx + 0.095, (y1 + y2) / 2 + 0.095)
    return (min(between) - 0.155, y1, max(between) + 0.155, y2)


def riser(center, strip_top, y1, y2):
    """Metal1 from a strip's top end up to a Via1 and Via2 pad between y1 and y2."""
    box("metal1", center - 0.08, strip_top - 0.1, center + 0.08, y1)
    for name in ("metal1", "metal2"):
        box(name, center - 0.2, y1, center + 0.2, y2)
    via_fill("via1", center - 0.14, y1 + 0.06, center + 0.14, y2 - 0.06)
    via_fill("via2", center - 0.14, y1 + 0.06, center + 0.14, y2 - 0.06)


# Set the floorplan
AXIS = 96.0          # the column's centre line; every matched array is symmetric about it
RIGHT = AXIS + 12.5  # left edge of the bias and bleed devices
CAP_Y = 4.0
PITCH = 0.51
GAP = 0.21           # between diffusion islands, so every gate stays on the 0.51 um grid
FINGER = 3.0


def island_width(fingers):
    return 0.30 + fingers * PITCH


# Place the coupling capacitors
# XCC3 lies at the left edge and XCC1 next to the column, so g1 stays short.
place("cmim", {"w": "48u", "l": "48u"}, 0.6, CAP_Y + 0.6)
CC3_RIGHT = 49.2
place("cmim", {"w": "31u", "l": "31u"}, 51.8, CAP_Y + 0.6)
CC1_LEFT, CC1_RIGHT = 51.2, 83.4

# Set out the device row
# From each end inwards: M3, M1, M3, M1, M3, M1, then the centre island M3 M2 M3.
# An M3 island holds two fingers and an M1 island one, and the right half mirrors the left.
SIDE = ["M3", "M1", "M3", "M1", "M3", "M1"]
FINGERS = {"M3": 2, "M1": 1}
ROW_Y = 3.0
centre_x = AXIS - island_width(6) / 2
left_side = []
x = centre_x
for name in reversed(SIDE):
    x -= GAP + island_width(FINGERS[name])
    left_side.insert(0, (name, x))
right_side = [(name, 2 * AXIS - x - island_width(FINGERS[name])) for name, x in reversed(left_side)]

# Place the device row
islands = []
for side, half_row in (("left", left_side), ("right", right_side)):
    for name, x in half_row:
        islands.append((name, side, Mos("nmos", FINGER * FINGERS[name], 0.13, FINGERS[name], x, ROW_Y)))
m3_centre_left = Mos("nmos", 6, 0.13, 2, centre_x, ROW_Y)
m2 = Mos("nmos", 6, 0.13, 2, centre_x + 2 * PITCH, ROW_Y)
m3_centre_right = Mos("nmos", 6, 0.13, 2, centre_x + 4 * PITCH, ROW_Y)
m3_islands = [device for name, side, device in islands if name == "M3"]
m1_islands = [(side, device) for name, side, device in islands if name == "M1"]
outer_left, outer_right = m3_islands[0], m3_islands[-1]
dummy_left = Mos("nmos", 3, 0.13, 1, outer_left.x - PITCH, ROW_Y)
dummy_right = Mos("nmos", 3, 0.13, 1, outer_right.x + 2 * PITCH, ROW_Y)
row_top = ROW_Y + FINGER
centre_strips = m3_centre_left.strips + m2.strips[1:] + m3_centre_right.strips[1:]

# Drop every vss strip onto the substrate tie below
PTAP_Y = (0.5, 1.5)
vss_strips = [strip for device in m3_islands for strip in device.strips[0::2]] + centre_strips[0::2]
for strip in vss_strips:
    box("metal1", strip - 0.13, PTAP_Y[0] + 0.1, strip + 0.13, ROW_Y + 0.3)
dummy_tie(dummy_left, dummy_left.strips[0])
dummy_tie(dummy_right, dummy_right.strips[1])

# Contact g3 below the row and g1 above it
g3_pads = [contacted_gates(device.gates, ROW_Y, device.strips[1:2]) for device in m3_islands]
g3_pads.append(contacted_gates(m3_centre_left.gates + m2.gates + m3_centre_right.gates, ROW_Y, centre_strips[1::2]))
g3 = (min(pad[0] for pad in g3_pads), g3_pads[0][1], max(pad[2] for pad in g3_pads), g3_pads[0][3])
g1_pads = [contacted_gates(device.gates, row_top, device.gates, below=False) for side, device in m1_islands]
g1 = (min(pad[0] for pad in g1_pads), g1_pads[0][1], max(pad[2] for pad in g1_pads), g1_pads[0][3])

# Join M1's sources (in) and drains (xp) on Metal2 along the row
# M1's source faces the nearer end of the row, so each half mirrors the other.
# The two tracks stay on one level and 0.7 um apart to keep in-to-xp coupling low.
IN_TRACK = (ROW_Y + 0.25, ROW_Y + 1.15)
XP_TRACK = (ROW_Y + 1.85, ROW_Y + 2.75)
for side, device in m1_islands:
    source, drain = device.strips if side == "left" else reversed(device.strips)
    strip_vias(source, *IN_TRACK)
    strip_vias(drain, *XP_TRACK)
m1_left = min(device.strips[0] for side, device in m1_islands) - 0.15
m1_right = max(device.strips[1] for side, device in m1_islands) + 0.15
for track in (IN_TRACK, XP_TRACK):
    box("metal2", m1_left, track[0], m1_right, track[1])

# Raise d3 and d2c above the row, clear of the g1 track
RISER_Y = (row_top + 0.85, row_top + 1.65)
d3_strips = [device.strips[1] for device in m3_islands]
for strip in d3_strips + centre_strips[1::2]:
    riser(strip, row_top, *RISER_Y)

# Place the cascode row
# Each M3C island sits over its M3 island and M2C over M2; the centre three need their own diffusions.
ROWC_Y = 8.6
cascodes = [Mos("nmos", 6, 0.13, 2, device.x, ROWC_Y) for device in m3_islands[:3]]
cascodes.append(Mos("nmos", 6, 0.13, 2, AXIS - 0.66 - GAP - island_width(2), ROWC_Y))
m2c = Mos("nmos", 6, 0.13, 2, AXIS - 0.66, ROWC_Y)
cascodes.append(Mos("nmos", 6, 0.13, 2, AXIS + 0.66 + GAP, ROWC_Y))
cascodes += [Mos("nmos", 6, 0.13, 2, device.x, ROWC_Y) for device in m3_islands[3:]]
dummyc_left = Mos("nmos", 3, 0.13, 1, cascodes[0].x - GAP - island_width(1), ROWC_Y)
dummyc_right = Mos("nmos", 3, 0.13, 1, cascodes[-1].right + GAP, ROWC_Y)
rowc_top = ROWC_Y + FINGER

# Tie the cascode dummies down to the row dummies
# A cascode dummy's inner strip lies exactly over the outer strip of the dummy below.
for device, outer, inner in ((dummyc_left, dummyc_left.strips[0], dummyc_left.strips[1]),
                             (dummyc_right, dummyc_right.strips[1], dummyc_right.strips[0])):
    dummy_tie(device, outer, drop=False)
    box("metal1", min(outer, inner) - 0.08, ROWC_Y - 0.58, max(outer, inner) + 0.08, ROWC_Y - 0.32)
    box("metal1", inner - 0.08, row_top - 0.3, inner + 0.08, ROWC_Y)

# Wire the cascode gates and sources
vc_pads = [contacted_gates(device.gates, ROWC_Y, device.strips[1:2]) for device in cascodes + [m2c]]
vc = (min(pad[0] for pad in vc_pads), vc_pads[0][1], max(pad[2] for pad in vc_pads), vc_pads[0][3])
box("metal2", vc[0], vc[1] - 0.04, vc[2], vc[3] + 0.04)
below = d3_strips[:3] + centre_strips[1::2] + d3_strips[3:]
for device, strip in zip(cascodes[:4] + [m2c] + cascodes[4:], below):
    source_drain(device, device.strips[0::2], low=True)
    x1, x2 = min(strip - 0.2, device.x + 0.3), max(strip + 0.2, device.right - 0.3)
    box("metal3", strip - 0.2, RISER_Y[0], strip + 0.2, ROWC_Y + 1.23)
    box("metal3", x1, ROWC_Y + 0.25, x2, ROWC_Y + 1.23)
    via_fill("via2", device.x + 0.36, ROWC_Y + 0.31, device.right - 0.36, ROWC_Y + 1.17)
    if device is not m2c:
        via_fill("via3", x1 + 0.06, ROWC_Y + 0.31, x2 - 0.06, ROWC_Y + 1.17)

# Join d3 along the cascode row on Metal4, over M2C's source
box("metal4", cascodes[0].x + 0.3, ROWC_Y + 0.25, cascodes[-1].right - 0.3, ROWC_Y + 1.23)

# Collect xn on Metal2 and Metal3 along the top of the cascode row
# d2 leaves M2C's drain on Metal1 under this bar.
XN_BAR = (rowc_top - 1.23, rowc_top - 0.05)
for device in cascodes:
    strip_vias(device.strips[1], rowc_top - 1.23, rowc_top - 0.25)
xn_left, xn_right = cascodes[0].strips[1] - 0.15, cascodes[-1].strips[1] + 0.15
box("metal2", xn_left, XN_BAR[0], xn_right, rowc_top - 0.25)
via_fill("via2", xn_left + 0.06, XN_BAR[0] + 0.06, xn_right - 0.06, rowc_top - 0.31)

# Raise d2 above the cascode row
D2_BAR = (rowc_top + 0.3, rowc_top + 1.1)
box("metal1", AXIS - 0.08, rowc_top - 0.1, AXIS + 0.08, D2_BAR[0])
stack(1, 4, AXIS - 0.2, D2_BAR[0], AXIS + 0.2, D2_BAR[1])

# Tie the substrate under the rows
ptap(dummyc_left.x - 1.0, PTAP_Y[0], RIGHT + 19.0, PTAP_Y[1])

# Place the load resistors
# RD3 on the even strips and RD1 on the odd ones, B A B A B A B A B about the axis,
# with a dummy strip one pitch beyond each end.
RES_Y = 20.5
RES_PITCH = 2.0
strip_x = [AXIS + RES_PITCH * (i - 4) for i in range(9)]
dummy_x = [AXIS - 5 * RES_PITCH, AXIS + 5 * RES_PITCH]
for center in strip_x + dummy_x:
    place("rsil", {"w": "1u", "l": "31u"}, center - 0.5, RES_Y)
top_y = RES_Y + 31.0
bottom_pad = (RES_Y - 0.7, RES_Y - 0.07)
top_pad = (top_y + 0.07, top_y + 0.7)


def resistor_end(center, pad, metal3):
    y1, y2 = pad
    box("metal1", center - 0.48, y1, center + 0.48, y2)
    via_fill("via1", center - 0.42, y1 + 0.06, center + 0.42, y2 - 0.06)
    box("metal2", center - 0.48, y1, center + 0.48, y2)
    if metal3:
        via_fill("via2", center - 0.42, y1 + 0.06, center + 0.42, y2 - 0.06)
        box("metal3", center - 0.48, y1, center + 0.48, y2)


for i in range(9):
    resistor_end(strip_x[i], bottom_pad, metal3=i % 2 == 1 or i in (7, 8))
    resistor_end(strip_x[i], top_pad, metal3=i % 2 == 1 or i == 0)

# Short each dummy strip along its length and tie it to vdd
# LVS drops a resistor whose ends share one net, so the dummies stay out of the schematic.
for center in dummy_x:
    resistor_end(center, bottom_pad, metal3=False)
    resistor_end(center, top_pad, metal3=True)
    box("metal2", center - 0.3, bottom_pad[0], center + 0.3, top_pad[1])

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
# xp rises on Metal5 from M1's drains to A4, over the cascode row and d2.
# xn runs from the cascode drains to the bleed and up to B5.
stack(2, 5, strip_x[7] - 0.5, XP_TRACK[0], strip_x[7] + 0.5, XP_TRACK[1])
box("metal5", strip_x[7] - 0.5, XP_TRACK[0], strip_x[7] + 0.5, bottom_pad[1])
stack(3, 5, strip_x[7] - 0.48, bottom_pad[0], strip_x[7] + 0.48, bottom_pad[1])
box("metal3", xn_left, XN_BAR[0], RIGHT + 8.0, XN_BAR[1])
box("metal3", strip_x[8] - 0.5, XN_BAR[0], strip_x[8] + 0.5, bottom_pad[1])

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
box("metal2", g3[0], g3[1] - 0.04, rb3p.strips[1] + 0.2, g3[3] + 0.04)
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
box("metal3", xn_mb[0] + 0.3, XN_BAR[0], xn_mb[2] - 0.3, xn_mb[3])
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
# Feed the dummy strips' top ends
box("metal2", dummy_x[0], top_pad[0], strip_x[0], top_pad[1])
box("metal3", dummy_x[1] - 0.5, top_pad[0], dummy_x[1] + 0.5, VDD_BUS[1])
stack(3, 5, dummy_x[1] - 0.5, VDD_BUS[0], dummy_x[1] + 0.5, VDD_BUS[1])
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
label("vss", "metal1", dummyc_left.x - 0.9, 0.6, dummyc_left.x - 0.1, 1.4)
label("vdd", "metal5", 10.0, VDD_BUS[0], 12.0, VDD_BUS[1])
label("in", "metal2", m1_left, IN_TRACK[0], m1_left + 1.0, IN_TRACK[1])
label("xp", "metal2", m1_left, XP_TRACK[0], m1_left + 1.0, XP_TRACK[1])
label("xn", "metal3", strip_x[8] - 0.5, 14.0, strip_x[8] + 0.5, 15.0)
label("inb", "topmetal1", 20.0, 20.0, 24.0, 24.0)
label("vc", "metal2", vc[0], vc[1] - 0.04, vc[0] + 0.6, vc[3] + 0.04)
label("vbn", "metal1", vbn[0], vbn[1], vbn[0] + 0.6, vbn[3])

# Write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"rcg_core: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
