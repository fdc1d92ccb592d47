#!/usr/bin/env python3
"""miclockin TIA: input pair interdigitated in common centroid over its bias rows, mirror and second stage above, Rf, Cf, Cc and Rz on top; writes the GDS and doc/tia_layout.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURE = os.path.join(ROOT, "doc/tia_layout.png")

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "pSD": (14, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tia")


def layer(name):
    return layout.layer(*LAYERS[name])


# Drawing helpers, in um
def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, width, height=None):
    height = width if height is None else height
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(name, points, width=0.3):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, lower, upper, vertical=True):
    # One cut with its upper pad, 0.29 um along the wire and 0.2 across
    cut = ["Via1", "Via2", "Via3", "Via4"][METALS.index(lower)]
    square(cut, x, y, 0.19)
    square(upper, x, y, *((0.2, 0.29) if vertical else (0.29, 0.2)))


def stack(x, y, lower, upper):
    # Pads between cuts are 0.29 by 0.5 for the 0.144 um2 minimum area
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(x, y, METALS[index], METALS[index + 1])
        if index + 1 < last:
            square(METALS[index + 1], x, y, 0.29, 0.5)


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("GatPoly", x, y, 0.3)
    square("Metal1", x, y, 0.31)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, x, y))


# Kit PCells
def pcell(kind, params, x, y):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


class Device:
    """One SG13_dev MOS instance, with its strip centres and gates in top-cell um."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = pcell(kind, {"w": w, "l": l, "ng": ng}, x, y)

        def boxes(name):
            return [s.dbox for s in cell.each_shape(layer(name)) if s.is_box()]

        activ = max((s.dbox for s in cell.each_shape(layout.layer(1, 0)) if s.is_box()), key=lambda box: box.area())
        self.left, self.right = x + activ.left, x + activ.right
        self.bottom, self.top = y + activ.bottom, y + activ.top
        self.strips = sorted({round(x + box.center().x, 3) for box in boxes("Metal1")})
        self.gates = sorted({(round(x + box.left, 3), round(x + box.right, 3)) for box in boxes("GatPoly")})


def drop(device, index, y_end, width=0.3):
    # Metal1 from a source or drain strip out of the active area to y_end
    x = device.strips[index]
    edge = device.bottom if y_end < device.bottom else device.top
    rect("Metal1", x - width / 2, edge, x + width / 2, y_end)


def gate_bar(device, y_bar):
    # Poly fingers carried 0.18 um past the active area to a 0.3 um bar
    edge = device.bottom - 0.18 if y_bar < device.bottom else device.top + 0.18
    for x1, x2 in device.gates:
        rect("GatPoly", x1, edge, x2, y_bar)
    rect("GatPoly", device.gates[0][0], y_bar - 0.15, device.gates[-1][1], y_bar + 0.15)


def place_row(plan, y, gap=0.5, x_start=None):
    """Devices of one row, left to right, from (name, kind, w, l, ng); centred on x = 0 unless x_start is given."""
    widths = []
    for name, kind, w, l, ng in plan:
        finger = float(l.rstrip("u"))
        widths.append(0.3 * (ng + 1) + ng * finger + 2 * ng * 0.04)
    x = -(sum(widths) + gap * (len(plan) - 1)) / 2 if x_start is None else x_start
    row = []
    for (name, kind, w, l, ng), width in zip(plan, widths):
        row.append((name, Device(kind, w, l, ng, round(x, 3), y)))
        x += width + gap
    return row


def unit(device, y_gate, y_source, y_drain):
    """Gate bar with its contacts, sources to y_source, drains stacked up to a Metal3 line at y_drain"""
    gate_bar(device, y_gate)
    contacts = device.strips[1::2] if len(device.gates) > 1 else [sum(device.gates[0]) / 2]
    for x in contacts:
        poly_contact(x, y_gate)
    for x in device.strips[0::2]:
        rect("Metal1", x - 0.15, min(y_source, device.bottom), x + 0.15, max(y_source, device.top))
    for x in device.strips[1::2]:
        toward = 0.15 if y_drain > device.top else -0.15
        rect("Metal1", x - 0.15, min(y_drain + toward, device.bottom), x + 0.15, max(y_drain + toward, device.top))
        stack(x, y_drain, "Metal1", "Metal3")
    return contacts


