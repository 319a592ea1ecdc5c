import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402

# UNIT CELL
# The ring's dummies are narrow strips, because full units there would put 201,500 um2 of
# MIM in the block, over the 174,800 um2 of MIM.gR. At 10.6 um the PCell keeps their top
# plate 0.26 um inside the MIM, near the 0.22 um of the units.
UNIT = 47.06   # MIM side of every unit (um), 3.33 pF
DUMMY = 10.6
COLUMN_GAP = 4.0
ROW_GAP = 5.0  # room for a TopMetal1 track at TM1.b from the top plates on either side
GRID = 0.005

# PLACEMENT
# Core rows bottom to top, columns left to right: P and N are Cin of the xp and xm sides,
# F and G their Cf, O the load Co. The 180 degree turn about the centre maps every P onto
# an N, and each group has its centroid at the centre. A ring of dummies surrounds the core.
CORE = [
    "NPNPNOPNPNP",
    "PNPNPGNPNPN",
    "NPPNFOFPNNP",
    "PNPNPGNPNPN",
    "NPNPNOPNPNP",
]
TOP_NET = {"P": "xp", "F": "xp", "N": "xm", "G": "xm", "O": "out", "D": "vss"}
BOTTOM_NET = {"P": "inp", "F": "vcm", "N": "inn", "G": "out", "O": "vss", "D": "vss"}

# WIRING
# Top plates reach their net on TopMetal1 in the row gaps: channels 0, 2, 4 (counted from
# the bottom) carry xp to a trunk on the left, channels 1, 3, 5 carry xm to a trunk on the
# right, so every row has one of each beside it. Bottom plates drop through Via4 to Metal4
# tracks under their column, which end on Metal3 buses below the array.
TRACK_X = {"out": 6.0, "vcm": 14.5, "inp": 23.0, "inn": 31.5, "vss": 40.0}  # from a column's left MIM edge
BUS_ORDER = ["vss", "inn", "inp", "vcm", "out"]  # top to bottom
CHANNEL_NET = {0: "xp", 1: "xm"}  # by channel parity
TRACK = 2.0      # TopMetal1 channel track width
STUB = 3.0       # TopMetal1 stub width
TRUNK = 3.0      # TopMetal1 trunk width
TRUNK_SPACE = 1.5  # TM1.b from the dummies' top plates
M4_TRACK = 1.5
BUS = 1.5
BUS_PITCH = 3.0
TV1 = 0.42       # TopVia1 side

