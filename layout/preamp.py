# ---------------------------------------------------------------------------
# preamp.py  Preamplifier layout from the kit's PCells
# ---------------------------------------------------------------------------
# make layout runs it as
#   klayout -zz -r layout/preamp.py -rd output=build/layout/preamp.gds
# with KLAYOUT_PATH set to the kit's klayout folder.

import pya

# ---------------------------------------------------------------------------
# Devices, in schematic names
# ---------------------------------------------------------------------------
# The tables follow the schematic netlist line for line. MOS: name, kind, w,
# l, ng, d, g, s (body: vss for nmos, the row's well for pmos). MIM: name,
# kind, w, l, top plate, bottom plate.

MOS = [
    # name    kind    w      l     ng  d        g        s
    ("MB0",   "pmos", 5.0,   2.0,  1,  "ib",    "ib",    "vdda"),
    ("MB1",   "pmos", 2.5,   2.0,  1,  "nb",    "ib",    "vdda"),
    ("MN0",   "nmos", 2.5,   6.0,  1,  "nb",    "nb",    "vss"),
    ("MB2",   "pmos", 1.25,  2.0,  1,  "ncas",  "ib",    "vdda"),
    ("MN1",   "nmos", 0.5,   8.0,  1,  "ncas",  "ncas",  "vss"),
    ("MN2",   "nmos", 1.0,   2.0,  1,  "pcas",  "nb",    "vss"),
    ("MP0",   "pmos", 0.5,   1.5,  1,  "pcas",  "pcas",  "vdda"),
    ("MT",    "pmos", 28.0,  2.0,  4,  "tail",  "ib",    "vdda"),
    ("M1",    "pmos", 80.0,  1.0,  16, "fa",    "inp",   "tail"),
    ("M2",    "pmos", 80.0,  1.0,  16, "fb",    "inn",   "tail"),
    ("MN3",   "nmos", 16.0,  6.0,  4,  "fa",    "nb",    "vss"),
    ("MN4",   "nmos", 16.0,  6.0,  4,  "fb",    "nb",    "vss"),
    ("MN5",   "nmos", 4.0,   0.5,  1,  "von",   "ncas",  "fa"),
    ("MN6",   "nmos", 4.0,   0.5,  1,  "vop",   "ncas",  "fb"),
    ("MP3",   "pmos", 7.7,   4.0,  1,  "ta",    "ctl",   "vdda"),
    ("MP4",   "pmos", 7.7,   4.0,  1,  "tb",    "ctl",   "vdda"),
    ("MP5",   "pmos", 4.0,   0.5,  1,  "von",   "pcas",  "ta"),
    ("MP6",   "pmos", 4.0,   0.5,  1,  "vop",   "pcas",  "tb"),
    ("MN10",  "nmos", 1.0,   1.0,  1,  "inp",   "rsti",  "vcmi"),
    ("MN11",  "nmos", 1.0,   1.0,  1,  "inn",   "rsti",  "vcmi"),
    ("MN8",   "nmos", 1.0,   1.0,  1,  "von",   "rsti",  "vcm"),
    ("MP8",   "pmos", 2.0,   1.0,  1,  "von",   "rstb",  "vcm"),
    ("MN9",   "nmos", 1.0,   1.0,  1,  "vop",   "rsti",  "vcm"),
    ("MP9",   "pmos", 2.0,   1.0,  1,  "vop",   "rstb",  "vcm"),
    ("MN7",   "nmos", 0.3,   1.0,  1,  "ctl",   "rsti",  "ib"),
    ("MP7",   "pmos", 2.0,   1.0,  1,  "ctl",   "rstb",  "ib"),
    ("MN12",  "nmos", 6.0,   0.5,  1,  "inp",   "swapb", "tb1"),
    ("MN13",  "nmos", 6.0,   0.5,  1,  "inn",   "swapb", "tb2"),
    ("MN14",  "nmos", 6.0,   0.5,  1,  "inn",   "swapi", "tb1"),
    ("MN15",  "nmos", 6.0,   0.5,  1,  "inp",   "swapi", "tb2"),
    ("MP10",  "pmos", 8.0,   0.5,  1,  "nx1",   "pdi",   "vdda"),
    ("MP11",  "pmos", 4.0,   0.13, 1,  "bp1",   "exc",   "nx1"),
    ("MN16",  "nmos", 2.0,   0.13, 1,  "bp1",   "exc",   "vss"),
    ("MN17",  "nmos", 0.3,   0.5,  1,  "bp1",   "pdi",   "vss"),
    ("MP12",  "pmos", 8.0,   0.5,  1,  "nx2",   "pdi",   "vdda"),
    ("MP13",  "pmos", 4.0,   0.13, 1,  "bp2",   "exc",   "nx2"),
    ("MN18",  "nmos", 2.0,   0.13, 1,  "bp2",   "exc",   "vss"),
    ("MN19",  "nmos", 0.3,   0.5,  1,  "bp2",   "pdi",   "vss"),
    ("MN20",  "nmos", 4.0,   1.0,  1,  "outp",  "chopi", "vop"),
    ("MP20",  "pmos", 8.0,   1.0,  1,  "outp",  "chopb", "vop"),
    ("MN21",  "nmos", 4.0,   1.0,  1,  "outn",  "chopi", "von"),
    ("MP21",  "pmos", 8.0,   1.0,  1,  "outn",  "chopb", "von"),
    ("MN22",  "nmos", 4.0,   1.0,  1,  "outp",  "chopb", "von"),
    ("MP22",  "pmos", 8.0,   1.0,  1,  "outp",  "chopi", "von"),
    ("MN23",  "nmos", 4.0,   1.0,  1,  "outn",  "chopb", "vop"),
    ("MP23",  "pmos", 8.0,   1.0,  1,  "outn",  "chopi", "vop"),
    ("MN24",  "nmos", 0.3,   0.13, 1,  "rstb",  "rst",   "vss"),
    ("MP24",  "pmos", 0.6,   1.0,  1,  "rstb",  "rst",   "vdda"),
    ("MN25",  "nmos", 0.3,   1.0,  1,  "rsti",  "rstb",  "vss"),
    ("MP25",  "pmos", 0.6,   1.0,  1,  "rsti",  "rstb",  "vdda"),
    ("MN26",  "nmos", 0.3,   0.13, 1,  "swapb", "swap",  "vss"),
    ("MP26",  "pmos", 1.2,   1.0,  1,  "nsw1",  "swap",  "vdda"),
    ("MN27",  "nmos", 0.3,   1.0,  1,  "swapi", "swapb", "vss"),
    ("MP27",  "pmos", 1.2,   1.0,  1,  "nsw2",  "swapb", "vdda"),
    ("MN28",  "nmos", 0.3,   0.13, 1,  "chopb", "chop",  "vss"),
    ("MP28",  "pmos", 1.2,   1.0,  1,  "nch1",  "chop",  "vdda"),
    ("MN29",  "nmos", 0.3,   1.0,  1,  "chopi", "chopb", "vss"),
    ("MP29",  "pmos", 1.2,   1.0,  1,  "nch2",  "chopb", "vdda"),
    ("MN30",  "nmos", 0.3,   1.0,  1,  "pdb",   "pd",    "vss"),
    ("MP30",  "pmos", 0.6,   1.0,  1,  "pdb",   "pd",    "vdda"),
    ("MN31",  "nmos", 0.3,   0.13, 1,  "pdi",   "pdb",   "vss"),
    ("MP31",  "pmos", 0.6,   1.0,  1,  "pdi",   "pdb",   "vdda"),
    ("MP39",  "pmos", 1.2,   1.0,  1,  "swapb", "pdi",   "nsw1"),
    ("MN39",  "nmos", 0.3,   0.13, 1,  "swapb", "pdi",   "vss"),
    ("MP40",  "pmos", 1.2,   1.0,  1,  "swapi", "pdi",   "nsw2"),
    ("MN40",  "nmos", 0.3,   0.13, 1,  "swapi", "pdi",   "vss"),
    ("MP41",  "pmos", 1.2,   1.0,  1,  "chopb", "pdi",   "nch1"),
    ("MN41",  "nmos", 0.3,   0.13, 1,  "chopb", "pdi",   "vss"),
    ("MP42",  "pmos", 1.2,   1.0,  1,  "chopi", "pdi",   "nch2"),
    ("MN42",  "nmos", 0.3,   0.13, 1,  "chopi", "pdi",   "vss"),
    ("MP32",  "pmos", 0.5,   1.0,  1,  "ib",    "pdb",   "vdda"),
    ("MN33",  "nmos", 0.5,   1.0,  1,  "ctl",   "pdi",   "von"),
    ("MP34",  "pmos", 0.5,   1.0,  1,  "pcas",  "pdb",   "vdda"),
    ("MN35",  "nmos", 0.5,   1.0,  1,  "von",   "pdi",   "vss"),
    ("MN36",  "nmos", 0.5,   1.0,  1,  "vop",   "pdi",   "vss"),
    ("MN37",  "nmos", 0.5,   1.0,  1,  "nb",    "pdi",   "vss"),
    ("MN38",  "nmos", 0.5,   1.0,  1,  "ncas",  "pdi",   "vss"),
]

