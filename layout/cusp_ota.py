import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402

# DEVICE SIZES
# Schematic values (total width and length in um, fingers). Each device is drawn as two
# equal units, so every finger count must be even.
SIZES = {
    "M1": (300.0, 1.5, 30),  # input pair
    "M2": (300.0, 1.5, 30),
    "M1C": (60.0, 1.0, 6),   # pair cascodes
    "M2C": (60.0, 1.0, 6),
    "M3": (24.0, 16.0, 2),   # PMOS diode loads
    "M4": (24.0, 16.0, 2),
    "M5": (48.0, 16.0, 4),   # PMOS mirror outputs
    "M6": (48.0, 16.0, 4),
    "MB": (2.0, 4.0, 2),     # bias diode
    "M0": (8.0, 4.0, 8),     # tail
    "M7": (10.4, 40.0, 2),   # output mirror
    "M8": (10.4, 40.0, 2),
}

# DUMMIES
# One finger each, width and length in um. The length of each row's end dummy pads the
# row to the width of the others; the right-hand twin of each is the one in brackets.
DUMMIES = {
    "MD1": (10.0, 1.5),    # (MD2) beside the input pair
    "MD3": (1.0, 1.0),     # (MD4) mirror row ends
    "MD5": (12.0, 5.38),   # (MD6) load row ends
    "MD7": (6.0, 36.2),    # (MD8) pair row ends
}

# NETS
# Drain, gate and source of each device, as in the schematic.
NETS = {
    "M1": ("d1", "minus", "tail"),
    "M2": ("d2", "plus", "tail"),
    "M1C": ("x1", "vcasc", "d1"),
    "M2C": ("x2", "vcasc", "d2"),
    "M3": ("x1", "x1", "vdd"),
    "M4": ("x2", "x2", "vdd"),
    "M5": ("y", "x1", "vdd"),
    "M6": ("out", "x2", "vdd"),
    "MB": ("ibias", "ibias", "vss"),
    "M0": ("tail", "ibias", "vss"),
    "M7": ("y", "y", "vss"),
    "M8": ("out", "y", "vss"),
}

# ROWS
# Left half of each row from its end to the axis; the right half is its mirror image.
# The cascodes sit at the ends of the pair row, outside the pair's own dummies.
ROWS = {
    "mirrors": ["MD3", "MB", "M0", "M7", "M8"],
    "pair": ["MD7", "M1C", "M2C", "MD1", "M1", "M2"],
    "loads": ["MD5", "M5", "M3", "M4", "M6"],
}
KIND = {"mirrors": "nmos", "pair": "nmos", "loads": "pmos"}
RAIL = {"mirrors": "vss", "pair": "vss", "loads": "vdd"}

# Side of each terminal: +1 up, -1 down. Dummies tie to the rail side.
SIDES = {
    "mirrors": {"drain": 1, "gate": 1, "source": -1, "rail": -1},
    "pair": {"drain": 1, "gate": -1, "source": -1, "rail": -1},
    "loads": {"drain": 1, "gate": 1, "source": 1, "rail": 1},
}
DEVICE_SIDES = {
    "M1C": {"drain": 1, "gate": -1, "source": 1, "rail": -1},
    "M2C": {"drain": 1, "gate": -1, "source": 1, "rail": -1},
}

# CHANNELS
# Tracks bottom to top. Stubs of the row below must end at or below those of the row
# above, or two stubs at one x would overlap, so a net reached from both rows sits
# between the two groups.
CHANNELS = {
    "lower": ["ibias", "y", "out", "tail", "minus", "plus", "vcasc"],
    "middle": ["d1", "d2", "x1", "x2"],
    "upper": ["x1", "x2", "y", "out"],
}
TRUNKS = {"x1": -1, "y": -2, "x2": 1, "out": 2}  # side-channel column, outwards, left negative
PORTS = {"minus": -1, "ibias": -1, "plus": 1, "out": 1, "vcasc": 1}  # label at the track's left or right end
INNER = {"tail": 0, "y": 0, "d1": -1, "x1": -1, "d2": 1, "x2": 1}  # net label at the middle or an end
MATCHED = [("minus", "plus"), ("x1", "x2"), ("d1", "d2")]

