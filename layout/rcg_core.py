# rcg_core layout

import os
import sys

import klayout.db as db

# KLayout's -r runner leaves sys.argv to itself, so the output path may also come from the environment.
OUT = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else os.environ.get("LAYOUT_GDS", "build/gds/rcg_core.gds")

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

# Set the device sizes
FINGER = 3.0                     # M1, M2, M2C, M3C and XMP, all at L = 0.13 um
M1_FINGERS = 6
M3C_FINGERS = 16
MP_FINGERS = 20
M3_FINGERS, M3_FINGER, M3_LENGTH = 16, 5.0, 1.0
BIAS_WIDTH = 0.5
RB1_LENGTH, RB2_LENGTH = 4.0, 16.0
RB2_OFFSET = 10.28               # XRB2's distance from XRBPN, which puts its far end under M2's gate bar
RBPN_LENGTH, RBPP_LENGTH = 2.0, 1.0
RD_UNIT = 31.0                   # each of RD1's and RD3's four 1 um wide rsil strips
RL_LENGTH = 130.0
CCP_SIDE, CC1_SIDE, CC2_SIDE, CG3_SIDE = 48.0, 31.0, 26.0, 30.0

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


def top_plate_pad(x1, y1, x2, y2, low=2):
    """Metal stack up to a Metal5 pad, with TopVia1 and TopMetal1 over it."""
    stack(low, 5, x1, y1, x2, y2)
    box("topmetal1", x1, y1, x2, y2)
    via_fill("topvia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42)


# Draw and wire MOS rows
class Mos:
    """A placed SG13_dev MOS PCell with its diffusion strips and gate fingers in um."""

    def __init__(self, kind, width, length, fingers, x, y):
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        self.x, self.y, self.length = x, y, length
        self.height = width / fingers
        self.top = y + self.height
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.right = x + 0.30 + fingers * pitch


def island_width(fingers, length=0.13):
    return 0.30 + fingers * (length + 0.38)


def strip_vias(center, y1, y2):
    """Via1 down a 0.16 um diffusion strip between y1 and y2, widening its Metal1."""
    box("metal1", center - 0.105, y1 + 0.055, center + 0.105, y2 - 0.055)
    count = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.24
    for n in range(count):
        vy = first + n * 0.48
        box("via1", center - 0.095, vy - 0.095, center + 0.095, vy + 0.095)


def source_drain(device, strips, low):
    """Tie the given strips on Metal2, low half of the finger or high half; return the bar."""
    y1, y2 = (device.y + 0.25, device.y + 1.23) if low else (device.top - 1.23, device.top - 0.25)
    for center in strips:
        strip_vias(center, y1, y2)
    bar = (min(strips) - 0.15, y1, max(strips) + 0.15, y2)
    box("metal2", *bar)
    return bar


def contacted_gates(device, contacts, below=True):
    """Poly bar along the device's gates beyond its diffusion, below or above it.

    Each contact, at an x in contacts, has its own Metal1 pad and Via1, so strips between
    the pads can cross the poly bar on Metal1. Return the span of the pads.
    """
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
    """Tie a one-finger dummy's gate and both strips together beyond its diffusion; return the bar."""
    gate = device.gates[0]
    edge = device.y if below else device.top
    sign = -1 if below else 1
    box("gatpoly", gate - device.length / 2, edge + sign * 0.18, gate + device.length / 2, edge + sign * 0.62)
    box("gatpoly", gate - 0.15, edge + sign * 0.28, gate + 0.15, edge + sign * 0.62)
    box("cont", gate - 0.08, edge + sign * 0.37, gate + 0.08, edge + sign * 0.53)
    for strip in device.strips:
        box("metal1", strip - 0.08, edge, strip + 0.08, edge + sign * 0.58)
    bar = (device.strips[0] - 0.08, edge + sign * 0.32, device.strips[1] + 0.08, edge + sign * 0.58)
    box("metal1", *bar)
    return bar


def small_gate(device, below):
    """Contacted poly pad at the middle of a long gate; return its Metal1 pad."""
    center = device.gates[0]
    if below:
        box("gatpoly", center - 0.3, device.y - 0.5, center + 0.3, device.y)
        box("cont", center - 0.08, device.y - 0.43, center + 0.08, device.y - 0.27)
        pad = (center - 0.3, device.y - 0.48, center + 0.3, device.y - 0.22)
    else:
        box("gatpoly", center - 0.3, device.top, center + 0.3, device.top + 0.5)
        box("cont", center - 0.08, device.top + 0.27, center + 0.08, device.top + 0.43)
        pad = (center - 0.3, device.top + 0.22, center + 0.3, device.top + 0.48)
    box("metal1", *pad)
    return pad


def strip_via(center, y):
    """One Via1 on a strip of a 0.5 um bias device, with Metal1 wide enough around it."""
    box("metal1", center - 0.105, y - 0.15, center + 0.105, y + 0.15)
    box("via1", center - 0.095, y - 0.095, center + 0.095, y + 0.095)


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def ntap(x1, y1, x2, y2):
    place("ntap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


def mim(side, x, y):
    """Place a cap_cmim with its MIM at (x, y); return the MIM box and its TopMetal1 plate.

    TopMetal1 is the schematic's first terminal. The PCell sets the plate's inset by its
    TopVia1 grid, so it is read back rather than assumed.
    """
    cell = place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plate = cell.dbbox_per_layer(layer("topmetal1")).moved(x, y)
    return (x, y, x + side, y + side), (plate.left, plate.bottom, plate.right, plate.top)


# Set the floorplan
GAP = 0.21           # between diffusion islands, so every gate stays on the 0.51 um grid
CAP_Y = 0.6          # lower edge of every MIM; vss and g3 run under the caps
VSS_LINE = (0.2, 0.6)
G3_LINE = (1.0, 1.4)
BIAS_P_Y = 2.2
BIAS_N_Y = 4.2
PTAP_Y = (5.3, 6.3)
ROW_Y = 7.9
ROWC_Y = ROW_Y + M3_FINGER + 1.6
RES_Y = 23.5
VDD_BUS = (60.7, 62.1)
RL_Y = 62.8

# Place XCG3 at the far left and XCCP next to the PMOS
cg3, cg3_plate = mim(CG3_SIDE, 0.6, CAP_Y)
ccp, ccp_plate = mim(CCP_SIDE, cg3[2] + 4.7, CAP_Y)
DEVICE_X = ccp[2] + 2.9

# Place the fold sink, g3 below and fold on its upper half
m3 = Mos("nmos", M3_FINGERS * M3_FINGER, M3_LENGTH, M3_FINGERS, DEVICE_X, ROW_Y)
g3_pads = contacted_gates(m3, m3.strips[1::2])
g3_bar = (g3_pads[0], g3_pads[1] - 0.04, g3_pads[2], g3_pads[3] + 0.04)
box("metal2", *g3_bar)
fold_m3 = source_drain(m3, m3.strips[1::2], low=False)

# Set out the NMOS row: dummy, M2, M1, M2, dummy
# M2 is split into one finger on each side of M1, inner strip d2c and outer strip vss,
# so the row mirrors about M1's centre.
row_x = m3.right + 1.0
dummy_left = Mos("nmos", FINGER, 0.13, 1, row_x, ROW_Y)
m2_left = Mos("nmos", FINGER, 0.13, 1, dummy_left.right + GAP, ROW_Y)
m1 = Mos("nmos", M1_FINGERS * FINGER, 0.13, M1_FINGERS, m2_left.right + GAP, ROW_Y)
m2_right = Mos("nmos", FINGER, 0.13, 1, m1.right + GAP, ROW_Y)
dummy_right = Mos("nmos", FINGER, 0.13, 1, m2_right.right + GAP, ROW_Y)
CHANNEL_X = dummy_right.right + 1.0
m2_halves = ((m2_left, m2_left.strips[0], m2_left.strips[1]), (m2_right, m2_right.strips[1], m2_right.strips[0]))

# Drop the vss strips onto the substrate tie
vss_strips = m3.strips[0::2] + [outer for device, outer, inner in m2_halves]
for strip in vss_strips:
    box("metal1", strip - 0.13, PTAP_Y[0] + 0.1, strip + 0.13, ROW_Y + 0.3)
for device in (dummy_left, dummy_right):
    dummy_tie(device)
    box("metal1", device.strips[0] - 0.08, PTAP_Y[0] + 0.1, device.strips[1] + 0.08, ROW_Y - 0.32)
ptap(DEVICE_X - 0.4, PTAP_Y[0], dummy_right.right + 0.5, PTAP_Y[1])

# Place XCC1 and XCC2 beyond the channel
cc1, cc1_plate = mim(CC1_SIDE, CHANNEL_X + 5.2, CAP_Y)
cc2, cc2_plate = mim(CC2_SIDE, cc1[0], cc1[3] + 1.8)

# Contact g2 below and g1 above
g2_pads = [contacted_gates(device, [inner]) for device, outer, inner in m2_halves]
g2_bar = (g2_pads[0][0], g2_pads[0][1] - 0.04, g2_pads[1][2], g2_pads[0][3] + 0.04)
box("metal2", *g2_bar)
g1_pads = contacted_gates(m1, m1.gates, below=False)
g1_bar = (g1_pads[0], g1_pads[1] - 0.04, g1_pads[2], g1_pads[3] + 0.04)
box("metal2", *g1_bar)

# Join in and xp along M1
in_bar = source_drain(m1, m1.strips[0::2], low=True)
xp_bar = source_drain(m1, m1.strips[1::2], low=False)

# Place the cascode row
# Each M2C half sits over its M2 half and takes d2c straight up its inner strip.
# M3C sits over the fold sink's right end.
m2c_halves = []
for device, outer, inner in m2_halves:
    cascode = Mos("nmos", FINGER, 0.13, 1, device.x, ROWC_Y)
    m2c_halves.append((cascode, outer, inner))
    box("metal1", inner - 0.105, device.top, inner + 0.105, ROWC_Y)
m3c = Mos("nmos", M3C_FINGERS * FINGER, 0.13, M3C_FINGERS, m3.right - island_width(M3C_FINGERS), ROWC_Y)

# Join the two d2c halves over M1
D2C_BAR = (g1_bar[3] + 0.8, g1_bar[3] + 1.2)
for device, outer, inner in m2_halves:
    via_fill("via1", inner - 0.1, D2C_BAR[0] + 0.05, inner + 0.1, D2C_BAR[1] - 0.05)
box("metal2", m2_halves[0][2] - 0.2, D2C_BAR[0], m2_halves[1][2] + 0.2, D2C_BAR[1])

# Wire the cascode gates onto vc
vc_pads = [contacted_gates(m3c, m3c.strips[1::2])]
vc_pads += [contacted_gates(cascode, [outer]) for cascode, outer, inner in m2c_halves]
vc_bar = (vc_pads[0][0], vc_pads[0][1] - 0.04, vc_pads[-1][2], vc_pads[0][3] + 0.04)
box("metal2", *vc_bar)

# Join fold and xn along M3C
fold_m3c = source_drain(m3c, m3c.strips[0::2], low=True)
xn_bar = source_drain(m3c, m3c.strips[1::2], low=False)

# Raise d2 above the cascode row
D2_BAR = (ROWC_Y + FINGER + 0.3, ROWC_Y + FINGER + 1.1)
for cascode, outer, inner in m2c_halves:
    box("metal1", outer - 0.105, cascode.top, outer + 0.105, D2_BAR[1])
    via_fill("via1", outer - 0.1, D2_BAR[0] + 0.05, outer + 0.1, D2_BAR[1] - 0.05)
box("metal2", m2c_halves[0][1] - 0.3, D2_BAR[0], CHANNEL_X + 3.8, D2_BAR[1])

# Place XMP in its own n-well
MP_BLOCK = island_width(MP_FINGERS) + 2 * (island_width(1) + GAP)
mp_x = m3c.x - 0.72 - MP_BLOCK
dummy_mp_left = Mos("pmos", FINGER, 0.13, 1, mp_x, ROWC_Y)
mp = Mos("pmos", MP_FINGERS * FINGER, 0.13, MP_FINGERS, dummy_mp_left.right + GAP, ROWC_Y)
dummy_mp_right = Mos("pmos", FINGER, 0.13, 1, mp.right + GAP, ROWC_Y)
fold_mp = source_drain(mp, mp.strips[1::2], low=True)
vdd_mp = source_drain(mp, mp.strips[0::2] + dummy_mp_left.strips + dummy_mp_right.strips, low=False)
gp_pads = contacted_gates(mp, mp.gates, below=False)
gp_bar = (gp_pads[0], gp_pads[1] - 0.04, gp_pads[2], gp_pads[3] + 0.04)
box("metal2", *gp_bar)

# Tie the dummies to the n-well tie
NTAP_MP_Y = (mp.top + 1.2, mp.top + 2.2)
for device, outer in ((dummy_mp_left, dummy_mp_left.strips[0]), (dummy_mp_right, dummy_mp_right.strips[1])):
    dummy_tie(device, below=False)
    box("metal1", outer - 0.08, device.top, outer + 0.08, NTAP_MP_Y[0] + 0.1)
ntap(dummy_mp_left.x, NTAP_MP_Y[0], dummy_mp_right.right, NTAP_MP_Y[1])
box("nwell", mp_x - 0.31, ROWC_Y - 0.31, dummy_mp_right.right + 0.31, NTAP_MP_Y[1] + 0.24)

# Join fold on Metal3
box("metal3", m3.x + 0.3, fold_m3[1], m3.right - 0.3, fold_m3c[3])
for bar in (fold_m3, fold_m3c, fold_mp):
    via_fill("via2", bar[0] + 0.36, bar[1] + 0.06, bar[2] - 0.36, bar[3] - 0.06)

# Place the bias devices below the substrate tie
# XRBPP sits under XRBPN, and XRB1 under XRB2's far end. g3 runs up beside XRBPN, and XRB2's
# far end stays under M2's gate bar beyond the fold sink, so g2 rises straight to it.
rbpn = Mos("nmos", BIAS_WIDTH, RBPN_LENGTH, 1, DEVICE_X, BIAS_N_Y)
g3_x = rbpn.right + 1.0
rb2 = Mos("nmos", BIAS_WIDTH, RB2_LENGTH, 1, rbpn.right + RB2_OFFSET, BIAS_N_Y)
rbpp = Mos("pmos", BIAS_WIDTH, RBPP_LENGTH, 1, rbpn.x, BIAS_P_Y)
rb1 = Mos("pmos", BIAS_WIDTH, RB1_LENGTH, 1, rb2.right - island_width(1, RB1_LENGTH), BIAS_P_Y)
NTAP_BIAS_X = rb2.x + 1.5
ntap(NTAP_BIAS_X, BIAS_P_Y - 0.35, NTAP_BIAS_X + 1.0, BIAS_P_Y + 0.65)
box("nwell", rbpp.x - 0.31, BIAS_P_Y - 0.59, rb1.right + 0.31, BIAS_P_Y + 0.89)

# Tie the PMOS gates to vss and the NMOS gates to vdd
for device in (rbpp, rb1):
    pad = small_gate(device, below=True)
    box("metal1", pad[0] + 0.17, VSS_LINE[0], pad[2] - 0.17, pad[3])
VDD_BIAS = (BIAS_N_Y - 0.6, BIAS_N_Y - 0.2)
for device in (rbpn, rb2):
    pad = small_gate(device, below=True)
    via_fill("via1", pad[0], pad[1], pad[2], pad[3])
box("metal2", rbpn.gates[0] - 0.3, VDD_BIAS[0], rb2.gates[0] + 0.3, VDD_BIAS[1])
box("metal1", NTAP_BIAS_X + 0.35, BIAS_P_Y + 0.5, NTAP_BIAS_X + 0.65, VDD_BIAS[1])
via_fill("via1", NTAP_BIAS_X + 0.35, VDD_BIAS[0], NTAP_BIAS_X + 0.65, VDD_BIAS[1])

# Join the pair
JOG = (BIAS_P_Y + 0.8, BIAS_P_Y + 1.06)
box("metal1", rbpp.strips[0] - 0.08, rbpp.y, rbpp.strips[0] + 0.08, rbpn.y)
box("metal1", rbpp.strips[1] - 0.08, rbpp.y, rbpp.strips[1] + 0.08, JOG[1])
box("metal1", rbpp.strips[1] - 0.08, JOG[0], rbpn.strips[1] + 0.08, JOG[1])
box("metal1", rbpn.strips[1] - 0.08, JOG[0], rbpn.strips[1] + 0.08, rbpn.y)

# Route g3 from the sink to XCG3 on Metal3, over the bias rows
box("metal3", g3_x - 0.2, G3_LINE[0], g3_x + 0.2, g3_bar[3])
via_fill("via2", g3_x - 0.2, G3_LINE[0], g3_x + 0.2, G3_LINE[1])
via_fill("via2", g3_x - 0.2, g3_bar[1], g3_x + 0.2, g3_bar[3])
G3_PAD_X = cg3[2] + 1.3
box("metal2", G3_PAD_X, G3_LINE[0], g3_x + 0.2, G3_LINE[1])
box("metal2", G3_PAD_X, G3_LINE[0], G3_PAD_X + 0.4, 2.2)
top_plate_pad(G3_PAD_X, 2.0, G3_PAD_X + 1.8, 3.8)
box("topmetal1", cg3_plate[2] - 1.0, 2.0, G3_PAD_X + 1.8, 3.8)

# Route g2 to M2
g2_x = rb2.strips[1]
strip_via(g2_x, BIAS_N_Y + 0.25)
box("metal2", g2_x - 0.15, BIAS_N_Y + 0.1, g2_x + 0.15, g2_bar[3])

# Run vss to XCG3 and the substrate tie
VSS_X = rb2.right + 0.9
box("metal1", cg3[2] - 0.05, VSS_LINE[0], VSS_X + 0.4, VSS_LINE[1])
box("metal1", VSS_X, VSS_LINE[0], VSS_X + 0.4, PTAP_Y[0] + 0.5)
stack(1, 5, cg3[2] - 0.05, VSS_LINE[0] - 0.15, cg3[2] + 0.55, VSS_LINE[1] + 0.15)

# Route gp onto XCCP's lower plate
ccp_edge = ccp[2] + 0.6
box("metal1", ccp_edge - 0.6, JOG[0] - 0.1, rbpp.strips[0] + 0.08, JOG[1] + 0.1)
stack(1, 5, ccp_edge - 0.6, JOG[0] - 0.1, ccp_edge + 0.6, JOG[1] + 0.3)
box("metal2", ccp_edge - 0.6, gp_bar[1], gp_bar[2], gp_bar[3])
stack(2, 5, ccp_edge - 0.6, gp_bar[1] - 0.3, ccp_edge + 0.6, gp_bar[3] + 0.3)

# Place the load resistors
# RD1 (A) and RD3 (B) run B A A B B A A B about AXIS, which puts both centroids on it, with
# a shorted dummy strip one pitch beyond each end. AXIS puts xp's end (A4) over M1 and xn's
# end (B4) over M3C.
AXIS = (m1.x + m1.right) / 2 - 5.0
RES_PITCH = 2.0
strip_x = [AXIS + RES_PITCH * (k - 3.5) for k in range(8)]
dummy_x = [AXIS - 4.5 * RES_PITCH, AXIS + 4.5 * RES_PITCH]
for center in strip_x + dummy_x:
    place("rsil", {"w": "1u", "l": f"{RD_UNIT:g}u"}, center - 0.5, RES_Y)
top_y = RES_Y + RD_UNIT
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


# List the strips from vdd to xp and to xn
RD1_STRIPS = (1, 2, 5, 6)
RD3_STRIPS = (7, 4, 3, 0)

# Draw the strip ends
# Keep Metal3 off RD3's upper ends and off B2's and B3's lower ends, because RD1's link from
# A2 to A3 crosses the latter.
for k in range(8):
    resistor_end(strip_x[k], bottom_pad, metal3=k not in (3, 4))
    resistor_end(strip_x[k], top_pad, metal3=k in RD1_STRIPS)

# Short each dummy strip along its length
# LVS drops a resistor whose ends share one net, so the dummies stay out of the schematic.
for center in dummy_x:
    resistor_end(center, bottom_pad, metal3=True)
    resistor_end(center, top_pad, metal3=False)
    box("metal2", center - 0.3, bottom_pad[0], center + 0.3, top_pad[1])

# Chain RD1 on Metal3, XRD1A at A1 to XRD1D at A4
for i, j, pad in ((1, 2, top_pad), (2, 5, bottom_pad), (5, 6, top_pad)):
    box("metal3", strip_x[i], pad[0], strip_x[j], pad[1])

# Chain RD3 on Metal2 tracks, XRD3A at B1 to XRD3D at B4
LOW_TRACK = (RES_Y - 1.9, RES_Y - 1.3)
HIGH_TRACK = (top_y + 1.3, top_y + 1.9)
for i, j, pad, track in ((7, 4, top_pad, HIGH_TRACK),
                         (4, 3, bottom_pad, LOW_TRACK),
                         (3, 0, top_pad, HIGH_TRACK)):
    for k in (i, j):
        box("metal2", strip_x[k] - 0.3, min(pad[0], track[0]), strip_x[k] + 0.3, max(pad[1], track[1]))
    box("metal2", strip_x[j] - 0.3, track[0], strip_x[i] + 0.3, track[1])

# Feed vdd to A1, B1 and the dummies
VDD_BAR = (RES_Y - 3.1, RES_Y - 2.3)
VDD_X = dummy_x[0] - 1.5
box("metal4", VDD_X, VDD_BAR[0], dummy_x[1] + 0.48, VDD_BAR[1])
for center in dummy_x + [strip_x[RD1_STRIPS[0]], strip_x[RD3_STRIPS[0]]]:
    box("metal4", center - 0.48, VDD_BAR[0], center + 0.48, bottom_pad[1])
    via_fill("via3", center - 0.42, bottom_pad[0] + 0.06, center + 0.42, bottom_pad[1] - 0.06)

# Widen the left dummy's feed onto the vdd run, because the 0.02 um notch between them breaks M4.b
box("metal4", VDD_X, VDD_BAR[0], dummy_x[0], bottom_pad[1])

# Drop xn and xp on Metal3
xn_x, xp_x = strip_x[RD3_STRIPS[-1]], strip_x[RD1_STRIPS[-1]]
box("metal3", xn_x - 0.5, xn_bar[1], xn_x + 0.5, bottom_pad[1])
via_fill("via2", xn_x - 0.44, xn_bar[1] + 0.06, xn_x + 0.44, xn_bar[3] - 0.06)
box("metal3", xp_x - 0.5, xp_bar[1], xp_x + 0.5, bottom_pad[1])
via_fill("via2", xp_x - 0.44, xp_bar[1] + 0.06, xp_x + 0.44, xp_bar[3] - 0.06)

# Run vdd down past the array to the n-well ties
box("metal4", VDD_X, VDD_BIAS[0], VDD_X + 1.0, VDD_BUS[1])
stack(1, 4, VDD_X, NTAP_MP_Y[0] + 0.1, VDD_X + 1.0, NTAP_MP_Y[1] - 0.1)
stack(2, 4, VDD_X, VDD_BIAS[0], VDD_X + 1.0, VDD_BIAS[1])
box("metal5", 0.0, VDD_BUS[0], cc2[2] + 0.6, VDD_BUS[1])
via_fill("via4", VDD_X + 0.06, VDD_BUS[0] + 0.06, VDD_X + 0.94, VDD_BUS[1] - 0.06)

# Route g1 to XCC1 and XRB1
G1_X = CHANNEL_X + 1.2
box("metal2", g1_bar[0], g1_bar[1], cc1[0], g1_bar[3])
stack(2, 5, G1_X, g1_bar[1] - 0.3, cc1[0] + 0.2, g1_bar[3] + 0.3)
box("metal3", G1_X, rb1.y, G1_X + 0.4, g1_bar[3])
strip_via(rb1.strips[1], BIAS_P_Y + 0.25)
box("metal2", rb1.strips[1] - 0.15, BIAS_P_Y + 0.06, G1_X + 0.4, BIAS_P_Y + 0.44)
via_fill("via2", G1_X, BIAS_P_Y + 0.06, G1_X + 0.4, BIAS_P_Y + 0.44)

# Route g2 up the channel to XCC2
G2_X = CHANNEL_X + 0.4
box("metal2", g2_bar[0], g2_bar[1], G2_X + 0.4, g2_bar[3])
via_fill("via2", G2_X, g2_bar[1], G2_X + 0.4, g2_bar[3])
box("metal3", G2_X, g2_bar[1], G2_X + 0.4, cc2[1] + 0.4)
stack(3, 5, G2_X, cc2[1] - 0.2, cc2[0] + 0.2, cc2[1] + 0.6)

# Route d2 onto XCC1's upper plate
D2_PAD_X = CHANNEL_X + 2.0
top_plate_pad(D2_PAD_X, D2_BAR[0], D2_PAD_X + 1.8, D2_BAR[0] + 1.8)
box("topmetal1", D2_PAD_X, D2_BAR[0], cc1_plate[0] + 1.0, D2_BAR[0] + 1.8)

# Place the booster load along the top
rl_right = cc1[2] - 1.5
rl_left = rl_right - RL_LENGTH
place("rsil", {"w": "1u", "l": f"{RL_LENGTH:g}u"}, rl_right, RL_Y, rotation=90)
stack(1, 5, rl_left - 1.3, VDD_BUS[0], rl_left - 0.07, VDD_BUS[1])
box("metal1", rl_left - 1.3, VDD_BUS[0], rl_left - 0.07, RL_Y + 1.0)
box("metal1", rl_right + 0.07, VDD_BUS[0], rl_right + 1.9, RL_Y + 1.0)
top_plate_pad(rl_right + 0.07, VDD_BUS[0], rl_right + 1.9, VDD_BUS[1] + 0.4, low=1)
box("topmetal1", cc1_plate[2] - 2.0, cc1_plate[3] - 1.0, cc1_plate[2], VDD_BUS[1] + 0.4)

# Join XCCP and XCC2 on inb
INB_STRAP = (cc2[1] + 10.0, cc2[1] + 12.5)
box("topmetal1", ccp_plate[2] - 1.0, INB_STRAP[0], cc2_plate[0] + 1.0, INB_STRAP[1])

# Label the ports
label("vss", "metal1", VSS_X, 1.0, VSS_X + 0.4, 2.0)
label("vdd", "metal5", 10.0, VDD_BUS[0], 12.0, VDD_BUS[1])
label("in", "metal2", in_bar[0], in_bar[1], in_bar[0] + 1.0, in_bar[3])
box("topmetal1", ccp[0] + 20.0, ccp[1] + 20.0, ccp[0] + 24.0, ccp[1] + 24.0)
label("inb", "topmetal1", ccp[0] + 20.0, ccp[1] + 20.0, ccp[0] + 24.0, ccp[1] + 24.0)
label("xp", "metal3", xp_x - 0.5, RES_Y - 6.0, xp_x + 0.5, RES_Y - 5.0)
label("xn", "metal3", xn_x - 0.5, RES_Y - 6.0, xn_x + 0.5, RES_Y - 5.0)
label("vc", "metal2", vc_bar[0], vc_bar[1], vc_bar[0] + 0.6, vc_bar[3])
for device in (rb1, rb2):
    box("metal1", device.strips[0] - 0.13, device.y, device.strips[0] + 0.13, device.top)
label("vg1", "metal1", rb1.strips[0] - 0.08, rb1.y, rb1.strips[0] + 0.08, rb1.top)
label("vg2", "metal1", rb2.strips[0] - 0.08, rb2.y, rb2.strips[0] + 0.08, rb2.top)
label("vg3", "metal3", g3_x - 0.2, BIAS_P_Y, g3_x + 0.2, BIAS_N_Y)
label("vgp", "metal1", rbpn.strips[1] - 0.08, JOG[1], rbpn.strips[1] + 0.08, rbpn.y)

# Write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"rcg_core: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