MIM = [
    # name    kind    w      l      top    bottom
    ("Cf1",   "cmim", 20.0,  20.0,  "inp", "von"),
    ("Cf2",   "cmim", 20.0,  20.0,  "inn", "vop"),
    ("Ccm1",  "cmim", 8.0,   8.0,   "von", "ctl"),
    ("Ccm2",  "cmim", 8.0,   8.0,   "vop", "ctl"),
    ("Cb1",   "cmim", 25.8,  25.8,  "tb1", "bp1"),
    ("Cb2",   "cmim", 25.8,  25.8,  "tb2", "bp2"),
]

# Inner nets that testbenches probe, labelled beside the ports
PROBED = ["ctl", "von", "vop", "tb1", "tb2"]

PORTS = ["vdda", "vss", "inp", "inn", "exc", "rst", "swap", "chop", "pd",
         "ib", "vcm", "vcmi", "outp", "outn"]

# ---------------------------------------------------------------------------
# Floor plan, bottom row first
# ---------------------------------------------------------------------------
# A row holds one kind of element. "ptap" and "ntap" are substrate and well
# taps, "pair" is the common-centroid input pair. Matched devices stand side
# by side in the same orientation. Taps stand close enough that every part of
# an NMOS active area is within 20 um of a substrate tie (LU.b); the 25.8 um
# wide loads MN3 and MN4 therefore have one between them.