# RULES AND PITCHES (um)
GAP = 0.6      # Activ to Activ of neighbouring units
TIE = 1.0      # width of every tap
PAD = 1.4      # gate heads and strip pads beyond a row's edge
PITCH = 0.9    # track and trunk pitch
TRACK = 0.36   # Metal3 track width
STUB = 0.3     # Metal2 stub and trunk width
CUT = 0.2      # contact spacing on taps
GRID = 0.005

OUTPUT = "build/layout/cusp_ota.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_ota")
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal1.pin": (8, 2), "metal3.pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout ends with status 0 on SystemExit("text"), so errors leave through sys.exit(1).
def fail(message):
    sys.stderr.write("cusp_ota: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x0, y0, x1, y1):
    box(name + ".pin", x0, y0, x1, y1)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(text, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def tap(kind, x0, y0, x1, y1):
    box("activ", x0, y0, x1, y1)
    box("metal1", x0, y0, x1, y1)
    if kind == "p":
        box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    along_x = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.4 + CUT) / (0.16 + CUT))
    start = snap((length - count * (0.16 + CUT) + CUT) / 2)
    for index in range(count):
        offset = start + index * (0.16 + CUT)
        if along_x:
            middle = snap((y0 + y1) / 2)
            box("cont", x0 + offset, middle - 0.08, x0 + offset + 0.16, middle + 0.08)
        else:
            middle = snap((x0 + x1) / 2)
            box("cont", middle - 0.08, y0 + offset, middle + 0.08, y0 + offset + 0.16)


# DEVICE CELLS
# IHP's PCells are created one at a time, with string parameters.
cells = {}


