#!/usr/bin/env python3
"""miclockin I and Q mixers as one pair mirrored about x = 0; writes the GDS and doc/mixer_layout.png."""

import math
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
PICTURE = os.path.join(ROOT, "doc/mixer_layout.png")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = (8, 2)
BOUNDARY = (189, 4)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer")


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


def via(x, y, lower, upper, vertical=True, pad_lower=False):
    # One cut with its upper pad, 0.29 um along the wire and 0.2 across
    cut = ["Via1", "Via2", "Via3", "Via4"][METALS.index(lower)]
    square(cut, x, y, 0.19)
    if pad_lower:
        square(lower, x, y, 0.31)
    square(upper, x, y, *((0.2, 0.29) if vertical else (0.29, 0.2)))


def stack(x, y, lower, upper, vertical=True):
    # Pads between cuts are 0.29 by 0.5 for the 0.144 um2 minimum area
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(x, y, METALS[index], METALS[index + 1], vertical)
        if index + 1 < last:
            square(METALS[index + 1], x, y, *((0.29, 0.5) if vertical else (0.5, 0.29)))


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("GatPoly", x, y, 0.3)
    square("Metal1", x, y, 0.31)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, x, y))


def snap(value, low, high):
    # Nearest point of the 5 nm grid inside [low, high]
    grid = 0.005
    low, high = math.ceil(low / grid - 1e-6) * grid, math.floor(high / grid + 1e-6) * grid
    return round(min(max(round(value / grid) * grid, low), high), 3)


def placement(sign, u, y):
    # Origin at distance u from the axis; the I half (sign -1) is the mirror image of the Q half
    return db.DTrans(db.DTrans.M90, -u, y) if sign < 0 else db.DTrans(u, y)


# Kit PCells
class Device:
    """One SG13_dev instance, with its source and drain strips and gates in top-cell um."""

    def __init__(self, kind, params, sign, u, y):
        cell = layout.create_cell(kind, "SG13_dev", params)
        trans = placement(sign, u, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def boxes(name):
            return [trans * s.dbox for s in cell.each_shape(layer(name)) if s.is_box()]

        activ = boxes("Activ")
        self.bottom = min(box.bottom for box in activ)
        self.top = max(box.top for box in activ)
        self.strips = sorted({round(box.center().x, 3) for box in boxes("Metal1")}, key=lambda x: sign * x)
        self.gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in boxes("GatPoly")},
                            key=lambda gate: sign * gate[0])


def drop(device, index, y_end, width=0.3):
    # Metal1 from a source or drain strip out of the active area to y_end
    x = device.strips[index]
    edge = device.bottom if y_end < device.bottom else device.top
    rect("Metal1", x - width / 2, edge, x + width / 2, y_end)


def gate_bar(device, y_bar, reach=None):
    # Poly fingers carried 0.18 um past the active area to a 0.3 um bar
    left, right = min(g[0] for g in device.gates), max(g[1] for g in device.gates)
    edge = device.bottom - 0.18 if y_bar < device.bottom else device.top + 0.18
    for x1, x2 in device.gates:
        rect("GatPoly", x1, edge, x2, y_bar)
    if reach is not None:
        left, right = min(left, reach - 0.15), max(right, reach + 0.15)
    rect("GatPoly", left, y_bar - 0.15, right, y_bar + 0.15)


# Kit standard cells
library = db.Layout()
library.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
kit_cells = {}


class StandardCell:
    HEIGHT = 3.78

    def __init__(self, name, sign, u, y_rail):
        if name not in kit_cells:
            kit_cells[name] = layout.create_cell(name)
            kit_cells[name].copy_tree(library.cell(name))
        cell = kit_cells[name]
        self.width = cell.dbbox_per_layer(layout.layer(*BOUNDARY)).width()

        # VSS rail at the bottom, as the kit draws it
        self.trans = placement(sign, u, y_rail)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))

        pins = [s.dbox for s in cell.each_shape(layout.layer(*PIN))]
        self.pins = {}
        for shape in cell.each_shape(layout.layer(*TEXT["Metal1"])):
            text = shape.dtext
            for box in pins:
                if box.contains(db.DPoint(text.x, text.y)):
                    self.pins[text.string] = self.trans * box

    def pin(self, name, x=None, y=None, vertical=True):
        # A Via1 centre inside the pin: 0.05 um of Metal1 along the wire, 0.01 across
        box = self.pins[name]
        mx, my = (0.105, 0.145) if vertical else (0.145, 0.105)
        x = box.center().x if x is None else x
        y = box.center().y if y is None else y
        return snap(x, box.left + mx, box.right - mx), snap(y, box.bottom + my, box.top - my)