ROWS = [
    ("nmos", ["ptap", "MN24", "MN25", "MN26", "MN27", "MN28", "MN29",
              "ptap", "MN30", "MN31", "MN39", "MN40", "MN41", "MN42",
              "ptap", "MN16", "MN17", "MN18", "MN19", "MN37", "MN38",
              "ptap", "MN33", "MN35", "MN36", "MN8", "MN9", "MN7",
              "ptap", "MN20", "MN21", "MN22", "MN23", "ptap"]),
    ("nmos", ["ptap", "MN0", "MN1", "MN2", "ptap", "MN3", "ptap", "MN4",
              "ptap", "MN5", "MN6", "ptap", "MN10", "MN11", "ptap", "MN12",
              "MN13", "MN14", "MN15", "ptap"]),
    ("pair", ["ntap:tail", "pair", "ntap:tail"]),
    ("pmos", ["ntap", "MB0", "MB1", "MB2", "MP0", "MT", "ntap", "MP3", "MP4",
              "MP5", "MP6", "ntap", "MP8", "MP9", "MP7", "ntap"]),
    ("pmos", ["ntap", "MP24", "MP25", "MP26", "MP27", "MP28", "MP29",
              "ntap", "MP30", "MP31", "MP39", "MP40", "MP41", "MP42",
              "ntap", "MP10", "MP11", "MP12", "MP13", "MP32", "MP34",
              "ntap", "MP20", "MP21", "MP22", "MP23", "ntap"]),
    ("mim",  ["Cf1", "Cf2", "Ccm1", "Ccm2", "Cb1", "Cb2"]),
]

# Input pair: units of UNIT_NG fingers in a common-centroid order (A is M1,
# B is M2, T a well tap), with a dummy at each end whose every terminal is on
# tail. The middle tap keeps every unit within 20 um of a tie (LU.a).
PAIR = ("M1", "M2")
PAIR_ORDER = "ABBATBAAB"
UNIT_NG = 4
DUMMY_NG = 2

# ---------------------------------------------------------------------------
# Drawing rules (um)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