def device(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": "%gu" % width, "l": "%gu" % length, "ng": "%d" % fingers})
        to_um = layout.dbu
        strips = [shape.bbox().to_dtype(to_um) for shape in pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged().each()]
        gates = [shape.bbox().to_dtype(to_um) for shape in pya.Region(cell.begin_shapes_rec(layer["gatpoly"])).merged().each()]
        active = pya.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(to_um)
        if len(strips) != fingers + 1 or len(gates) != fingers:
            fail("the %s PCell gave %d strips and %d gates for ng=%d" % (kind, len(strips), len(gates), fingers))
        cells[key] = (cell, sorted(strips, key=lambda b: b.left), sorted(gates, key=lambda b: b.left), active)
    return cells[key]


def unit(name):
    width, length, fingers = SIZES[name]
    if fingers % 2 or length < 0.7:
        fail("%s needs an even finger count and L of 0.7 um or more" % name)
    return width / 2, length, fingers // 2


# ROW PLACEMENT
def slot_cell(row, slot):
    if slot in DUMMIES:
        return device(KIND[row], *DUMMIES[slot], 1)
    return device(KIND[row], *unit(slot))


def natural_half(row):
    return GAP / 2 + sum(slot_cell(row, slot)[3].width() + GAP for slot in ROWS[row]) - GAP


half = max(natural_half(row) for row in ROWS)
if half - min(natural_half(row) for row in ROWS) > 0.05:
    fail("rows of half widths %s: set the end dummies' lengths to even them out"
         % ", ".join("%.2f" % natural_half(row) for row in ROWS))


def placements(row):
    """Yield (slot, cell data, transformation) from the axis outwards, both halves."""
    x = -GAP / 2
    for slot in reversed(ROWS[row]):
        data = slot_cell(row, slot)
        x -= data[3].width()
        yield slot, data, pya.DTrans(snap(x), 0)
        yield slot, data, pya.DTrans(pya.DTrans.M90, snap(-x), 0)
        x -= GAP


def row_height(row):
    return max(data[3].height() for _, data, _ in placements(row))


# VERTICAL STACK
# ptap ring, mirrors, lower channel, ptap bar, pair, ptap bar, middle channel,
# ntap ring around the loads, upper channel, ptap ring.
bottom_ring = 0.0
row_y = {"mirrors": TIE + 1.0}
lower_tracks = row_y["mirrors"] + row_height("mirrors") + PAD + 0.4
lower_bar = lower_tracks + len(CHANNELS["lower"]) * PITCH + 0.4
row_y["pair"] = lower_bar + TIE + 0.5 + PAD
upper_bar = row_y["pair"] + row_height("pair") + PAD + 0.5
middle_tracks = upper_bar + TIE + 0.4
well_bar = middle_tracks + len(CHANNELS["middle"]) * PITCH + 0.4
row_y["loads"] = well_bar + TIE + 1.0
well_top_bar = row_y["loads"] + row_height("loads") + PAD + 0.5
upper_tracks = well_top_bar + TIE + 0.4
top_ring = upper_tracks + len(CHANNELS["upper"]) * PITCH + 0.6

track_y = {}
for channel, start in (("lower", lower_tracks), ("middle", middle_tracks), ("upper", upper_tracks)):
    track_y[channel] = {net: snap(start + (index + 0.5) * PITCH) for index, net in enumerate(CHANNELS[channel])}
CHANNEL_OF = {("mirrors", 1): "lower", ("pair", -1): "lower", ("pair", 1): "middle", ("loads", 1): "upper"}
RAIL_EDGE = {"mirrors": bottom_ring + TIE, "pair": lower_bar + TIE, "loads": well_top_bar}

well_side = snap(half + 1.0)
column = {net: snap(math.copysign(well_side + TIE + 1.2 + (abs(place) - 1) * PITCH, place))
          for net, place in TRUNKS.items()}
ring_side = snap(well_side + TIE + 1.2 + (max(abs(place) for place in TRUNKS.values()) - 1) * PITCH + 0.8)

# TAPS AND WELL
tap("p", -ring_side - TIE, bottom_ring, ring_side + TIE, bottom_ring + TIE)
tap("p", -ring_side - TIE, top_ring, ring_side + TIE, top_ring + TIE)
tap("p", -ring_side - TIE, bottom_ring + TIE, -ring_side, top_ring)
tap("p", ring_side, bottom_ring + TIE, ring_side + TIE, top_ring)
tap("p", -ring_side, lower_bar, ring_side, lower_bar + TIE)
tap("p", -ring_side, upper_bar, ring_side, upper_bar + TIE)

tap("n", -well_side - TIE, well_bar, well_side + TIE, well_bar + TIE)
tap("n", -well_side - TIE, well_top_bar, well_side + TIE, well_top_bar + TIE)
tap("n", -well_side - TIE, well_bar + TIE, -well_side, well_top_bar)
tap("n", well_side, well_bar + TIE, well_side + TIE, well_top_bar)
box("nwell", -well_side - TIE - 0.4, well_bar - 0.4, well_side + TIE + 0.4, well_top_bar + TIE + 0.4)
box("psd", -half - 0.2, row_y["loads"] - 0.3, half + 0.2, row_y["loads"] + row_height("loads") + 0.3)


# TERMINALS
def column_box(name, x, width, edge, side, near, far):
    box(name, x - width / 2, edge + side * near, x + width / 2, edge + side * far)


stubs = []


def gate_head(x, edge, side, pad):
    column_box("gatpoly", x, 0.4, edge, side, 0.0, 0.52)
    column_box("cont", x, 0.16, edge, side, 0.28, 0.44)
    if pad:
        column_box("metal1", x, 0.31, edge, side, 0.205, 0.805)
        column_box("via1", x, 0.19, edge, side, 0.555, 0.745)


def strip_pad(x, edge, side):
    column_box("metal1", x, 0.16, edge, side, 0.0, 0.9)
    column_box("metal1", x, 0.31, edge, side, 0.9, 1.4)
    column_box("via1", x, 0.19, edge, side, 1.055, 1.245)


for row in ROWS:
    y = snap(row_y[row])
    for slot, (cell, strips, gates, active), trans in placements(row):
        sides = DEVICE_SIDES.get(slot, SIDES[row])
        place = pya.DTrans(0, y) * trans
        top.insert(pya.DCellInstArray(cell.cell_index(), place))
        strips = [strip.transformed(place) for strip in strips]
        gates = [gate.transformed(place) for gate in gates]
        active = active.transformed(place)
        edges = {1: active.top, -1: active.bottom}

        if slot in DUMMIES:
            side = sides["rail"]
            left, right = min(s.left for s in strips), max(s.right for s in strips)
            box("metal1", left, edges[side], right, RAIL_EDGE[row])
            for gate in gates:
                gate_head(gate.center().x, edges[side], side, pad=False)
            continue

        drain, gate_net, source = NETS[slot]
        terminals = [("gate", gate_net, gate.center().x, True) for gate in gates]
        for index, strip in enumerate(strips):
            role = "source" if (index % 2 == 0) else "drain"
            terminals.append((role, drain if role == "drain" else source, strip.center().x, False))
        for role, net, x, is_gate in terminals:
            side = sides[role]
            edge = edges[side]
            if net == RAIL[row]:
                if side != sides["rail"]:
                    fail("%s %s of %s must face the rail" % (net, role, slot))
                box("metal1", x - 0.08, edge, x + 0.08, RAIL_EDGE[row])
                continue
            if is_gate:
                gate_head(x, edge, side, pad=True)
                start = edge + side * 0.505
            else:
                strip_pad(x, edge, side)
                start = edge + side * 1.005
            channel = CHANNEL_OF[(row, side)]
            if net not in track_y[channel]:
                fail("net %s has no track in the %s channel" % (net, channel))
            stubs.append((channel, net, x, start, track_y[channel][net], side))

# STUBS, TRACKS AND TRUNKS
for channel, tracks in CHANNELS.items():
    from_below = [tracks.index(net) for name, net, _, _, _, side in stubs if name == channel and side > 0]
    from_above = [tracks.index(net) for name, net, _, _, _, side in stubs if name == channel and side < 0]
    if from_below and from_above and max(from_below) > min(from_above):
        fail("the %s channel has a track of the row below above one of the row above" % channel)
for net in set(sum(CHANNELS.values(), [])):
    if sum(net in tracks for tracks in CHANNELS.values()) > 1 and net not in TRUNKS:
        fail("net %s has tracks in two channels and no trunk" % net)

reach = {}
for channel, net, x, start, y, side in stubs:
    box("metal2", x - STUB / 2, start, x + STUB / 2, y + side * 0.145)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    reach[(channel, net)] = max(reach.get((channel, net), 0.0), abs(x))

# A net reached from both rows can get two stubs that end side by side on its track, a
# notch narrower than M2.b. A bar across the track fills it.
for channel, net, x, _, y, side in stubs:
    for other_channel, other_net, other_x, _, _, other_side in stubs:
        facing = (other_channel, other_net) == (channel, net) and side > 0 > other_side
        if facing and 0 < abs(x - other_x) < STUB + 0.21:
            box("metal2", min(x, other_x) - STUB / 2, y - 0.145, max(x, other_x) + STUB / 2, y + 0.145)

for net, x in column.items():
    ys = [track_y[channel][net] for channel in CHANNELS if net in CHANNELS[channel]]
    box("metal2", x - STUB / 2, min(ys) - 0.145, x + STUB / 2, max(ys) + 0.145)
    for y in ys:
        box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for channel in CHANNELS:
        if net in CHANNELS[channel]:
            reach[(channel, net)] = max(reach.get((channel, net), 0.0), abs(x))

# Matched nets get tracks of equal length.
for channel, tracks in CHANNELS.items():
    for pair in MATCHED:
        if all((channel, net) in reach for net in pair):
            longest = max(reach[(channel, net)] for net in pair)
            for net in pair:
                reach[(channel, net)] = longest

for (channel, net), extent in reach.items():
    y = track_y[channel][net]
    box("metal3", -extent - 0.3, y - TRACK / 2, extent + 0.3, y + TRACK / 2)

# PORTS
for net, side in PORTS.items():
    channel = "lower"
    y = track_y[channel][net]
    x = side * (reach[(channel, net)] + 0.3)
    label("metal3", net, x - side * 0.6, y - TRACK / 2, x, y + TRACK / 2)
label("metal1", "vss", -ring_side - TIE, bottom_ring, -ring_side, bottom_ring + TIE)
label("metal1", "vdd", -well_side - TIE, well_top_bar, -well_side, well_top_bar + TIE)

# Inner nets are named for the probes of the extracted netlist. Text on the drawing
# layer names a net without making it a port.
for net, side in INNER.items():
    channel = next(name for name, tracks in CHANNELS.items() if net in tracks)
    x = side * reach[(channel, net)]
    top.shapes(layer["metal3"]).insert(pya.DText(net, pya.DTrans(x, track_y[channel][net])))

# LATCH-UP
far_n, far_p = drawing.far_from_ties(layout, top)
if far_n or far_p:
    fail("%d N+ and %d P+ areas lie more than 20 um from a tie" % (far_n, far_p))

# OUTPUT
drawing.finish(layout, top, OUTPUT)