def dummy(device, y_gate, y_rail):
    # Gate, source and drain on one rail
    gate_bar(device, y_gate)
    x = sum(device.gates[0]) / 2
    poly_contact(x, y_gate)
    rect("Metal1", x - 0.155, min(y_rail, y_gate), x + 0.155, max(y_rail, y_gate))
    for strip in range(2):
        drop(device, strip, y_rail)


# Bias rows: the tail (XM5, T) and the second stage's sink (XM7, S), 1 to 2
# Six T and twelve S units of two 4 um fingers in three rows, T on a pattern whose
# centroid is the array's in both axes, and dummies at every row end. The fingers
# stay 4 um wide like those of the bias diode, because this kit's models give a
# 16 um finger about a third more current than four 4 um fingers at the same gate
# voltage, which would move every mirror ratio.
BIAS_PLAN = ["STSSTS", "SSTTSS", "STSSTS"]
BIAS_PITCH = 8.4
BIAS_FINGER = 4.0
bias_rows = []
for index, pattern in enumerate(BIAS_PLAN):
    plan = ([("D", "nmos", "4u", "8u", 1)] + [(kind, "nmos", "8u", "8u", 2) for kind in pattern]
            + [("D", "nmos", "4u", "8u", 1)])
    bias_rows.append(place_row(plan, index * BIAS_PITCH))
X_BIAS_LEFT, X_BIAS_RIGHT = bias_rows[0][0][1].left, bias_rows[0][-1][1].right

# Each row: gates on a VBN bar below, sources down to a VSS line with substrate taps,
# drains up to the TAIL and OUT lines on Metal3
X_WEST, X_EAST = X_BIAS_LEFT - 2.0, X_BIAS_RIGHT + 2.0
X_TAIL, X_OUT, X_VBN = X_WEST - 0.9, X_EAST + 0.9, X_WEST - 0.3
bias_lines = []
for index, row in enumerate(bias_rows):
    y = index * BIAS_PITCH
    y_gate, y_vss = y - 0.47, y - 1.6
    y_tail, y_out = y + BIAS_FINGER + 1.3, y + BIAS_FINGER + 1.9
    bias_lines.append((y_gate, y_vss, y_tail, y_out))
    contacts = []
    for name, device in row:
        if name == "D":
            dummy(device, y_gate, y_vss)
            continue
        for x in unit(device, y_gate, y_vss, y_tail if name == "T" else y_out):
            via(x, y_gate, "Metal1", "Metal2", vertical=False)
            contacts.append(x)
    wire("Metal2", [(X_VBN, y_gate), (contacts[-1], y_gate)])
    rect("Metal1", X_WEST - 0.3, y_vss - 0.35, X_EAST + 0.3, y_vss + 0.35)
    for x in range(int(X_BIAS_LEFT) + 2, int(X_BIAS_RIGHT) - 1, 6):
        pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y_vss - 0.39)
    wire("Metal3", [(X_TAIL, y_tail), (X_EAST, y_tail)])
    wire("Metal3", [(X_WEST, y_out), (X_OUT, y_out)])
Y_BIAS_GATE, Y_BIAS_VSS = bias_lines[0][:2]
Y_BIAS_TAIL, Y_BIAS_OUT = bias_lines[-1][2:]
wire("Metal2", [(X_VBN, bias_lines[0][0]), (X_VBN, bias_lines[-1][0])])

# Input pair, interdigitated: A is XM1 (INN, D1), B is XM2 (INP, D2)
# The pair, the mirror and the second stage have 8 um fingers, within the
# models' 10 um, so that the extracted TIA keeps few devices. The mirror and the
# second stage share that finger, because their ratio sets D2's systematic offset.
# Eight units of two fingers in ABBA order share one centroid; dummies on TAIL
# close the row.
FINGER = 8.0
Y_PAIR = Y_BIAS_OUT + 4.7
pair = place_row([("D", "nmos", "8u", "1u", 1)] + [(kind, "nmos", "16u", "1u", 2) for kind in "ABBA" * 2]
                 + [("D", "nmos", "8u", "1u", 1)], Y_PAIR)
