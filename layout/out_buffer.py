# out_buffer layout

import os
import sys

import klayout.db as db

# KLayout's -r runner leaves sys.argv to itself, so the output path may also come from the environment.
OUT = sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else os.environ.get("LAYOUT_GDS", "build/gds/out_buffer.gds")

# Load the kit's PCells
# KLayout's own runner loads SG13_dev at start, but a bare Python interpreter must import it.
if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
    kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    technology = db.Technology.create_technology("sg13g2") if not db.Technology.has_technology("sg13g2") else db.Technology.technology_by_name("sg13g2")
    technology.load(os.path.join(kit, "tech", "sg13g2.lyt"))
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev", "sg13g2") is None:
        raise SystemExit(f"out_buffer: the SG13_dev PCells did not load from {kit}")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("out_buffer")

# Set the device sizes
# Each follower and each sink is drawn as two 6-finger halves of 10 um fingers, which LVS
# merges back into the schematic's 12-finger device.
FINGER = 10.0
HALF_FINGERS = 6
FOLLOWER_LENGTH = 0.13
SINK_LENGTH = 0.5
MIRROR_WIDTH = 6.0

# Name the GDS layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
METALS = ["metal1", "metal2", "metal3"]
VIAS = ["via1", "via2"]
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


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"out_buffer: the PCell {pcell} of SG13_dev did not load; check KLAYOUT_PATH")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