VIA = 0.19            # Via1 to Via3 cut
VIA_PAD = 0.29        # metal pad around a via cut
STUB = 0.2            # Metal2 stub width
TRACK = 0.29          # Metal3 track width, as wide as a via pad
TRACK_PITCH = 0.6
MIN_TRACK = 0.3       # keeps a one-pin track above the Metal3 area rule
RISER = 0.3           # Metal4 riser width
RISER_PITCH = 0.8
ELEMENT_GAP = 0.6     # between element outlines in a row
CHANNEL_MARGIN = 0.8  # from a row outline to its first track
WELL_MARGIN = 0.5

# Gate strap and terminal bars relative to the active area (0..width, 0..h)
POLY_BAR = (0.12, 0.48)      # above h
DRAIN_BAR = (0.8, 1.1)       # above h
SOURCE_BAR = (-0.8, -0.5)
GATE_X = -0.6


# ---------------------------------------------------------------------------
# Layout helpers
# ---------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("preamp")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, lower, upper, x, y):
    half = VIA / 2
    pad = VIA_PAD / 2
    box(cut, x - half, y - half, x + half, y + half)
    box(lower, x - pad, y - pad, x + pad, y + pad)
    box(upper, x - pad, y - pad, x + pad, y + pad)


pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s %s not made" % (name, params))
        pcell_cache[key] = cell
    return pcell_cache[key]


def um(value):
    return "%gu" % value


def strips(cell):
    # x centres of the source and drain Metal1 strips of a MOS PCell
    centres = set()
    for shape in cell.shapes(layer_index["Metal1"]).each():
        bbox = shape.dbbox()
        centres.add(round(bbox.center().x, 3))
    return sorted(centres)


# ---------------------------------------------------------------------------
# Elements
# ---------------------------------------------------------------------------
# Each element knows its outline and its pins, a pin being (x, y, net) at a
# Metal2 pad from which a stub runs down to the channel.

class Mos:
    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.names = (name,)
        self.finger = round(w / ng, 3)
        self.cell = pcell(kind, w=um(w), l=um(l), ng=ng)
        self.nets = (drain, gate, source)
        self.centres = strips(self.cell)
        self.width = self.centres[-1] + 0.15
        self.outline = (GATE_X - 0.3, SOURCE_BAR[0] - 0.1,
                        self.width + 0.35, self.finger + DRAIN_BAR[1] + 0.1)
        if len(self.centres) != ng + 1:
            raise RuntimeError("%s: %d strips for ng=%d"
                               % (name, len(self.centres), ng))

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                      pya.DTrans(x0, y0)))
        h = self.finger
        drain, gate, source = self.nets
        sources = self.centres[0::2]
        drains = self.centres[1::2]

        # source strips to a bar below
        for x in sources:
            box("Metal1", x0 + x - 0.08, y0 + SOURCE_BAR[0], x0 + x + 0.08, y0)
        box("Metal1", x0 + sources[0] - 0.15, y0 + SOURCE_BAR[0],
            x0 + sources[-1] + 0.15, y0 + SOURCE_BAR[1])

        # drain strips to a bar above
        for x in drains:
            box("Metal1", x0 + x - 0.08, y0 + h, x0 + x + 0.08,
                y0 + h + DRAIN_BAR[1])
        box("Metal1", x0 + drains[0] - 0.15, y0 + h + DRAIN_BAR[0],
            x0 + drains[-1] + 0.15, y0 + h + DRAIN_BAR[1])

        # gate strap and contact on the left
        poly_y = y0 + h + sum(POLY_BAR) / 2
        box("GatPoly", x0 + GATE_X - 0.15, y0 + h + POLY_BAR[0],
            x0 + self.centres[-1] - 0.19, y0 + h + POLY_BAR[1])
        xg = x0 + GATE_X
        box("Cont", xg - 0.08, poly_y - 0.08, xg + 0.08, poly_y + 0.08)
        box("Metal1", xg - 0.15, poly_y - 0.13, xg + 0.15, poly_y + 0.6)

        xs = x0 + sources[0]
        xd = x0 + drains[0]
        ys = y0 + sum(SOURCE_BAR) / 2
        yd = y0 + h + sum(DRAIN_BAR) / 2
        yg = poly_y + 0.45
        via("Via1", "Metal1", "Metal2", xs, ys)
        via("Via1", "Metal1", "Metal2", xd, yd)
        via("Via1", "Metal1", "Metal2", xg, yg)
        return [(xs, ys, source), (xd, yd, drain), (xg, yg, gate)]