Y_PAIR_GATE, Y_INN, Y_INP, Y_TAIL, Y_PAIR_VSS = Y_PAIR - 0.47, Y_PAIR - 1.3, Y_PAIR - 1.9, Y_PAIR - 2.6, Y_PAIR - 3.8
Y_D1, Y_D2, Y_OUT = Y_PAIR + FINGER + 1.3, Y_PAIR + FINGER + 2.05, Y_PAIR + FINGER + 2.8
X_PAIR_LEFT, X_PAIR_RIGHT = pair[0][1].left, pair[-1][1].right
for name, device in pair:
    if name == "D":
        dummy(device, Y_PAIR_GATE, Y_TAIL)
        continue
    y_input = Y_INN if name == "A" else Y_INP
    for x in unit(device, Y_PAIR_GATE, Y_TAIL, Y_D1 if name == "A" else Y_D2):
        via(x, Y_PAIR_GATE, "Metal1", "Metal2")
        wire("Metal2", [(x, Y_PAIR_GATE), (x, y_input)], 0.2)
        square("Metal2", x, y_input, 0.2, 0.29)
        via(x, y_input, "Metal2", "Metal3")
rect("Metal1", X_TAIL - 0.3, Y_TAIL - 0.22, X_PAIR_RIGHT + 0.5, Y_TAIL + 0.22)
rect("Metal1", X_PAIR_LEFT - 0.5, Y_PAIR_VSS - 0.35, X_EAST + 0.3, Y_PAIR_VSS + 0.35)
for x in range(int(X_PAIR_LEFT) + 1, int(X_PAIR_RIGHT), 5):
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, Y_PAIR_VSS - 0.39)

# Mirror, interdigitated above the pair: A is XM3 (diode, D1), B is XM4 (D2)
# The second stage XM6 follows on the same row, its gate on D2.
Y_MIRROR = Y_OUT + 1.7
mirror = place_row([("D", "pmos", "8u", "2u", 1)] + [(kind, "pmos", "16u", "2u", 2) for kind in "ABBA"]
                   + [("D", "pmos", "8u", "2u", 1)], Y_MIRROR)
X_MIRROR_LEFT, X_MIRROR_RIGHT = mirror[0][1].left, mirror[-1][1].right
stage = Device("pmos", "64u", "1u", 8, round(X_MIRROR_RIGHT + 1.6, 3), Y_MIRROR)
Y_PMOS_GATE, Y_VDD = Y_MIRROR + FINGER + 0.47, Y_MIRROR + FINGER + 1.6
mirror_gates = []
for name, device in mirror:
    if name == "D":
        dummy(device, Y_PMOS_GATE, Y_VDD)
        continue
    for x in unit(device, Y_PMOS_GATE, Y_VDD, Y_D1 if name == "A" else Y_D2):
        via(x, Y_PMOS_GATE, "Metal1", "Metal2", vertical=False)
        mirror_gates.append(x)
for x in unit(stage, Y_PMOS_GATE, Y_VDD, Y_OUT):
    via(x, Y_PMOS_GATE, "Metal1", "Metal2", vertical=False)

# D1 and D2 between the pair and the mirror, each also to its gate bar above the row
X_D1_RISER = X_MIRROR_LEFT - 0.9
X_D2_RISER = round((X_MIRROR_RIGHT + stage.left) / 2, 3)
wire("Metal2", [(X_D1_RISER, Y_PMOS_GATE), (mirror_gates[-1], Y_PMOS_GATE)])
wire("Metal2", [(X_D2_RISER, Y_PMOS_GATE), (stage.strips[-2], Y_PMOS_GATE)])
for x, y in ((X_D1_RISER, Y_D1), (X_D2_RISER, Y_D2)):
    wire("Metal2", [(x, Y_PMOS_GATE), (x, y)])
    via(x, y, "Metal2", "Metal3")