# Draw via arrays
def via_fill(via, x1, y1, x2, y2):
    """Fill a box with a via array; the box is where via edges may go."""
    size, space = 0.19, 0.29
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
        via_fill(VIAS[level - 1], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


# Draw and wire MOS rows
class Mos:
    """A placed SG13_dev NMOS PCell with its diffusion strips and gate fingers in um."""

    def __init__(self, width, length, fingers, x, y):
        place("nmos", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        self.x, self.y, self.length = x, y, length
        self.height = width / fingers
        self.top = y + self.height
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.right = x + 0.30 + fingers * pitch


def strip_vias(center, y1, y2):
    """Via1 down a 0.16 um diffusion strip between y1 and y2, widening its Metal1."""
    count = max(1, int((y2 - y1 - 0.29) // 0.48) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.24
    box("metal1", center - 0.105, first - 0.155, center + 0.105, first + (count - 1) * 0.48 + 0.155)
    for n in range(count):
        vy = first + n * 0.48
        box("via1", center - 0.095, vy - 0.095, center + 0.095, vy + 0.095)


def contacted_gates(device, contacts, below=True):
    """Poly bar along the device's gates beyond its diffusion, below or above it.

    Each contact, at an x in contacts, has its own Metal1 pad and Via1, so strips between
    the pads can cross the poly bar on Metal1. Return the Metal2 bar over the pads.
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
    return (min(contacts) - 0.155, y1 - 0.04, max(contacts) + 0.155, y2 + 0.04)


def dummy_tie(device):
    """Tie a one-finger dummy's gate and both strips together below its diffusion."""
    gate = device.gates[0]
    edge = device.y
    box("gatpoly", gate - device.length / 2, edge - 0.62, gate + device.length / 2, edge - 0.18)
    box("cont", gate - 0.08, edge - 0.53, gate + 0.08, edge - 0.37)
    for strip in device.strips:
        box("metal1", strip - 0.08, edge - 0.58, strip + 0.08, edge)
    box("metal1", device.strips[0] - 0.08, edge - 0.58, device.strips[1] + 0.08, edge - 0.32)


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)


# Set the floorplan
# Below the row: the pins outp and outn, the substrate tie (vss) and the sinks' gate bar
# (bn_buf). Above it: xp and xn, towards the core.
GAP = 0.21
ROW_Y = 3.0
ROW_TOP = ROW_Y + FINGER
PTAP_Y = (ROW_Y - 2.4, ROW_Y - 1.4)
OUTP_ZONE = (ROW_Y + 0.6, ROW_Y + 2.1)
OUTN_ZONE = (ROW_Y + 3.3, ROW_Y + 4.8)
VDD_ZONE = (ROW_Y + 6.6, ROW_Y + 9.75)
XP_TRACK = (ROW_TOP + 1.2, ROW_TOP + 1.6)
TOP_EDGE = ROW_TOP + 2.6

# Set out the row: dummy, SP SN FP FN, MR, FN FP SN SP, dummy
# Each device's two halves mirror about MR, so the followers share one centroid and the sinks
# another, and a linear gradient moves both sides alike. The followers sit in the middle, where
# xp and xn, the core's high-impedance outputs, stay short; outp and outn are low-impedance and
# can span the row. MR sits on the sinks' common centroid, so the 20:1 mirror holds too.
order = ["dummy", "sp", "sn", "fp", "fn", "mr", "fn", "fp", "sn", "sp", "dummy"]
devices = {name: [] for name in set(order)}
x = 0.6
for name in order:
    if name == "dummy":
        device = Mos(FINGER, SINK_LENGTH, 1, x, ROW_Y)
    elif name == "mr":
        device = Mos(MIRROR_WIDTH, SINK_LENGTH, 1, x, ROW_Y)
    else:
        length = FOLLOWER_LENGTH if name in ("fp", "fn") else SINK_LENGTH
        device = Mos(HALF_FINGERS * FINGER, length, HALF_FINGERS, x, ROW_Y)
    devices[name].append(device)
    x = device.right + GAP
left, right = devices["dummy"][0].x, devices["dummy"][1].right
mirror = devices["mr"][0]
AXIS = (mirror.x + mirror.right) / 2
RIGHT_EDGE = right + 0.6

# Tie the substrate along the row
ptap(left, PTAP_Y[0], right, PTAP_Y[1])
stack(1, 2, 0.0, PTAP_Y[0] + 0.1, RIGHT_EDGE, PTAP_Y[1] - 0.1)

# Drop the sinks' vss strips and the dummies onto the tie
# Outer strips are vss in the sinks and vdd in the followers, so every island ends on a supply.
for device in devices["sp"] + devices["sn"]:
    for strip in device.strips[0::2]:
        box("metal1", strip - 0.13, PTAP_Y[0] + 0.1, strip + 0.13, ROW_Y + 0.3)
for device in devices["dummy"]:
    dummy_tie(device)
    box("metal1", device.strips[0] - 0.08, PTAP_Y[0] + 0.1, device.strips[1] + 0.08, ROW_Y - 0.32)

# Contact the sink gates below, and tie MR's drain to its gate
bn_pads = [contacted_gates(device, device.strips[1::2]) for device in devices["sp"] + devices["sn"]]
bn_pads.append(contacted_gates(mirror, [mirror.strips[1]]))
box("metal1", mirror.strips[1] - 0.105, ROW_Y - 0.35, mirror.strips[1] + 0.105, ROW_Y + 0.3)
box("metal1", mirror.strips[0] - 0.13, PTAP_Y[0] + 0.1, mirror.strips[0] + 0.13, ROW_Y + 0.3)
bn_bar = (0.0, bn_pads[0][1], RIGHT_EDGE, bn_pads[0][3])
box("metal2", *bn_bar)

# Join outp and outn on Metal2 bars of equal length
# The bars keep 1.2 um apart, because their coupling counts twice for the differential output.
for names, zone in ((("fp", "sp"), OUTP_ZONE), (("fn", "sn"), OUTN_ZONE)):
    for name in names:
        for device in devices[name]:
            for strip in device.strips[1::2]:
                strip_vias(strip, *zone)
    box("metal2", devices["sp"][0].x, zone[0], devices["sp"][1].right, zone[1])

# Join the follower drains on vdd
# vdd's Metal2 stays off the sinks, where it would only add load to outp and outn.
for device in devices["fp"] + devices["fn"]:
    for strip in device.strips[0::2]:
        strip_vias(strip, *VDD_ZONE)
followers = (devices["fp"][0].x, devices["fp"][1].right)
stack(2, 3, followers[0], VDD_ZONE[0], followers[1], VDD_ZONE[1])
box("metal3", 0.0, VDD_ZONE[0], RIGHT_EDGE, VDD_ZONE[1])

# Contact the follower gates above
# xn's halves flank MR and join straight across it on one bar; xp's outer halves rise at
# their inner ends to a track above it.
fp_bars = [contacted_gates(device, device.gates, below=False) for device in devices["fp"]]
fn_bars = [contacted_gates(device, device.gates, below=False) for device in devices["fn"]]
xn_bar = (fn_bars[0][0], fn_bars[0][1], fn_bars[1][2], fn_bars[0][3])
box("metal2", *xn_bar)
for bar in fp_bars:
    box("metal2", *bar)
box("metal2", fp_bars[0][2] - 0.4, fp_bars[0][1], fp_bars[0][2], XP_TRACK[1])
box("metal2", fp_bars[1][0], fp_bars[1][1], fp_bars[1][0] + 0.4, XP_TRACK[1])
box("metal2", fp_bars[0][2] - 0.4, XP_TRACK[0], fp_bars[1][0] + 0.4, XP_TRACK[1])

# Raise xp and xn to the top edge on Metal3
XP_X, XN_X = AXIS - 1.2, AXIS + 1.2
box("metal3", XP_X - 0.3, XP_TRACK[0], XP_X + 0.3, TOP_EDGE)
via_fill("via2", XP_X - 0.3, XP_TRACK[0] + 0.05, XP_X + 0.3, XP_TRACK[1] - 0.05)
box("metal3", XN_X - 0.3, xn_bar[1], XN_X + 0.3, TOP_EDGE)
via_fill("via2", XN_X - 0.3, xn_bar[1] + 0.05, XN_X + 0.3, xn_bar[3] - 0.05)

# Drop outp and outn to the bottom edge on Metal3, mirrored about the axis
OUTP_X, OUTN_X = AXIS - 1.2, AXIS + 1.2
for center, zone in ((OUTP_X, OUTP_ZONE), (OUTN_X, OUTN_ZONE)):
    box("metal3", center - 0.75, 0.0, center + 0.75, zone[1])
    via_fill("via2", center - 0.75, zone[0] + 0.06, center + 0.75, zone[1] - 0.06)

# Label the ports
label("xp", "metal3", XP_X - 0.3, TOP_EDGE - 0.6, XP_X + 0.3, TOP_EDGE)
label("xn", "metal3", XN_X - 0.3, TOP_EDGE - 0.6, XN_X + 0.3, TOP_EDGE)
label("outp", "metal3", OUTP_X - 0.75, 0.0, OUTP_X + 0.75, 0.6)
label("outn", "metal3", OUTN_X - 0.75, 0.0, OUTN_X + 0.75, 0.6)
label("bn_buf", "metal2", 0.0, bn_bar[1], 0.6, bn_bar[3])
label("vdd", "metal3", 0.0, VDD_ZONE[0], 0.6, VDD_ZONE[1])
label("vss", "metal2", 0.0, PTAP_Y[0] + 0.1, 0.6, PTAP_Y[1] - 0.1)

# Write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"out_buffer: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um")