OUTPUT = "build/layout/cusp_caps.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_caps")
LAYERS = {
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3.pin": (30, 2), "topmetal1.pin": (126, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout ends with status 0 on SystemExit("text"), so errors leave through sys.exit(1).
def fail(message):
    sys.stderr.write("cusp_caps: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(name, text, x0, y0, x1, y1):
    box(name + ".pin", x0, y0, x1, y1)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(text, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


def via_array(name, x0, y0, x1, y1, size, space):
    """Fill the box with cuts of the given size, centred, at least space apart."""
    columns = int((x1 - x0 + space) / (size + space))
    rows = int((y1 - y0 + space) / (size + space))
    if columns < 1 or rows < 1:
        fail("no room for %s in %.2f x %.2f um" % (name, x1 - x0, y1 - y0))
    left = (x0 + x1 - columns * (size + space) + space) / 2
    bottom = (y0 + y1 - rows * (size + space) + space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            box(name, x, y, x + size, y + size)


# ARRAY MAP
rows, columns = len(CORE) + 2, len(CORE[0]) + 2
if any(len(line) != columns - 2 for line in CORE):
    fail("core rows of unequal length")
kinds = {}
for row in range(rows):
    for column in range(columns):
        inner = 0 < row < rows - 1 and 0 < column < columns - 1
        kinds[(row, column)] = CORE[row - 1][column - 1] if inner else "D"
counts = {kind: sum(1 for value in kinds.values() if value == kind) for kind in "PNFGOD"}
if (counts["P"], counts["N"], counts["F"], counts["G"], counts["O"]) != (24, 24, 2, 2, 3):
    fail("the core holds %s units, not 24, 24, 2, 2 and 3" % counts)
centre = ((rows - 1) / 2, (columns - 1) / 2)
for kind in "PNFGO":
    places = [key for key, value in kinds.items() if value == kind]
    mean = (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))
    if max(abs(mean[0] - centre[0]), abs(mean[1] - centre[1])) > 1e-9:
        fail("group %s has its centroid at %s, not at the centre %s" % (kind, mean, centre))


def span(index, count, gap):
    """Start and size of a row or column: dummies at both ends, units between."""
    size = DUMMY if index in (0, count - 1) else UNIT
    start = 0.0 if index == 0 else DUMMY + gap + (index - 1) * (UNIT + gap)
    return start, size


def place(row, column):
    """Lower-left corner, width and height of a unit's MIM."""
    x, width = span(column, columns, COLUMN_GAP)
    y, height = span(row, rows, ROW_GAP)
    return x, y, width, height


# UNIT PCELLS
pcells = {}


def pcell(width, height):
    if (width, height) not in pcells:
        cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % height})
        plate = pya.Region(cell.begin_shapes_rec(layer["topmetal1"])).bbox().to_dtype(layout.dbu)
        mim = pya.Region(cell.begin_shapes_rec(layout.layer(36, 0))).bbox().to_dtype(layout.dbu)
        if abs(mim.width() - width) > 0.01 or abs(mim.left) > 0.01 or plate.empty():
            fail("the cmim PCell gave a MIM of %s and a top plate of %s" % (mim, plate))
        pcells[(width, height)] = (cell, plate)
    return pcells[(width, height)]


for (row, column), kind in kinds.items():
    x, y, width, height = place(row, column)
    top.insert(pya.DCellInstArray(pcell(width, height)[0].cell_index(), pya.DTrans(x, y)))


# TOP PLATES TO CHANNELS
def channel_y(channel):
    """Centre of the row gap above row channel of the whole array."""
    y, height = span(channel, rows, ROW_GAP)
    return y + height + ROW_GAP / 2


reach = {}  # channel: (leftmost, rightmost) stub edge
for (row, column), kind in kinds.items():
    net = TOP_NET[kind]
    if net not in ("xp", "xm"):
        continue
    x, y, width, height = place(row, column)
    plate = pcell(width, height)[1]
    below, above = row - 1, row
    channel = below if CHANNEL_NET[below % 2] == net else above
    middle = x + width / 2
    if channel == below:
        box("topmetal1", middle - STUB / 2, channel_y(channel) - TRACK / 2, middle + STUB / 2, y + plate.bottom + 1.0)
    else:
        box("topmetal1", middle - STUB / 2, y + plate.top - 1.0, middle + STUB / 2, channel_y(channel) + TRACK / 2)
    low, high = reach.get(channel, (middle, middle))
    reach[channel] = (min(low, middle - STUB / 2), max(high, middle + STUB / 2))

right = sum(place(0, columns - 1)[0::2])
trunk_x = {"xp": -TRUNK_SPACE - TRUNK / 2, "xm": right + TRUNK_SPACE + TRUNK / 2}
for channel, (low, high) in sorted(reach.items()):
    net = CHANNEL_NET[channel % 2]
    y = channel_y(channel)
    if net == "xp":
        box("topmetal1", trunk_x[net] - TRUNK / 2, y - TRACK / 2, high, y + TRACK / 2)
    else:
        box("topmetal1", low, y - TRACK / 2, trunk_x[net] + TRUNK / 2, y + TRACK / 2)
for net in ("xp", "xm"):
    ys = [channel_y(channel) for channel in reach if CHANNEL_NET[channel % 2] == net]
    x = trunk_x[net]
    box("topmetal1", x - TRUNK / 2, min(ys) - TRACK / 2, x + TRUNK / 2, max(ys) + TRACK / 2)
    label("topmetal1", net, x - TRUNK / 2, min(ys) - TRACK / 2, x + TRUNK / 2, min(ys) + TRACK / 2)


# TABS
# A top plate that is not on xp or xm leaves through a TopMetal1 stub into a gap and drops
# through TopVia1 onto Metal5 there. A dummy's tab is part of its own bottom plate, which
# shorts the dummy. Co's tab is an island of its own on out, reached from below by Metal4.
# Each gap between columns takes the tabs of one side only, so the dummies of the top and
# bottom rows put theirs outside the array.
def tab(row, column, direction, island):
    x, y, width, height = place(row, column)
    horizontal = direction in ("left", "right")
    side = 1 if direction in ("right", "up") else -1
    edge = (x + (width if side > 0 else 0.0)) if horizontal else (y + (height if side > 0 else 0.0))
    middle = y + height / 2 if horizontal else x + width / 2

    def part(name, near, far, half):
        a, b = edge + side * near, edge + side * far
        if horizontal:
            box(name, a, middle - half, b, middle + half)
        else:
            box(name, middle - half, a, middle + half, b)

    part("topvia1", 1.55, 1.55 + TV1, TV1 / 2)
    part("topmetal1", -1.0, 1.55 + 2 * TV1, 1.0)
    if island:
        part("metal5", 1.1, 2.5, 1.5)
        if horizontal:
            via_array("via4", min(edge + side * 1.2, edge + side * 2.4), middle - 1.4,
                      max(edge + side * 1.2, edge + side * 2.4), middle + 1.4, 0.19, 0.29)
            return edge + side * 1.8, middle
        fail("an island tab must face a column gap")
    part("metal5", 0.0, 1.65 + TV1, 1.0)
    return None


islands = {}
for (row, column), kind in kinds.items():
    if kind == "D":
        if row == 0:
            tab(row, column, "down", island=False)
        elif row == rows - 1:
            tab(row, column, "up", island=False)
        else:
            tab(row, column, "right" if column == 0 else "left", island=False)
    elif kind == "O":
        islands[(row, column)] = tab(row, column, "left", island=True)


# BOTTOM PLATES TO METAL4
def track_x(column, net):
    x, width = span(column, columns, COLUMN_GAP)
    return x + (TRACK_X[net] if width == UNIT else width / 2)


bus_y = {net: -6.0 - index * BUS_PITCH for index, net in enumerate(BUS_ORDER)}
spans = {}  # (column, net): top of the track
for (row, column), kind in kinds.items():
    net = BOTTOM_NET[kind]
    x, y, width, height = place(row, column)
    track = track_x(column, net)
    reach_y = min(3.0, height / 2 - 1.0)
    via_array("via4", track - M4_TRACK / 2 + 0.1, y + height / 2 - reach_y, track + M4_TRACK / 2 - 0.1, y + height / 2 + reach_y, 0.19, 0.29)
    spans[(column, net)] = max(spans.get((column, net), -1e9), y + height / 2 + reach_y + 0.1)

for (row, column), (tab_x, tab_y) in islands.items():
    track = track_x(column, "out")
    box("metal4", tab_x - 0.8, tab_y - 1.5, track + M4_TRACK / 2, tab_y + 1.5)
    spans[(column, "out")] = max(spans.get((column, "out"), -1e9), tab_y + 1.5)

for (column, net), high in spans.items():
    track = track_x(column, net)
    low = bus_y[net] - BUS / 2
    box("metal4", track - M4_TRACK / 2, low, track + M4_TRACK / 2, high)
    via_array("via3", track - M4_TRACK / 2 + 0.1, low + 0.1, track + M4_TRACK / 2 - 0.1, low + BUS - 0.1, 0.19, 0.29)

# BUSES AND PORTS
bus_left = trunk_x["xp"] - TRUNK / 2 - 2.0
for net, y in bus_y.items():
    tracks = [track_x(column, net) for (column, name) in spans if name == net]
    box("metal3", bus_left, y - BUS / 2, max(tracks) + M4_TRACK / 2 + 0.2, y + BUS / 2)
    label("metal3", net, bus_left, y - BUS / 2, bus_left + 1.5, y + BUS / 2)

# OUTPUT
drawing.finish(layout, top, OUTPUT)
