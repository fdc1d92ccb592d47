#!/usr/bin/env python3
"""miclockin output followers: the I and Q OTAs mirrored about x = 0; writes the GDS and doc/buffer_layout.png."""

import collections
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
PICTURE = os.path.join(ROOT, "doc/buffer_layout.png")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("buffer")


def layer(name):
    return layout.layer(*LAYERS[name])


# Drawing helpers, in um
def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, width, height=None):
    height = width if height is None else height
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(x, y, lower, upper, vertical=True):
    # One cut with its upper pad, 0.29 um along the wire and 0.2 across
    cut = ["Via1", "Via2"][METALS.index(lower)]
    square(cut, x, y, 0.19)
    square(upper, x, y, *((0.2, 0.29) if vertical else (0.29, 0.2)))


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("GatPoly", x, y, 0.3)
    square("Metal1", x, y, 0.31)


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, x, y))


# Floor plan
# Each follower is a column of rows, its local u running outwards from the axis:
# I at x = -u, Q at x = +u. A row's gates and drains leave on its gate side, its
# sources on the other side, into the channel between two rows. In a channel the
# tracks of the row below lie under those of the row above, so Metal1 stubs from
# the two rows never meet. The two tail rows are the exception, since their strips
# line up net for net and share both tracks.
U_ROW = 0.6
UNIT_SPACE = 0.6
TRACK_PITCH = 0.6
RAIL_GAP = 0.7
BAR = 0.47            # gate bar centre beyond the active edge
STUB = 0.3

# Rows from the bottom, each with its gate side facing up or down
# Every unit is a kit PCell with its source on the inner side, so the units of a
# row match without mirrored neighbours. Input pair A is XM1 (gate IN, drain D1)
# and B is XM2 (gate FB, drain OUT), mirror load A is XM3 and B is XM4. Each pair
# runs ABBA over two rows, the upper row with A and B swapped, so both devices
# share one centroid, and a dummy (-) ends every row. The tail units have two
# fingers each, source, drain, source.
RowSpec = collections.namedtuple("RowSpec", "kind finger length fingers pattern source units gate_up")
TAIL = {"T": ("VBN", "TAIL")}
PAIR = {"A": ("IN", "D1"), "B": ("FB", "OUT")}
MIRROR = {"A": ("D1", "D1"), "B": ("D1", "OUT")}
ROWS = [RowSpec("nmos", 4.0, "8u", 2, "TT", "VSS", TAIL, True),
        RowSpec("nmos", 4.0, "8u", 2, "TT", "VSS", TAIL, False),
        RowSpec("nmos", 8.0, "4u", 1, "-ABBAAB-", "TAIL", PAIR, True),
        RowSpec("nmos", 8.0, "4u", 1, "-BAABBA-", "TAIL", PAIR, False),
        RowSpec("pmos", 8.0, "4u", 1, "-ABBAABBA-", "VDD", MIRROR, False),
        RowSpec("pmos", 8.0, "4u", 1, "-BAABBAAB-", "VDD", MIRROR, True)]

# Channels from the bottom: each item with the rows it serves (lower, upper or
# both), lower row's tracks first, and rails of Metal1 over a substrate or well tie
# A rail fits only between the two rows' tracks, where no stub crosses. With a VSS
# rail on each side of the lower input pair row and a VDD rail between the mirror
# rows, every part of every device is within 20 um of a tie (LU.a, LU.b). The kit's
# LU.b check would pass the upper pair row without the middle rail, because it
# flags only an active area that no tie reaches at all.
CHANNELS = [[("VSS", "rail", "both")],
            [("VBN", "track", "both"), ("TAIL", "track", "both")],
            [("VSS", "rail", "both"), ("TAIL", "track", "upper")],
            [("IN", "track", "lower"), ("FB", "track", "lower"), ("D1", "track", "lower"),
             ("OUT", "track", "lower"), ("VSS", "rail", "both"),
             ("IN", "track", "upper"), ("FB", "track", "upper"), ("D1", "track", "upper"),
             ("OUT", "track", "upper")],
            [("TAIL", "track", "lower"), ("D1", "track", "upper"), ("OUT", "track", "upper")],
            [("VDD", "rail", "both")],
            [("D1", "track", "lower"), ("OUT", "track", "lower")]]

SPINES = ["TAIL", "IN", "FB", "D1", "OUT"]
PORTS = ["IN", "FB", "OUT"]
SPINE_LENGTH = 4.0    # least Metal3 for a port on one track, room for its name


def unit(spec):
    # One kit unit of a row and its active area
    parameters = {"w": "%gu" % (spec.finger * spec.fingers), "l": spec.length, "ng": str(spec.fingers)}
    cell = layout.create_cell(spec.kind, "SG13_dev", parameters)
    activ = max((s.dbox for s in cell.each_shape(layer("Activ")) if s.is_box()), key=lambda box: box.area())
    return cell, activ