class Tap:
    def __init__(self, kind, net):
        self.names = ()
        self.nets = (net,)
        self.cell = pcell(kind, w="1u", l="1u")
        self.outline = (-0.3, -0.3, 1.3, 1.3)

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                      pya.DTrans(x0, y0)))
        via("Via1", "Metal1", "Metal2", x0 + 0.5, y0 + 0.5)
        return [(x0 + 0.5, y0 + 0.5, self.nets[0])]


class Mim:
    # Bottom plate (Metal5) and top plate (TopMetal1) are each brought out
    # below the capacitor to a via stack down to Metal2.
    def __init__(self, name, kind, w, l, top_net, bottom_net):
        self.names = (name,)
        self.side = w
        self.nets = (top_net, bottom_net)
        self.cell = pcell("cmim", w=um(w), l=um(l))
        self.bottom_stack = pcell("via_stack", b_layer="Metal2",
                                  t_layer="Metal5", vn_columns=2, vn_rows=2)
        self.top_stack = pcell("via_stack", b_layer="Metal2",
                               t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                               vt1_columns=1, vt1_rows=1)
        self.outline = (-0.7, -4.5, w + 0.7, w + 0.7)

    def draw(self, x0, y0):
        top_net, bottom_net = self.nets
        top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                      pya.DTrans(x0, y0)))
        xb, yb = x0 + 1.0, y0 - 2.0
        box("Metal5", xb - 0.35, yb, xb + 0.35, y0)
        top.insert(pya.DCellInstArray(self.bottom_stack.cell_index(),
                                      pya.DTrans(xb, yb)))
        xt, yt = x0 + self.side - 2.0, y0 - 3.5
        box("TopMetal1", xt - 0.82, yt, xt + 0.82, y0 + 1.0)
        top.insert(pya.DCellInstArray(self.top_stack.cell_index(),
                                      pya.DTrans(xt, yt)))
        return [(xb, yb, bottom_net), (xt, yt, top_net)]


class Pair:
    # Common-centroid input pair with end dummies, in one well on tail
    def __init__(self):
        devices = {row[0]: row for row in MOS}
        a, b = devices[PAIR[0]], devices[PAIR[1]]
        if (PAIR_ORDER.count("A") * UNIT_NG != a[4]
                or PAIR_ORDER.count("B") * UNIT_NG != b[4]):
            raise RuntimeError("pair fingers do not fit PAIR_ORDER")
        finger = a[2] / a[4]
        tail = a[7]
        self.units = [Mos("dummy", "pmos", finger * DUMMY_NG, a[3],
                          DUMMY_NG, tail, tail, tail)]
        for letter in PAIR_ORDER:
            if letter == "T":
                self.units.append(Tap("ntap1", tail))
                continue
            name, kind, w, l, ng, drain, gate, source = \
                a if letter == "A" else b
            self.units.append(Mos(name, kind, finger * UNIT_NG, l, UNIT_NG,
                                  drain, gate, source))
        self.units.append(Mos("dummy", "pmos", finger * DUMMY_NG, a[3],
                              DUMMY_NG, tail, tail, tail))
        width = 0.0
        self.offsets = []
        for unit in self.units:
            self.offsets.append(width - unit.outline[0])
            width += unit.outline[2] - unit.outline[0] + ELEMENT_GAP
        width -= ELEMENT_GAP
        self.outline = (0.0, self.units[0].outline[1], width,
                        max(unit.outline[3] for unit in self.units))
        self.names = PAIR
        self.nets = sum((unit.nets for unit in self.units), ())

    def draw(self, x0, y0):
        pins = []
        for unit, offset in zip(self.units, self.offsets):
            pins += unit.draw(x0 + offset, y0)
        return pins


def make_element(token):
    if token.startswith("ptap"):
        return Tap("ptap1", "vss")
    if token.startswith("ntap"):
        return Tap("ntap1", token.split(":")[1] if ":" in token else "vdda")
    if token == "pair":
        return Pair()
    for row in MOS:
        if row[0] == token:
            return Mos(*row)
    for row in MIM:
        if row[0] == token:
            return Mim(*row)
    raise RuntimeError("no device " + token)


# ---------------------------------------------------------------------------
# Placement and channels
# ---------------------------------------------------------------------------
# Every terminal drops a Metal2 stub to its net's Metal3 track in the channel
# under its row. Metal4 risers join the tracks of nets that use more than one
# channel.

