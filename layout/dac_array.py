"""miclockin DAC unit array in common centroid inside a dummy ring; writes the GDS and doc/dac_array_layout.png."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# Assignment map, top row first
# 0 to 3 are units of that bit, H the half unit, D the schematic's dummy unit, R a reference
# finger, S a spare dummy and X the ring. The core is point symmetric about its centre, with the
# units on one colour of a checkerboard and the reference on the other. H and D form the one pair
# that cannot both sit on the centroid, so H takes the cell next to it.
PLAN = """
XXXXXXXXXX
X1R3R2R3SX
XR1R3R2R3X
X2R0R3R3RX
XR2RHR3R3X
X3R3RDR2RX
XR3R3R0R2X
X3R2R3R1RX
XS3R2R3R1X
XXXXXXXXXX
"""
ROWS = PLAN.split()
BITS = "0123H"  # bit lines in each column, left to right, then IDREF
LINE_NETS = ["N0", "N1", "N2", "N3", "NH", "IDREF"]

# Grid, in um
PITCH_X = 9.5
PITCH_Y = 2.8
SOURCE_Y = 0.7         # device with its source on VDD, next to the tap
DRAIN_Y = 1.9          # device with its drain on the bit line
GATE_X = 4.34          # gate contact, in the gap between the two devices
GATE_Y = 1.5
TRACK_VG = 0.75        # Metal2 tracks along each row
TRACK_IDREF = 1.2
TRACK_MIDDLE = 1.65
TRACK_DRAIN = 2.1
LINE_X = [0.9 + 1.45 * n for n in range(6)]   # Metal3 bit lines over each core column
TIE_X = {"VG": -2.0, "IDREF": -2.6, "IDREF_M": -3.2}
BUS_Y = [-1.0 - 0.55 * n for n in range(6)]    # Metal2 buses under the array, in LINE_NETS order

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}


def check_plan():
    core = [row[1:-1] for row in ROWS[1:-1]]
    assert all(set(row) == {"X"} for row in (ROWS[0], ROWS[-1])) and all(row[0] == row[-1] == "X" for row in ROWS)
    wanted = {"0": 2, "1": 4, "2": 8, "3": 16, "H": 1, "D": 1, "R": 30, "S": 2}
    for kind, count in wanted.items():
        places = [(r, c) for r, row in enumerate(core) for c, cell in enumerate(row) if cell == kind]
        assert len(places) == count, kind
        if kind not in "HD":
            centre = [sum(p[axis] for p in places) / count for axis in (0, 1)]
            assert centre == [3.5, 3.5], (kind, centre)
    for r, row in enumerate(core):
        for c, cell in enumerate(row):
            partner = core[7 - r][7 - c]
            assert partner == {"H": "D", "D": "H"}.get(cell, cell), (r, c)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("dac_array")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def draw(path):
    check_plan()
    drawing = Drawing()
    box, square = drawing.box, drawing.square
    columns, rows = len(ROWS[0]), len(ROWS)
    width, height = columns * PITCH_X, rows * PITCH_Y

    # Kit devices, one variant each
    # w 0.4u, l 8u: the pins are at x 0.07 to 0.23 (left) and 8.45 to 8.61 (right), the gate 0.34 to 8.34.
    pmos = drawing.layout.create_cell("pmos", "SG13_dev", {"model": "sg13_lv_pmos", "w": "0.4u", "l": "8u", "ng": "1"})

    for row, text in enumerate(ROWS):
        y0 = (rows - 1 - row) * PITCH_Y
        for column, kind in enumerate(text):
            x0 = column * PITCH_X
            dummy = kind in "XSD"

            # series pair and its joined gate
            drawing.place(pmos, x0, y0 + SOURCE_Y)
            drawing.place(pmos, x0, y0 + DRAIN_Y)
            box("GatPoly", x0 + 0.34, y0 + SOURCE_Y + 0.4, x0 + 8.34, y0 + DRAIN_Y)
            square("Cont", x0 + GATE_X, y0 + GATE_Y, 0.08)

            # source to the tap rail, middle node, gate strap
            box("Metal1", x0 + 0.07, y0, x0 + 0.23, y0 + (DRAIN_Y + 0.4 if dummy else SOURCE_Y + 0.4))
            box("Metal1", x0 + 8.39, y0 + (0 if dummy else SOURCE_Y), x0 + 8.67, y0 + DRAIN_Y + 0.4)
            box("Metal1", x0 + GATE_X - 0.13, y0 + (0 if dummy else TRACK_VG - 0.145), x0 + GATE_X + 0.13, y0 + GATE_Y + 0.13)
            if dummy:
                continue

            # gate to VG or IDREF, middle of a reference finger to IDREF_M
            gate_track = TRACK_IDREF if kind == "R" else TRACK_VG
            square("Via1", x0 + GATE_X, y0 + gate_track, 0.095)
            if kind == "R":
                square("Via1", x0 + 8.53, y0 + TRACK_MIDDLE, 0.095)

            # drain stub across every bit line, so each unit sees the same wiring
            box("Metal1", x0, y0 + DRAIN_Y, x0 + 0.3, y0 + DRAIN_Y + 0.4)
            square("Via1", x0 + 0.15, y0 + TRACK_DRAIN, 0.095)
            box("Metal2", x0, y0 + TRACK_DRAIN - 0.11, x0 + LINE_X[-1] + 0.15, y0 + TRACK_DRAIN + 0.11)
            line = 5 if kind == "R" else BITS.index(kind)
            square("Via2", x0 + LINE_X[line], y0 + TRACK_DRAIN, 0.095)

        # row tracks
        for track, tie in ((TRACK_VG, "VG"), (TRACK_IDREF, "IDREF"), (TRACK_MIDDLE, "IDREF_M")):
            box("Metal2", TIE_X[tie] - 0.2, y0 + track - 0.11, width, y0 + track + 0.11)
            square("Via2", TIE_X[tie], y0 + track, 0.095)

    # well taps and VDD rails, one under each row and one over the top row
    for tap in range(rows + 1):
        y0 = tap * PITCH_Y
        box("Activ", -0.3, y0, width + 0.3, y0 + 0.3)
        for n in range(int((width + 0.4) / 0.5)):
            square("Cont", -0.1 + 0.5 * n, y0 + 0.15, 0.08)
        box("Metal1", -1.2, y0, width + 1.2, y0 + 0.3)
    for x in (-1.2, width + 0.8):
        box("Metal1", x, 0, x + 0.4, height + 0.3)

    # p implant along each row, one well over everything
    for row in range(rows):
        box("pSD", -0.18, row * PITCH_Y + 0.4, width - PITCH_X + 8.86, row * PITCH_Y + 2.6)
    box("NWell", -0.8, -0.5, width + 0.8, height + 0.8)

    # bit lines over the core columns, down to their buses
    for column in range(1, columns - 1):
        for line, y_bus in enumerate(BUS_Y):
            x = column * PITCH_X + LINE_X[line]
            box("Metal3", x - 0.15, y_bus - 0.2, x + 0.15, height)
            square("Via2", x, y_bus, 0.095)
    for line, y_bus in enumerate(BUS_Y):
        left = TIE_X["IDREF"] - 0.2 if LINE_NETS[line] == "IDREF" else PITCH_X + LINE_X[line] - 0.2
        box("Metal2", left, y_bus - 0.14, (columns - 2) * PITCH_X + LINE_X[line] + 0.2, y_bus + 0.14)

    # gate and reference ties at the left edge
    for net, x in TIE_X.items():
        bottom = BUS_Y[5] - 0.2 if net == "IDREF" else TRACK_VG - 0.2
        box("Metal3", x - 0.15, bottom, x + 0.15, (rows - 1) * PITCH_Y + TRACK_MIDDLE + 0.2)
    square("Via2", TIE_X["IDREF"], BUS_Y[5], 0.095)

    # ports
    drawing.label("Metal1", "VDD", -1.0, height / 2)
    drawing.label("Metal3", "VG", TIE_X["VG"], height / 2)
    drawing.label("Metal3", "IDREF", TIE_X["IDREF"], height / 2)
    for line, net in enumerate(LINE_NETS[:5]):
        drawing.label("Metal2", net, PITCH_X + LINE_X[line], BUS_Y[line])

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.layout.write(path)
    return drawing


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 560)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_array.gds"
    draw(gds)
    picture(gds, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "dac_array_layout.png"))