# MIM array, I and Q in a checkerboard
# Six units a mixer, since the kit's MIM.g rule stops a MIM at 5625 um2. Unit (row, column)
# belongs to I when row + column is even, so the mirror about x = 0 maps I onto Q and both
# centroids sit at the array's centre. All bottom plates share one Metal5 sheet on VSS.
UNIT = 66.54
GAP = 4.0
PITCH = UNIT + GAP
COLUMNS, ROWS = 6, 2
Y_TOP = ROWS * UNIT + GAP
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": "66.54u", "l": "66.54u"})
units = []
for row in range(ROWS):
    for column in range(COLUMNS):
        left, bottom = (column - 3) * PITCH + GAP / 2, row * PITCH
        top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(left, bottom)))
        units.append((row, column, "I" if (row + column) % 2 == 0 else "Q", left + UNIT / 2))
X_ARRAY = 3 * PITCH - GAP / 2 + 0.6
rect("Metal5", -X_ARRAY, -0.6, X_ARRAY, Y_TOP + 0.6)

# Top plates out to islands beyond the array's edge
# Each plate leaves by a TopMetal1 stub at the middle of its outer edge, drops through TopVia1
# to a Metal5 island and Via4 to Metal4, and joins its net on one of two Metal4 tracks along
# that edge. In each half row the net with two units takes the near track, the other the far one.
Y_ISLAND, Y_NEAR, Y_FAR = 2.4, 4.0, 7.2
tracks = {}
for row, side in ((0, -1), (1, 1)):
    edge = 0.0 if row == 0 else Y_TOP
    y_island, y_near, y_far = edge + side * Y_ISLAND, edge + side * Y_NEAR, edge + side * Y_FAR
    for sign in (-1, 1):
        half = [(net, x) for r, _, net, x in units if r == row and x * sign > 0]
        near = max("IQ", key=lambda net: sum(1 for n, _ in half if n == net))
        for net, x in half:
            rect("TopMetal1", x - 1.0, edge - side * 1.0, x + 1.0, edge + side * 3.05)
            square("TopVia1", x, y_island, 0.42)
            square("Metal5", x, y_island, 0.62)
            square("Via4", x, y_island, 0.19)
            square("Metal4", x, y_island, 0.62)
            y_track = y_near if net == near else y_far
            tracks.setdefault((row, sign, net), (y_track, []))[1].append(x)
            if net == near:
                wire("Metal4", [(x, y_island), (x, y_track)], 0.5)
            else:
                via(x, y_island, "Metal3", "Metal4", pad_lower=True)
                wire("Metal3", [(x, y_island), (x, y_track)])
                via(x, y_track, "Metal3", "Metal4", vertical=False)

    # The tracks swap at the axis. The left half's near net goes straight across on Metal4 and
    # the other net bridges on Metal3, Q below the array and I above it, so each net takes one bridge.
    left_near = max("IQ", key=lambda net: len(tracks[(row, -1, net)][1]))
    left_far = "Q" if left_near == "I" else "I"
    y_middle = (y_near + y_far) / 2
    wire("Metal4", [(0.0, y_near), (0.0, y_far)], 0.5)
    via(-1.0, y_far, "Metal3", "Metal4", vertical=False, pad_lower=True)
    wire("Metal3", [(-1.0, y_far), (-1.0, y_middle), (1.0, y_middle), (1.0, y_near)])
    via(1.0, y_near, "Metal3", "Metal4", vertical=False, pad_lower=True)
    ends = {(-1, left_near): 0.0, (1, left_near): 0.0, (-1, left_far): -1.0, (1, left_far): 1.0}
    for (sign, net), x_end in ends.items():
        y_track, xs = tracks[(row, sign, net)]
        wire("Metal4", [(x_end, y_track), (max(xs, key=abs), y_track)], 0.5)

# R_m row
# Ten rppd segments of 48.5 um side by side at a 2 um pitch, in the order D I Q Q I Q I I Q D.
# The order is mirror symmetric with I and Q swapped, and both centroids sit on the axis.
# I runs through segments 0, 3, 5 and 6 from XI to OUTI, Q through their mirror images.
R_PITCH, Y_R = 2.0, 8.0
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "48.5u", "b": 0})
R_LENGTH = 48.5
Y_HEAD_LOW, Y_HEAD_HIGH = Y_R - 0.28, Y_R + R_LENGTH + 0.28


def seg(k):
    return (k - 3.5) * R_PITCH


for k in range(-1, 9):
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(seg(k) - 0.5, Y_R)))