placed = []
for kind, tokens in ROWS:
    elements = [make_element(token) for token in tokens]
    x = 0.0
    positions = []
    for element in elements:
        positions.append(x - element.outline[0])
        x += element.outline[2] - element.outline[0] + ELEMENT_GAP
    placed.append((kind, elements, positions))

used = set()
for kind, elements, positions in placed:
    for element in elements:
        used.update(element.names)
missing = {row[0] for row in MOS + MIM} - used
if missing:
    raise RuntimeError("devices not placed: " + " ".join(sorted(missing)))

# rows stacked upwards, each over its own channel
channels = []
y_floor = 0.0
for kind, elements, positions in placed:
    nets = [net for element in elements for net in element.nets]
    track_nets = sorted(set(nets))
    channel_top = (y_floor + 2 * CHANNEL_MARGIN
                   + TRACK_PITCH * (len(track_nets) - 1))
    row_bottom = min(element.outline[1] for element in elements)
    y0 = channel_top - row_bottom
    pins = []
    for element, x in zip(elements, positions):
        pins += element.draw(x, y0)
    row_top = y0 + max(element.outline[3] for element in elements)
    row_right = positions[-1] + elements[-1].outline[2]

    if kind in ("pmos", "pair"):
        box("NWell", -WELL_MARGIN, y0 + row_bottom - 0.4,
            row_right + WELL_MARGIN, row_top + 0.4)

    # one track per net, ordered so the busiest nets sit nearest the row
    tracks = {}
    for index, net in enumerate(sorted(track_nets,
                                       key=lambda n: -nets.count(n))):
        tracks[net] = channel_top - CHANNEL_MARGIN - index * TRACK_PITCH
    for px, py, net in pins:
        box("Metal2", px - STUB / 2, tracks[net] - VIA_PAD / 2,
            px + STUB / 2, py)
        via("Via2", "Metal2", "Metal3", px, tracks[net])
    spans = {}
    for px, py, net in pins:
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    channels.append((tracks, spans))
    y_floor = row_top + 1.0

# ---------------------------------------------------------------------------
# Tracks and risers
# ---------------------------------------------------------------------------

# Each riser stands near the middle of its net's pins, at least a pitch
# from the next one.
channel_count = {}
pin_xs = {}
for tracks, spans in channels:
    for net in tracks:
        channel_count[net] = channel_count.get(net, 0) + 1
        pin_xs.setdefault(net, []).extend(spans[net])
riser_nets = sorted((sorted(pin_xs[net])[len(pin_xs[net]) // 2], net)
                    for net in channel_count if channel_count[net] > 1)
riser_x = {}
x = None
for wanted, net in riser_nets:
    x = wanted if x is None else max(wanted, x + RISER_PITCH)
    riser_x[net] = x

riser_span = {}
label_at = {}
for tracks, spans in channels:
    for net, y in tracks.items():
        low, high = spans[net]
        if net in riser_x:
            low = min(low, riser_x[net])
            high = max(high, riser_x[net])
            via("Via3", "Metal3", "Metal4", riser_x[net], y)
            ylow, yhigh = riser_span.get(net, (y, y))
            riser_span[net] = (min(ylow, y), max(yhigh, y))
        if high - low < MIN_TRACK:
            centre = (low + high) / 2
            low, high = centre - MIN_TRACK / 2, centre + MIN_TRACK / 2
        box("Metal3", low - VIA_PAD / 2, y - TRACK / 2,
            high + VIA_PAD / 2, y + TRACK / 2)
        label_at.setdefault(net, (low, y))

for net, (ylow, yhigh) in riser_span.items():
    x = riser_x[net]
    box("Metal4", x - RISER / 2, ylow - VIA_PAD / 2, x + RISER / 2,
        yhigh + VIA_PAD / 2)

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

for net in PORTS + PROBED:
    if net not in label_at:
        raise RuntimeError("net %s has no track to label" % net)
    x, y = label_at[net]
    if net in PORTS:
        box("Metal3.pin", x - VIA_PAD / 2, y - TRACK / 2, x + VIA_PAD / 2,
            y + TRACK / 2)
        layer = "Metal3.pin"
    else:
        layer = "Metal3.text"
    top.shapes(layer_index[layer]).insert(pya.DText(net, x, y))

layout.write(output)
print("preamp: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