def stack_heights():
    # Row bottoms, and each channel's levels as the row below and the row above see them
    y, rows, channels = 0.0, [], []
    for index, items in enumerate(CHANNELS):
        gate_below = index > 0 and ROWS[index - 1].gate_up
        lower, upper, previous = {}, {}, None
        for net, kind, served in items:
            if previous is None and index == 0:
                gap = 0.0
            elif previous is None:
                gap = (RAIL_GAP if kind == "rail" else TRACK_PITCH) + (BAR if gate_below else 0.0)
            else:
                gap = RAIL_GAP if "rail" in (kind, previous) else TRACK_PITCH
            y += gap
            if served != "upper":
                lower[net] = (y, kind)
            if served != "lower":
                upper[net] = (y, kind)
            previous = kind
        channels.append((lower, upper))
        if index < len(ROWS):
            spec = ROWS[index]
            y += (RAIL_GAP if previous == "rail" else TRACK_PITCH) + (0.0 if spec.gate_up else BAR)
            rows.append(y)
            y += spec.finger
    return rows, channels


ROW_BOTTOMS, CHANNEL_LEVELS = stack_heights()


class Row:
    """One row of kit MOS units of a follower, in local u."""

    def __init__(self, side, spec, bottom):
        self.side, self.kind, self.gate_up = side, spec.kind, spec.gate_up
        source = spec.source
        units = [(None, source) if letter == "-" else spec.units[letter] for letter in spec.pattern]
        self.gates, self.strips = [], []
        for gate, drain in units:
            self.gates += [gate] * spec.fingers
            for strip in range(spec.fingers + 1):
                self.strips.append((drain, gate is not None) if strip % 2 else (source, False))

        cell, activ = unit(spec)

        def boxes(name):
            return [s.dbox for s in cell.each_shape(layer(name)) if s.is_box()]

        pitch = activ.width() + UNIT_SPACE
        start = U_ROW - activ.left
        for index in range(len(units)):
            u = start + index * pitch
            trans = (db.DTrans(u, bottom) if side.sign > 0
                     else db.DTrans(db.DTrans.M90, db.DVector(-u, bottom)))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

        # Unit geometry repeated along the row
        self.bottom, self.top = bottom + activ.bottom, bottom + activ.top
        self.width = len(units) * pitch - UNIT_SPACE
        strips = sorted({round(box.center().x, 3) for box in boxes("Metal1")})
        gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in boxes("GatPoly")})
        assert len(strips) == spec.fingers + 1 and len(gates) == spec.fingers
        self.strip_u = [round(start + index * pitch + x, 3) for index in range(len(units)) for x in strips]
        self.gate_u = [(round(start + index * pitch + left, 3), round(start + index * pitch + right, 3))
                       for index in range(len(units)) for left, right in gates]

        # One pSD over the row, as each unit's own leaves notches between them (pSD.b)
        if spec.kind == "pmos":
            side.rect("pSD", U_ROW - 0.3, self.bottom - 0.3, U_ROW + self.width + 0.3, self.top + 0.3)

    def route(self, gate_levels, source_levels):
        side = self.side
        edge_gate = self.top if self.gate_up else self.bottom
        edge_source = self.bottom if self.gate_up else self.top
        out = 1 if self.gate_up else -1
        bar = edge_gate + out * BAR

        # Gates to bars, one bar for each run of one net
        runs = []
        for index, net in enumerate(self.gates):
            if runs and net is not None and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        for index, (u1, u2) in enumerate(self.gate_u):
            side.rect("GatPoly", u1, edge_gate + out * 0.18, u2, bar)
        for net, first, last in runs:
            side.rect("GatPoly", self.gate_u[first][0], bar - 0.15, self.gate_u[last][1], bar + 0.15)

        # Gate contacts, one a finger
        # A dummy's gate goes to its outer strip, so all its terminals are on the source net.
        for index, net in enumerate(self.gates):
            u = sum(self.gate_u[index]) / 2
            side.poly_contact(u, bar)
            if net is None:
                outer = self.strip_u[0 if index == 0 else -1]
                side.rect("Metal1", outer, bar - 0.155, u, bar + 0.155)
                side.rect("Metal1", outer - STUB / 2, edge_gate, outer + STUB / 2, bar)
            else:
                side.stub(u, bar, gate_levels[net], net)

        # Drains to the gate side, sources to the other
        for u, (net, to_gate) in zip(self.strip_u, self.strips):
            if to_gate:
                side.stub(u, edge_gate, gate_levels[net], net)
            else:
                side.stub(u, edge_source, source_levels[net], net)