# Dummies: both heads on VSS through Metal1 along the body, which the VSS rail crosses
for x in (seg(-1), seg(8)):
    rect("Metal1", x - 0.48, Y_HEAD_LOW - 0.15, x + 0.48, Y_HEAD_HIGH + 0.15)

# Upper heads: I 0 to 3 and Q 7 to 4 on Metal2, Q 1 to 2 and I 5 to 6 on Metal1
for a, b in ((0, 3), (7, 4)):
    for k in (a, b):
        via(seg(k), Y_HEAD_HIGH, "Metal1", "Metal2", vertical=False)
    wire("Metal2", [(seg(a), Y_HEAD_HIGH), (seg(b), Y_HEAD_HIGH)])
for a, b in ((1, 2), (5, 6)):
    wire("Metal1", [(seg(a), Y_HEAD_HIGH), (seg(b), Y_HEAD_HIGH)])

# Lower heads: I 3 to 5 on Metal2, Q 4 to 2 on Metal3 below it
# The two links overlap between the middle segments, so they take different metals.
Y_LINK_I, Y_LINK_Q = Y_HEAD_LOW - 0.82, Y_HEAD_LOW - 1.42
for k in (3, 5):
    via(seg(k), Y_HEAD_LOW, "Metal1", "Metal2", vertical=False)
wire("Metal2", [(seg(3), Y_HEAD_LOW), (seg(3), Y_LINK_I), (seg(5), Y_LINK_I), (seg(5), Y_HEAD_LOW)])
for k in (4, 2):
    stack(seg(k), Y_HEAD_LOW, "Metal1", "Metal3")
wire("Metal3", [(seg(4), Y_HEAD_LOW), (seg(4), Y_LINK_Q), (seg(2), Y_LINK_Q), (seg(2), Y_HEAD_LOW)])

# OUTI and OUTQ: the inner chain ends to the risers on the other side of the axis
# Each riser is a Metal3 line from the far track below the array to the near track above it.
X_RISER, Y_OUT = 12.0, Y_HEAD_LOW - 2.22
for k, sign, net in ((6, 1, "I"), (1, -1, "Q")):
    stack(seg(k), Y_HEAD_LOW, "Metal1", "Metal3")
    wire("Metal3", [(seg(k), Y_HEAD_LOW), (seg(k), Y_OUT), (sign * X_RISER, Y_OUT)])
    y_low = tracks[(0, sign, net)][0]
    y_high = tracks[(1, sign, net)][0]
    wire("Metal3", [(sign * X_RISER, y_low), (sign * X_RISER, y_high)])
    for y in (y_low, y_high):
        via(sign * X_RISER, y, "Metal3", "Metal4", vertical=False)
    label("Metal3", "OUT" + net, sign * X_RISER, Y_OUT)

