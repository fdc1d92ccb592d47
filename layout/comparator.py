#!/usr/bin/env python3
"""miclockin comparator: StrongARM core in common centroid between two rows of kit cells; writes the GDS and doc/comparator_layout.png."""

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
PICTURE = os.path.join(ROOT, "doc/comparator_layout.png")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
PIN = (8, 2)
BOUNDARY = (189, 4)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")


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


def dogleg(name, x_start, y_start, x_bend, x_end_bend, y_end, x_end, half=0.15, corner=0.05):
    # Horizontal, 45 degree, horizontal. Every vertex stays on the 5 nm grid, and
    # the slanted part is sqrt(2) * (half + corner) = 0.28 um wide.
    s = 1 if x_end_bend > x_bend else -1
    t = 1 if y_end > y_start else -1
    k = -s * t * corner
    points = [(x_start, y_start + half), (x_bend + k, y_start + half), (x_end_bend + k, y_end + half),
              (x_end, y_end + half), (x_end, y_end - half), (x_end_bend - k, y_end - half),
              (x_bend - k, y_start - half), (x_start, y_start - half)]
    top.shapes(layer(name)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def crossing(x_start, y_start, x_end, y_end, bridge):
    # Two mirrored nets cross the axis, from (-x_start, y_start) to (x_end, y_end)
    # and from (x_start, y_start) to (-x_end, y_end), in Metal2 doglegs. The net
    # starting on the side of bridge (-1 or 1) takes its slanted part on Metal3.
    wire("Metal2", [(bridge * x_start, y_start), (bridge * 0.5, y_start)])
    dogleg("Metal3", bridge * 0.9, y_start, bridge * 0.5, -bridge * 0.5, y_end, -bridge * 0.9)
    via(bridge * 0.7, y_start, "Metal2", "Metal3", vertical=False)
    via(-bridge * 0.7, y_end, "Metal2", "Metal3", vertical=False)
    wire("Metal2", [(-bridge * 0.5, y_end), (-bridge * x_end, y_end)])
    dogleg("Metal2", -bridge * (x_start + 0.15), y_start, -bridge * 0.5, bridge * 0.5, y_end,
           bridge * (x_end + 0.15))


def via(x, y, lower, upper, vertical=True, pad_lower=False):
    # One cut with its upper pad, 0.29 um along the wire and 0.2 across
    cut = ["Via1", "Via2", "Via3"][METALS.index(lower)]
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


def snap(value, low, high):
    # Nearest point of the 5 nm grid inside [low, high]
    grid = 0.005
    low, high = math.ceil(low / grid - 1e-6) * grid, math.floor(high / grid + 1e-6) * grid
    return round(min(max(round(value / grid) * grid, low), high), 3)


# Kit PCells
class Device:
    """One SG13_dev MOS instance, with its strip centres and gates in top-cell um."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

        def boxes(name):
            return [s.dbox for s in cell.each_shape(layer(name)) if s.is_box()]

        activ = max(boxes("Activ"), key=lambda box: box.area())
        self.bottom, self.top = y + activ.bottom, y + activ.top
        self.strips = sorted({round(x + box.center().x, 3) for box in boxes("Metal1")})
        self.gates = sorted({(round(x + box.left, 3), round(x + box.right, 3)) for box in boxes("GatPoly")})


def drop(device, index, y_end, width=0.3):
    # Metal1 from a source or drain strip out of the active area to y_end
    x = device.strips[index]
    edge = device.bottom if y_end < device.bottom else device.top
    rect("Metal1", x - width / 2, edge, x + width / 2, y_end)


def gate_bar(device, y_bar, reach=None):
    # Poly fingers carried 0.18 um past the active area to a 0.3 um bar
    left, right = device.gates[0][0], device.gates[-1][1]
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

    def __init__(self, name, x, y_rail, flip):
        if name not in kit_cells:
            kit_cells[name] = layout.create_cell(name)
            kit_cells[name].copy_tree(library.cell(name))
        cell = kit_cells[name]
        self.width = cell.dbbox_per_layer(layout.layer(*BOUNDARY)).width()

        # VDD rail at the bottom of the row in both orientations; flip mirrors in x
        self.trans = (db.DTrans(db.DTrans.R180, x + self.width, y_rail + self.HEIGHT) if flip
                      else db.DTrans(db.DTrans.M0, x, y_rail + self.HEIGHT))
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


# Input pair, cross-quad
# Two rows of two units, each unit two 1 um fingers with the drain in the middle:
# B A below and A B above, so the pair is mirror symmetric about x = 0 with dp and
# dn swapped, and both devices share one centroid. Dummies close each row on the
# shared tail diffusion, with their gates on tail too.
ROW_LOW, ROW_HIGH = 0.0, 3.0
UNIT = ("nmos", "2u", "1u", "2")
units = {("B", "low"): Device(*UNIT, -2.91, ROW_LOW), ("A", "low"): Device(*UNIT, -0.15, ROW_LOW),
         ("A", "high"): Device(*UNIT, -2.91, ROW_HIGH), ("B", "high"): Device(*UNIT, -0.15, ROW_HIGH)}
dummies = {row: [Device("nmos", "1u", "1u", "1", x, y) for x in (-4.29, 2.61)]
           for row, y in (("low", ROW_LOW), ("high", ROW_HIGH))}
TAIL_X = (-4.14, -2.76, 0.0, 2.76, 4.14)

Y_GATE_LOW, Y_GATE_HIGH = -0.47, 4.47
Y_DRAIN_LOW, Y_DRAIN_HIGH = 1.5, 2.5
Y_INP, Y_INN, Y_TAIL = -1.1, -1.65, -2.1
X_INPUT = 5.2

# Tail strips: down to the tail bus from the lower row, straight through between rows
for x in TAIL_X:
    rect("Metal1", x - 0.15, Y_TAIL, x + 0.15, ROW_LOW)
    rect("Metal1", x - 0.15, ROW_LOW + 1.0, x + 0.15, ROW_HIGH)
rect("Metal1", TAIL_X[0] - 0.15, Y_TAIL - 0.15, TAIL_X[-1] + 0.15, Y_TAIL + 0.15)

# Gates: lower row below, upper row above
for (_, level), unit in units.items():
    y = Y_GATE_LOW if level == "low" else Y_GATE_HIGH
    gate_bar(unit, y)
    poly_contact(unit.strips[1], y)
for level, y in (("low", Y_GATE_LOW), ("high", Y_GATE_HIGH)):
    for dummy, outer in zip(dummies[level], (0, 1)):
        x = sum(dummy.gates[0]) / 2
        gate_bar(dummy, y)
        poly_contact(x, y)
        wire("Metal1", [(x, y), (dummy.strips[outer], y)], 0.31)
        if level == "high":
            drop(dummy, outer, y)

# INP and INN
# Each input reaches its lower-row unit from the outside of its own half. The
# INN stub hops over the INP run on Metal3; both are held by the input filter.
inp_low, inn_low = units[("A", "low")].strips[1], units[("B", "low")].strips[1]
inp_high, inn_high = units[("A", "high")].strips[1], units[("B", "high")].strips[1]
for x, y in ((inp_low, Y_GATE_LOW), (inp_high, Y_GATE_HIGH), (inn_high, Y_GATE_HIGH)):
    via(x, y, "Metal1", "Metal2")
wire("Metal2", [(inp_low, Y_GATE_LOW), (inp_low, Y_INP), (-X_INPUT, Y_INP), (-X_INPUT, Y_GATE_HIGH),
                (inp_high, Y_GATE_HIGH)])
stack(inn_low, Y_GATE_LOW, "Metal1", "Metal3")
wire("Metal3", [(inn_low, Y_GATE_LOW), (inn_low, Y_INN)])
via(inn_low, Y_INN, "Metal2", "Metal3")
wire("Metal2", [(inn_low, Y_INN), (X_INPUT, Y_INN), (X_INPUT, Y_GATE_HIGH), (inn_high, Y_GATE_HIGH)])

# Drains meet between the rows
# dp and dn cross on the axis in two 45 degree doglegs; only the short slanted
# part of dp is on Metal3, so the two nets differ by that bridge alone.
for (_, level), unit in units.items():
    x = unit.strips[1]
    y = Y_DRAIN_LOW if level == "low" else Y_DRAIN_HIGH
    rect("Metal1", x - 0.15, y, x + 0.15, unit.top if level == "low" else unit.bottom)
    via(x, y, "Metal1", "Metal2", vertical=False, pad_lower=True)
crossing(inn_high, Y_DRAIN_HIGH, inp_low, Y_DRAIN_LOW, bridge=-1)

# Tail switch
Y_TAIL_GATE, Y_VSS = -3.95, -5.0
tail = Device("nmos", "2u", "0.13u", "2", -0.66, -3.6)
drop(tail, 1, Y_TAIL)
drop(tail, 0, Y_VSS)
drop(tail, 2, Y_VSS)
gate_bar(tail, Y_TAIL_GATE)
poly_contact(0.0, Y_TAIL_GATE)

# Latch: NMOS and PMOS of each side stacked as an inverter, the sides mirrored
# The fingers run straight through from NMOS to PMOS. on and op cross on the axis
# the same way as dp and dn. op takes the Metal3 bridge there, so its extra
# capacitance offsets that of dp on the other side.
Y_SOURCE, Y_LATN, Y_LATP = 5.2, 5.8, 9.0
Y_GATE, Y_CROSS = 7.3, 8.3
X_GATE = 2.0
latn = [Device("nmos", "2u", "0.5u", "2", x, Y_LATN) for x in (-4.29, 2.23)]
latp = [Device("pmos", "2u", "0.5u", "2", x, Y_LATP) for x in (-4.29, 2.23)]
for n, p, sign in ((latn[0], latp[0], -1), (latn[1], latp[1], 1)):
    for x1, x2 in n.gates:
        rect("GatPoly", x1, n.top + 0.18, x2, p.bottom - 0.18)
    gate_bar(n, Y_GATE, reach=sign * X_GATE)
    poly_contact(sign * X_GATE, Y_GATE)
    via(sign * X_GATE, Y_GATE, "Metal1", "Metal2")
    rect("Metal1", n.strips[1] - 0.15, n.top, n.strips[1] + 0.15, p.bottom + 0.45)
    for index in (0, 2):
        drop(n, index, Y_SOURCE)
        via(n.strips[index], Y_SOURCE, "Metal1", "Metal2", vertical=False, pad_lower=True)
    via(n.strips[1], Y_CROSS, "Metal1", "Metal2", vertical=False)
crossing(latn[1].strips[1], Y_CROSS, X_GATE, Y_GATE, bridge=1)

# dp and dn up to the latch sources and the reset switches
X_RISER, Y_JUMP = 6.15, 9.25
for x, sign in ((inp_high, -1), (inn_high, 1)):
    via(x, Y_DRAIN_HIGH, "Metal2", "Metal3")
    wire("Metal3", [(x, Y_DRAIN_HIGH), (x, Y_SOURCE)])
    via(x, Y_SOURCE, "Metal2", "Metal3")
    wire("Metal2", [(x, Y_SOURCE), (sign * X_RISER, Y_SOURCE), (sign * X_RISER, Y_JUMP)])

# Reset switches: dp or dn and on or op around a shared VDD strip, gates below
Y_RESET_GATE = 8.4
resets = [Device("pmos", "1u", "0.13u", "2", x, Y_LATP) for x in (-5.86, 4.54)]
for reset, drain, sign in ((resets[0], latp[0].strips[1], -1), (resets[1], latp[1].strips[1], 1)):
    inner, outer = sorted((reset.strips[0], reset.strips[2]), key=abs)
    gate_bar(reset, Y_RESET_GATE)
    poly_contact(reset.strips[1], Y_RESET_GATE)
    for x in (inner, outer):
        rect("Metal1", x - 0.15, Y_JUMP - 0.19, x + 0.15, Y_JUMP + 0.19)
        via(x, Y_JUMP, "Metal1", "Metal2", vertical=False)
    via(drain, Y_JUMP, "Metal1", "Metal2", vertical=False, pad_lower=True)
    wire("Metal2", [(inner, Y_JUMP), (drain, Y_JUMP)])
    wire("Metal2", [(outer, Y_JUMP), (sign * X_RISER, Y_JUMP)])

# Kit cell rows, VDD rail at the bottom of each
# The isolation buffers sit over the PMOS core, each side running outwards from its
# first buffer at the axis. The SR latch, the output inverter and the clock buffer
# form a row of their own under the tail switch: a latch that flips during a slow
# decision then kicks nothing but tail, clki and the supplies.
Y_ROW, Y_LOWER = 11.4, -8.78
UPPER = (("isolon2", "sg13g2_buf_1", True), ("isolon1", "sg13g2_buf_1", True),
         ("isolop1", "sg13g2_buf_1", False), ("isolop2", "sg13g2_buf_1", False))
LOWER = (("clkinv", "sg13g2_inv_1", False), ("clkdrv", "sg13g2_inv_4", False),
         ("set", "sg13g2_nand2_1", True), ("reset", "sg13g2_nand2_1", False),
         ("out", "sg13g2_inv_1", False))
row = {}
for cells, x, y in ((UPPER, -3.84, Y_ROW), (LOWER, -6.24, Y_LOWER)):
    for name, kind, flip in cells:
        row[name] = StandardCell(kind, x, y, flip)
        x += row[name].width

# PMOS sources up to the VDD rail
for device, indices in ((latp[0], (0, 2)), (latp[1], (0, 2)), (resets[0], (1,)), (resets[1], (1,))):
    for index in indices:
        drop(device, index, Y_ROW)

# StrongARM outputs to the first buffers
# They turn inwards at once and rise near the axis.
for drain, cell in ((latp[0].strips[1], "isolon1"), (latp[1].strips[1], "isolop1")):
    pin = row[cell].pin("A", y=Y_ROW + 1.7)
    via(*pin, "Metal1", "Metal2")
    wire("Metal2", [(drain, Y_JUMP), (pin[0], Y_JUMP), pin])

# First buffers into the second
for first, second in (("isolon1", "isolon2"), ("isolop1", "isolop2")):
    start = row[first].pin("X", y=Y_ROW + 1.3)
    end = row[second].pin("A", vertical=False)
    via(*start, "Metal1", "Metal2")
    via(*end, "Metal1", "Metal2", vertical=False)
    wire("Metal2", [start, (start[0], end[1]), end], 0.2)

# ons and ops down both sides on Metal3 to the NANDs
X_SIDE, Y_SIDE = 7.2, Y_LOWER + 1.43
for buffer, nand, sign in (("isolon2", "set", -1), ("isolop2", "reset", 1)):
    start = row[buffer].pin("X", y=Y_ROW + 1.1)
    end = row[nand].pin("A", y=Y_LOWER + 2.08)
    stack(*start, "Metal1", "Metal3")
    stack(*end, "Metal1", "Metal3")
    wire("Metal3", [start, (sign * X_SIDE, start[1]), (sign * X_SIDE, Y_SIDE), (end[0], Y_SIDE), end])

# SR latch: q on Metal2 below the pins, qb on Metal3 above them
q_start, q_end = row["set"].pin("Y", y=Y_LOWER + 0.88), row["reset"].pin("B", y=Y_LOWER + 2.08)
via(*q_start, "Metal1", "Metal2")
via(*q_end, "Metal1", "Metal2")
wire("Metal2", [q_start, (q_end[0], q_start[1]), q_end], 0.2)
Y_QB = Y_LOWER + 2.88
qb_ends = [row["reset"].pin("Y", y=Y_LOWER + 1.38), row["set"].pin("B", y=Y_LOWER + 2.08),
           row["out"].pin("A", y=Y_LOWER + 2.08)]
for point in qb_ends:
    stack(*point, "Metal1", "Metal3")
    wire("Metal3", [point, (point[0], Y_QB)], 0.2)
wire("Metal3", [(qb_ends[1][0], Y_QB), (qb_ends[2][0], Y_QB)], 0.2)

# Clock buffer; clki on Metal4 up both sides, so on, op, dp and dn see it alike
X_CLKI, Y_CLKI = 6.5, 10.4
clkb_start = row["clkinv"].pin("Y", y=Y_LOWER + 2.78)
clkb_end = row["clkdrv"].pin("A", x=-3.6)
via(*clkb_start, "Metal1", "Metal2")
via(*clkb_end, "Metal1", "Metal2")
wire("Metal2", [clkb_start, (clkb_end[0], clkb_start[1]), clkb_end], 0.2)
clki = row["clkdrv"].pin("Y", y=Y_LOWER + 2.58)
stack(*clki, "Metal1", "Metal4")
wire("Metal4", [clki, (clki[0], Y_TAIL_GATE)])
wire("Metal4", [(-X_CLKI, Y_TAIL_GATE), (-X_CLKI, Y_CLKI), (X_CLKI, Y_CLKI), (X_CLKI, Y_TAIL_GATE),
                (-X_CLKI, Y_TAIL_GATE)])
for x, y in ((resets[0].strips[1], Y_RESET_GATE), (resets[1].strips[1], Y_RESET_GATE)):
    stack(x, y, "Metal1", "Metal4")
    wire("Metal4", [(x, y), (x, Y_CLKI)])
stack(0.0, Y_TAIL_GATE, "Metal1", "Metal4")

# Supplies
# VSS and VDD come down both sides on Metal2. VSS joins the upper row's VSS rail
# to the lower row's, which also takes the tail switch's sources; VDD joins the
# two rows' VDD rails. The PMOS core shares one well with the upper row.
X_VSS, X_VDD = 7.8, 8.4
Y_ROW_VSS = Y_ROW + StandardCell.HEIGHT
for y, reach in ((Y_ROW_VSS, X_VSS), (Y_VSS, X_VSS), (Y_ROW, X_VDD), (Y_LOWER, X_VDD)):
    rect("Metal1", -reach - 0.15, y - 0.22, reach + 0.15, y + 0.22)
for x_strap, y_low, y_high in ((X_VSS, Y_VSS, Y_ROW_VSS), (X_VDD, Y_LOWER, Y_ROW)):
    for x in (-x_strap, x_strap):
        for y in (y_low, y_high):
            via(x, y, "Metal1", "Metal2")
        wire("Metal2", [(x, y_low), (x, y_high)])
rect("NWell", resets[0].strips[0] - 0.46, Y_LATP - 0.31, resets[1].strips[2] + 0.46, Y_ROW)

# Ports
clk = row["clkinv"].pin("A")
out = row["out"].pin("Y", y=Y_LOWER + 1.28)
for point in (clk, out):
    via(*point, "Metal1", "Metal2")
    square("Metal2", *point, 0.4)
for name, text, x, y in (("Metal2", "INP", -X_INPUT, 1.5), ("Metal2", "INN", X_INPUT, 1.5),
                         ("Metal2", "CLK", *clk), ("Metal2", "OUT", *out),
                         ("Metal1", "VDD", 0.0, Y_ROW), ("Metal1", "VSS", 0.0, Y_VSS)):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, x, y))

# GDS
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/comparator.gds")
os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
layout.write(gds)
box = top.dbbox()
print("comparator: %.2f x %.2f um, %s" % (box.width(), box.height(), gds))

# Picture, with a caption that is not in the GDS
caption = "comparator (%.1f x %.1f um), generated by layout/comparator.py" % (box.width(), box.height())
top.shapes(layout.layer(63, 0)).insert(db.DText(caption, box.left, box.bottom - 0.6))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.5")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(0.5, 1.5))
view.save_image(PICTURE, 900, 1000)