for y in (Y_D1, Y_D2):
    wire("Metal3", [(min(X_PAIR_LEFT, X_D1_RISER), y), (max(X_PAIR_RIGHT, X_D2_RISER), y)])
wire("Metal3", [(stage.left, Y_OUT), (X_OUT, Y_OUT)])

# Supplies: VDD over the PMOS row with its well taps, VSS joined on the east side
rect("Metal1", X_MIRROR_LEFT - 0.5, Y_VDD - 0.22, stage.right + 0.5, Y_VDD + 1.2)
for x in range(int(X_MIRROR_LEFT) + 1, int(stage.right), 5):
    pcell("ntap1", {"w": "1u", "l": "1u"}, x - 0.5, Y_VDD + 0.2)
rect("NWell", X_MIRROR_LEFT - 0.6, Y_MIRROR - 0.6, stage.right + 0.6, Y_VDD + 1.7)
rect("pSD", X_MIRROR_LEFT - 0.3, Y_MIRROR - 0.3, stage.right + 0.3, Y_MIRROR + FINGER + 0.3)
for y in [lines[1] for lines in bias_lines] + [Y_PAIR_VSS]:
    via(X_EAST, y, "Metal1", "Metal2")
wire("Metal2", [(X_EAST, Y_BIAS_VSS), (X_EAST, Y_PAIR_VSS)])

# TAIL and OUT up the west and east sides on Metal4
for _, _, y_tail, y_out in bias_lines:
    stack(X_TAIL, y_tail, "Metal3", "Metal4")
    stack(X_OUT, y_out, "Metal3", "Metal4")
stack(X_TAIL, Y_TAIL, "Metal1", "Metal4")
wire("Metal4", [(X_TAIL, bias_lines[0][2]), (X_TAIL, Y_TAIL)])
stack(X_OUT, Y_OUT, "Metal3", "Metal4")

# Passives on top: Rf in eight legs, Cf, Cc and Rz
# Rf's legs run in series from INN at the first leg's foot to FB at the last one's.
Y_PASSIVE = Y_VDD + 3.8
RF_LEG = 48.39
RF_PITCH = 2.2
X_RF = X_WEST + 1.0
for index in range(8):
    pcell("rppd", {"w": "1u", "l": f"{RF_LEG}u", "b": 0}, X_RF + index * RF_PITCH, Y_PASSIVE)
for index in range(7):
    y = Y_PASSIVE + (RF_LEG + 0.28 if index % 2 == 0 else -0.28)
    rect("Metal1", X_RF + index * RF_PITCH + 0.02, y - 0.15, X_RF + (index + 1) * RF_PITCH + 0.98, y + 0.15)
X_INN_FOOT, X_FB_FOOT = X_RF + 0.5, X_RF + 7 * RF_PITCH + 0.5
Y_FOOT = Y_PASSIVE - 0.28


def mim(x, y, size):
    """cap_cmim with its bottom plate (Metal5) at (x, y)"""
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)


def top_plate_tab(x_mim, y_mim, size, y_to, x_at):
    # TopMetal1 from the plate down past the bottom plate, then TopVia1 to Metal5 and Via4 to Metal4
    rect("TopMetal1", x_at - 0.9, y_to - 0.9, x_at + 0.9, y_mim + size / 2)
    square("TopVia1", x_at, y_to, 0.42)
    square("Metal5", x_at, y_to, 1.0)
    via(x_at, y_to, "Metal4", "Metal5")
    square("Metal4", x_at, y_to, 0.5)


CF, CC = 28.0, 36.0
X_CF = X_RF + 8 * RF_PITCH + 3.0
X_CC = X_CF + CF + 6.0
mim(X_CF, Y_PASSIVE + 3.0, CF)
mim(X_CC, Y_PASSIVE + 3.0, CC)
Y_TAB = Y_PASSIVE