# Switches and clock drivers, one half for each mixer
# Each half has its NMOS below the kit cell row and its PMOS above it in the row's well, the
# transmission gate's IN and X lines on Metal2 across the row and the clock drivers further out.
# Both halves and the R_m row sit under the lower MIM row, below the VSS sheet.
Y_RAIL, Y_NMOS, Y_PMOS = 20.0, 10.0, 25.5
Y_VDD = Y_RAIL + StandardCell.HEIGHT
Y_DROP_LOW, Y_DROP_PMOS = 9.3, 24.75
Y_GATE_N, Y_GATE_P, Y_X_BAR, Y_CLKB = 18.6, 34.1, 34.8, 35.3
U_SWITCH, U_X, U_CELLS = 14.0, 12.9, 17.0
Y_IN = 4.5
Y_PORT = -8.0
for sign, net in ((-1, "I"), (1, "Q")):
    nmos = Device("nmos", {"w": "8u", "l": "0.5u", "ng": 1}, sign, U_SWITCH, Y_NMOS)
    pmos = Device("pmos", {"w": "16u", "l": "0.5u", "ng": 2}, sign, U_SWITCH, Y_PMOS)
    inner = StandardCell("sg13g2_inv_2", sign, U_CELLS, Y_RAIL)
    outer = StandardCell("sg13g2_inv_2", sign, U_CELLS + inner.width, Y_RAIL)
    row_end = U_CELLS + inner.width + outer.width
    x_in, x_x = nmos.strips[1], nmos.strips[0]

    # NMOS: X on the strip nearer the axis, IN on the other, gate contact towards the axis
    for index in (0, 1):
        drop(nmos, index, Y_DROP_LOW - 0.15)
        via(nmos.strips[index], Y_DROP_LOW, "Metal1", "Metal2")
    x_gate_n = sign * (U_SWITCH - 0.4)
    gate_bar(nmos, Y_GATE_N, reach=x_gate_n)
    poly_contact(x_gate_n, Y_GATE_N)

    # PMOS: IN on the middle strip, X on the two outer strips joined above
    drop(pmos, 1, Y_DROP_PMOS - 0.2)
    via(pmos.strips[1], Y_DROP_PMOS, "Metal1", "Metal2")
    for index in (0, 2):
        drop(pmos, index, Y_X_BAR + 0.15)
    rect("Metal1", pmos.strips[0] - sign * 0.15, Y_X_BAR - 0.15, pmos.strips[2] + sign * 0.15, Y_X_BAR + 0.15)
    via(pmos.strips[0], Y_X_BAR, "Metal1", "Metal2", vertical=False)
    x_gate_p = sign * (U_SWITCH + 2.5)
    gate_bar(pmos, Y_GATE_P, reach=x_gate_p)
    poly_contact(x_gate_p, Y_GATE_P)
    rect("NWell", sign * (U_SWITCH - 0.31), Y_RAIL + 1.75, sign * (row_end + 0.24), pmos.top + 0.31)

    # X: PMOS and NMOS to the outer end of the chain
    wire("Metal2", [(x_x, Y_X_BAR), (sign * U_X, Y_X_BAR), (sign * U_X, Y_HEAD_LOW),
                    (seg(0 if net == "I" else 7), Y_HEAD_LOW)])
    wire("Metal2", [(sign * U_X, Y_DROP_LOW), (x_x, Y_DROP_LOW)])
    via(seg(0 if net == "I" else 7), Y_HEAD_LOW, "Metal1", "Metal2", vertical=False)

    # IN: from the axis to the NMOS and up to the PMOS
    wire("Metal2", [(0.0, Y_IN), (x_in, Y_IN), (x_in, Y_DROP_PMOS)])

    # Clock drivers: CLK into the outer inverter, CLKB to the inner one and the PMOS gate,
    # CLKT from the inner one to the NMOS gate on Metal3
    clk = outer.pin("A")
    clkb = outer.pin("Y")
    clkb_in = inner.pin("A")
    clkt = inner.pin("Y")
    for point in (clk, clkb, clkb_in):
        via(*point, "Metal1", "Metal2")
    via(x_gate_p, Y_GATE_P, "Metal1", "Metal2")
    wire("Metal2", [clkb, (clkb[0], Y_CLKB), (x_gate_p, Y_CLKB), (x_gate_p, Y_GATE_P)])
    wire("Metal2", [clkb_in, (clkb_in[0], Y_CLKB)])
    stack(*clkt, "Metal1", "Metal3")
    stack(x_gate_n, Y_GATE_N, "Metal1", "Metal3")
    wire("Metal3", [clkt, (clkt[0], Y_GATE_N), (x_gate_n, Y_GATE_N)])
    wire("Metal2", [clk, (clk[0], Y_PORT)])
    label("Metal2", "CLK" + net, clk[0], Y_PORT)

    # VDD rail out to the Metal4 line across the axis
    rect("Metal1", sign * U_CELLS, Y_VDD - 0.22, sign * (row_end + 0.8), Y_VDD + 0.22)
    stack(sign * (row_end + 0.5), Y_VDD, "Metal1", "Metal4")

# Supplies
# VSS is one Metal1 rail through both rows of kit cells, the dummies and the switches, tied
# to the MIM sheet on the axis. VDD crosses on Metal4 under the array.
rect("Metal1", -row_end, Y_RAIL - 0.22, row_end, Y_RAIL + 0.22)
stack(0.0, Y_RAIL, "Metal1", "Metal5")
wire("Metal4", [(-row_end - 0.5, Y_VDD), (row_end + 0.5, Y_VDD)], 0.5)

# Ports
wire("Metal2", [(0.0, Y_IN), (0.0, Y_PORT)])
label("Metal2", "IN", 0.0, Y_PORT)
label("Metal1", "VSS", 0.0, Y_RAIL)
label("Metal4", "VDD", 0.0, Y_VDD)

# GDS
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/mixer.gds")
os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
layout.write(gds)
box = top.dbbox()
print("mixer: %.2f x %.2f um, %s" % (box.width(), box.height(), gds))

# Picture, with a caption that is not in the GDS
caption = "mixer (%.1f x %.1f um), generated by layout/mixer.py" % (box.width(), box.height())
top.shapes(layout.layer(63, 0)).insert(db.DText(caption, box.left, box.bottom - 6.0))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "5")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(5.0, 15.0))
view.save_image(PICTURE, 1400, 560)