class Follower:
    """One follower column: sign -1 draws the I follower at x < 0, +1 the Q follower."""

    def __init__(self, sign, suffix):
        self.sign, self.suffix = sign, suffix
        self.reach = {}

    def x(self, u):
        return self.sign * u

    def rect(self, name, u1, y1, u2, y2):
        rect(name, self.x(u1), y1, self.x(u2), y2)

    def poly_contact(self, u, y):
        poly_contact(self.x(u), y)

    def stub(self, u, y_from, level, net):
        # Metal1 from y_from to a track or rail, with its via onto a track
        y, kind = level
        end = y + 0.15 if y > y_from else y - 0.15
        self.rect("Metal1", u - STUB / 2, y_from, u + STUB / 2, end)
        if kind == "track":
            via(self.x(u), y, "Metal1", "Metal2")
        span = self.reach.setdefault((y, net, kind), [u, u])
        span[0], span[1] = min(span[0], u), max(span[1], u)

    def draw(self):
        self.rows = [Row(self, spec, bottom) for spec, bottom in zip(ROWS, ROW_BOTTOMS)]
        for index, row in enumerate(self.rows):
            below, above = CHANNEL_LEVELS[index][1], CHANNEL_LEVELS[index + 1][0]
            if row.gate_up:
                row.route(above, below)
            else:
                row.route(below, above)
        self.row_end = max(U_ROW + row.width for row in self.rows)
        self.spine_u = {net: self.row_end + 0.9 + TRACK_PITCH * index for index, net in enumerate(SPINES)}
        self.edge_u = self.spine_u[SPINES[-1]] + 0.8

        # Tracks out to their spines; VBN meets the other follower's on the axis
        spans = {}
        for (y, net, kind), (u1, u2) in self.reach.items():
            if kind != "track":
                continue
            if net == "VBN":
                u1 = 0.0
            else:
                u2 = self.spine_u[net]
                spans.setdefault(net, []).append(y)
            self.rect("Metal2", u1 - 0.15, y - 0.15, u2 + 0.15, y + 0.15)

        # Spines on Metal3, one a net
        # A net on one track needs no spine, but a port still gets one to carry its label.
        for net, levels in spans.items():
            if len(levels) == 1 and net not in PORTS:
                continue
            u = self.spine_u[net]
            for y in levels:
                via(self.x(u), y, "Metal2", "Metal3")
            low, high = min(levels), max(levels)
            if net in PORTS:
                low = min(low, high - SPINE_LENGTH)
            self.rect("Metal3", u - 0.15, low - 0.15, u + 0.15, high + 0.15)
            if net in PORTS:
                # staggered, so that the picture's port names do not overlap
                y = low + (high - low) * PORTS.index(net) / len(PORTS)
                label("Metal3", net + self.suffix, self.x(u), y)


followers = [Follower(-1, "I"), Follower(1, "Q")]
for follower in followers:
    follower.draw()
EDGE = followers[0].edge_u
ROW_END = followers[0].row_end

# VBN on the axis, where the two tails' tracks meet
vbn = CHANNEL_LEVELS[1][0]["VBN"][0]
via(0.0, vbn, "Metal2", "Metal3")
rect("Metal3", -0.15, vbn - SPINE_LENGTH / 2, 0.15, vbn + SPINE_LENGTH / 2)
label("Metal3", "VBN", 0.0, vbn)

# Rails over their ties
rails = {"VSS": [], "VDD": []}
for lower, _ in CHANNEL_LEVELS:
    for net, (y, kind) in lower.items():
        if kind == "rail":
            rails[net].append(y)
TIE = ROW_END + 0.6
for net, levels in rails.items():
    for y in levels:
        rect("Metal1", -EDGE - 0.2, y - 0.25, EDGE + 0.2, y + 0.25)
        rect("Activ", -TIE, y - 0.15, TIE, y + 0.15)
        count = int((2 * TIE - 0.4) / 0.5)
        for n in range(count + 1):
            square("Cont", -count * 0.25 + 0.5 * n, y, 0.16)
        if net == "VSS":
            rect("pSD", -TIE - 0.1, y - 0.25, TIE + 0.1, y + 0.25)
    if len(levels) > 1:
        for x in (-EDGE, EDGE):
            rect("Metal1", x - 0.2, min(levels) - 0.25, x + 0.2, max(levels) + 0.25)

# One well over both mirror loads and their tie
mirror = [row for row in followers[0].rows if row.kind == "pmos"]
rect("NWell", -TIE - 0.5, min(row.bottom for row in mirror) - 0.31,
     TIE + 0.5, max(row.top for row in mirror) + 0.31)

label("Metal1", "VSS", 0.0, min(rails["VSS"]))
label("Metal1", "VDD", 0.0, max(rails["VDD"]))

# GDS
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/buffer.gds")
os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
layout.write(gds)
box = top.dbbox()
print("buffer: %.2f x %.2f um, %s" % (box.width(), box.height(), gds))

# Picture, with a caption that is not in the GDS
caption = "buffer (%.1f x %.1f um), generated by layout/buffer.py" % (box.width(), box.height())
top.shapes(layout.layer(63, 0)).insert(db.DText(caption, box.left, box.bottom - 1.5))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.5")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(1.0, 3.0))
view.save_image(PICTURE, 1200, 760)