# INN: Rf's foot, Cf's top plate and the pair's gate line
X_INN = X_INN_FOOT
stack(X_INN, Y_FOOT, "Metal1", "Metal4")
top_plate_tab(X_CF, Y_PASSIVE + 3.0, CF, Y_TAB - 0.8, X_CF + 2.0)
wire("Metal4", [(X_INN, Y_FOOT), (X_INN, Y_TAB - 0.8), (X_CF + 2.0, Y_TAB - 0.8)])
wire("Metal4", [(X_INN, Y_FOOT), (X_INN, Y_INN)])
stack(X_INN, Y_INN, "Metal3", "Metal4")
wire("Metal3", [(X_INN, Y_INN), (X_PAIR_RIGHT, Y_INN)])
wire("Metal3", [(X_WEST, Y_INP), (X_PAIR_RIGHT, Y_INP)])

# FB: the last leg's foot and Cf's bottom plate, under INN on Metal3
Y_FB = Y_TAB - 1.6
stack(X_FB_FOOT, Y_FOOT, "Metal1", "Metal3")
X_CF_BOTTOM = X_CF + CF - 2.0
rect("Metal5", X_CF_BOTTOM - 0.5, Y_FB - 0.4, X_CF_BOTTOM + 0.5, Y_PASSIVE + 3.0)
stack(X_CF_BOTTOM, Y_FB, "Metal3", "Metal5")
wire("Metal3", [(X_FB_FOOT, Y_FOOT), (X_FB_FOOT, Y_FB), (X_CF_BOTTOM, Y_FB)])

# D2: Cc's top plate down to the D2 riser
top_plate_tab(X_CC, Y_PASSIVE + 3.0, CC, Y_TAB - 0.8, X_CC + 2.0)
wire("Metal4", [(X_CC + 2.0, Y_TAB - 0.8), (X_D2_RISER, Y_TAB - 0.8), (X_D2_RISER, Y_PMOS_GATE)])
stack(X_D2_RISER, Y_PMOS_GATE, "Metal2", "Metal4")

# CZ: Cc's bottom plate to Rz, and Rz's foot to OUT
X_RZ = X_CC + CC + 3.0
pcell("rppd", {"w": "1u", "l": "10u", "b": 0}, X_RZ, Y_PASSIVE)
X_CC_BOTTOM = X_CC + CC - 2.0
rect("Metal5", X_CC_BOTTOM - 0.5, Y_PASSIVE + 3.0, X_RZ + 0.5 + 0.5, Y_PASSIVE + 10.28 + 0.5)
stack(X_RZ + 0.5, Y_PASSIVE + 10.28, "Metal1", "Metal5")
stack(X_RZ + 0.5, Y_PASSIVE - 0.28, "Metal1", "Metal4")
wire("Metal4", [(X_RZ + 0.5, Y_PASSIVE - 0.28), (X_OUT, Y_PASSIVE - 0.28), (X_OUT, bias_lines[0][3])])

# Ports
for name, text, x, y in (("Metal1", "VDD", stage.right, Y_VDD), ("Metal1", "VSS", X_EAST, Y_BIAS_VSS),
                         ("Metal3", "INN", X_PAIR_RIGHT, Y_INN), ("Metal3", "INP", X_WEST, Y_INP),
                         ("Metal4", "OUT", X_OUT, Y_OUT), ("Metal3", "FB", X_FB_FOOT, Y_FB),
                         ("Metal2", "VBN", X_VBN, Y_BIAS_GATE)):
    label(name, text, x, y)

# GDS
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/tia.gds")
os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
layout.write(gds)
box = top.dbbox()
print("tia: %.2f x %.2f um, %s" % (box.width(), box.height(), gds))

# Picture, with a caption that is not in the GDS
caption = "tia (%.1f x %.1f um), generated by layout/tia.py" % (box.width(), box.height())
top.shapes(layout.layer(63, 0)).insert(db.DText(caption, box.left, box.bottom - 2.0))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(2.0, 5.0))
view.save_image(PICTURE, 900, 900)
