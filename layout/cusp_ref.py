import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402

# DEVICES
# Kind, total width and length (um), fingers, then drain, gate, source and body, as in the
# schematic. Devices listed in UNITS are drawn as that many equal parts, which LVS merges.
DEVICES = {
    "M1": ("nmos", 8.0, 4.0, 2, "nbias", "nbias", "vss", "vss"),
    "M2": ("nmos", 64.0, 4.0, 16, "pbias", "nbias", "nres", "vss"),
    "M3": ("pmos", 8.0, 8.0, 8, "nbias", "pbias", "vdd", "vdd"),
    "M4": ("pmos", 8.0, 8.0, 8, "pbias", "pbias", "vdd", "vdd"),
    "M5": ("pmos", 11.0, 8.0, 11, "ibias", "pbias", "vdd", "vdd"),
    "M6": ("pmos", 2.0, 8.0, 2, "vcasc", "pbias", "vdd", "vdd"),
    "MC1": ("nmos", 0.3, 3.3, 1, "vcasc", "vcasc", "cmid1", "vss"),
    "MC2": ("nmos", 0.3, 3.3, 1, "cmid1", "cmid1", "cmid2", "vss"),
    "MC3": ("nmos", 0.3, 3.3, 1, "cmid2", "cmid2", "vss", "vss"),
    "MD1": ("nmos", 4.0, 4.0, 1, "nstart", "nbias", "vss", "vss"),
    "MI1": ("nmos", 1.0, 1.0, 1, "pbias", "nstart", "nbias", "vss"),
    "MU1": ("pmos", 0.15, 140.0, 1, "nstart", "nbias", "vdd", "vdd"),
    "MT1": ("pmos", 0.3, 8.0, 1, "tune_bias", "pbias", "vdd", "vdd"),
    "MT2": ("nmos", 16.0, 1.0, 16, "tune_bias", "tune_bias", "vss", "vss"),
    "MT4": ("nmos", 0.3, 60.0, 1, "replica", "tune_bias", "vss", "vss"),
    "MRB": ("pmos", 4.8, 10.0, 32, "replica", "grep", "vcm", "vcm"),
    "MFR": ("nmos", 0.6, 12.0, 4, "vfollow", "vcm", "grep", "grep"),
    "MKR": ("nmos", 0.6, 12.0, 4, "grep", "vtune", "vss", "vss"),
    "MLK": ("pmos", 0.6, 0.3, 1, "replica", "vcm", "vcm", "vcm"),
    "MST": ("pmos", 0.3, 20.0, 1, "servo_tail", "pbias", "vdd", "vdd"),
    "MS1": ("pmos", 2.0, 1.0, 1, "vtune", "replica", "servo_tail", "servo_tail"),
    "MS2": ("pmos", 16.0, 1.0, 8, "servo_mirror", "vcm", "servo_tail", "servo_tail"),
    "MS3": ("nmos", 1.0, 4.0, 1, "servo_mirror", "servo_mirror", "vss", "vss"),
    "MS4": ("nmos", 1.0, 4.0, 1, "vtune", "servo_mirror", "vss", "vss"),
    "MV1": ("pmos", 4.0, 8.0, 4, "vfollow", "pbias", "vdd", "vdd"),
    "MV2": ("pmos", 8.0, 1.0, 2, "vss", "vcm", "vfollow", "vfollow"),
    "DN": ("nmos", 4.0, 4.0, 1, "vss", "vss", "vss", "vss"),  # dummy, as one M1 unit
    "DP": ("pmos", 1.0, 8.0, 1, "vdd", "vdd", "vdd", "vdd"),  # dummy, as one mirror finger
}
UNITS = {"M1": 2, "M2": 8, "MRB": 2, "M3": 8, "M4": 8, "M5": 11}

# The PMOS mirror as single fingers about its middle, so M3, M4 and M5 share one centroid.
MIRROR_HALF = ["M5", "M3", "M4", "M5", "M4", "M3", "M5", "M3", "M4", "M5", "M4", "M3", "M5"]

# RESISTOR
# R1 as eight straight rhigh units in series (R), with a dummy unit (RD) at each end.
R_WIDTH = 1.0
R_LENGTH = 15.36
R_UNITS = 8
R_ENDS = ("nres", "vss")

# ROWS
# Bottom to top. Each group shares one tap bar: a substrate tie, an n-well on its body net,
# or an isolated p-well (iso) on its body net inside an n-well ring on the ring net.
# The 1:8 pair is a common-centroid group, M1 at mirrored places about its middle. Every
# device keeps the kit's PCell orientation, channel length along x, so the 32-finger replica
# MRB lies as the stage devices of cusp_pseudo do and sees the same stress and implant tilt.
# A group marked flip is mirrored about its row's axis, with its strips facing the channel
# below, and align places its first device over the first of that name in a row below.
ROWS = [
    [("nmos", "vss", ["MT4"], {}),
     ("pmos", "vcm", ["MLK", "MRB"], {})],
    [("pmos", "vcm", ["MRB"], {"flip": True, "align": "MRB"}),
     ("pmos", "servo_tail", ["MS1", "MS2"], {}),
     ("nmos", "vss", ["MS3", "MS4"], {}),
     ("pmos", "vfollow", ["MV2"], {})],
    [("pmos", "vdd", ["DP"] + MIRROR_HALF + ["M5"] + MIRROR_HALF[::-1] + ["DP"], {})],
    [("pmos", "vdd", ["MU1", "MT1", "MST", "M6", "MV1"], {})],
    [("nmos", "vss", ["DN", "M2", "M2", "M1", "M2", "M2", "M2", "M2", "M1", "M2", "M2", "DN",
                      "MD1", "MI1", "MC1", "MC2", "MC3", "MT2"], {})],
    [("nmos", "vss", ["RD"] + ["R"] * R_UNITS + ["RD", "MKR"], {}),
     ("iso", "grep", ["MFR"], {})],
]
RING_NET = "vfollow"  # n-well ring and nBuLay of the isolated p-well, above grep at every corner

# The replica node charges from the replica sink's fraction of a nanoampere, and wiring on it
# slows the servo enough to ring through the settle_n release at ss_cold. The two halves of
# MRB therefore face each other across one channel, with MT4 and MS1 at its ends, and the
# node keeps to that channel with no trunk and a free track on each side.
QUIET = ["replica"]

# PORTS AND PROBED NETS
PORTS = ["vdd", "vss", "ibias", "vcasc", "vtune", "vfollow", "vcm"]
INNER = ["nres", "nbias", "pbias"]

# RULES AND PITCHES (um)
GAP = 0.6          # Activ to Activ in a group
GAP_RES = 1.0      # rhigh to rhigh
GAP_MIXED = 2.0    # rhigh to MOS
GROUP_GAP = 4.0    # between the wells, rings and bars of neighbouring groups
TIE = 1.0          # tap width, 1 um for NBL.a
RING = 1.6         # n-well ring width of the isolated p-well
PITCH = 0.9        # track and trunk pitch
TRACK = 0.36       # Metal3 track width
STUB = 0.3         # Metal2 stub and trunk width
CUT = 0.2          # contact spacing on taps
GRID = 0.005

OUTPUT = "build/layout/cusp_ref.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_ref")
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "nbulay": (32, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3.pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout ends with status 0 on SystemExit("text"), so errors leave through sys.exit(1).
def fail(message):
    sys.stderr.write("cusp_ref: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x0, y0, x1, y1):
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


def tap(kind, x0, y0, x1, y1):
    box("activ", x0, y0, x1, y1)
    box("metal1", x0, y0, x1, y1)
    if kind == "p":
        box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(x0, y0, x1, y1)


# DEVICE CELLS
# IHP's PCells are created one at a time, with string parameters.
cells = {}


def merged_boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda b: b.left)


def mos_cell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": "%d" % fingers})
        strips, gates = merged_boxes(cell, "metal1"), merged_boxes(cell, "gatpoly")
        if len(strips) != fingers + 1 or len(gates) != fingers:
            fail("the %s PCell gave %d strips and %d gates for ng=%d" % (kind, len(strips), len(gates), fingers))
        active = pya.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)
        cells[key] = (cell, strips, gates, active)
    return cells[key]


def resistor_cell():
    if "rhigh" not in cells:
        cell = layout.create_cell("rhigh", "SG13_dev", {"w": "%gu" % R_WIDTH, "l": "%gu" % R_LENGTH, "b": "0"})
        pads = sorted(merged_boxes(cell, "metal1"), key=lambda b: b.bottom)
        if len(pads) != 2:
            fail("the rhigh PCell gave %d pads" % len(pads))
        cells["rhigh"] = (cell, pads, [], pya.DBox(0, 0, R_WIDTH, R_LENGTH))
    return cells["rhigh"]


def slot_cell(slot):
    if slot in ("R", "RD"):
        return resistor_cell()
    kind, width, length, fingers = DEVICES[slot][:4]
    parts = UNITS.get(slot, 1)
    if fingers % parts:
        fail("%s has %d fingers, which %d units cannot share" % (slot, fingers, parts))
    return mos_cell(kind, width / parts, length, fingers // parts)


drawn = {}
for row in ROWS:
    for _, _, slots, _ in row:
        for slot in slots:
            drawn[slot] = drawn.get(slot, 0) + 1
for name in DEVICES:
    if name not in ("DN", "DP") and drawn.get(name, 0) != UNITS.get(name, 1):
        fail("%s is drawn %d times, not %d" % (name, drawn.get(name, 0), UNITS.get(name, 1)))
if drawn.get("R", 0) != R_UNITS:
    fail("R1 has %d units drawn, not %d" % (drawn.get("R", 0), R_UNITS))


# ROW PLAN
# Each row is planned with its active bottom at y = 0 and moved into place afterwards.
# A pin is (net, x, y, direction): a via1 (or a via stack) at x, y, from which a Metal2
# stub runs up (+1) into the channel above the row or down (-1) into the one below.
def gap(left, right):
    resistors = (left in ("R", "RD"), right in ("R", "RD"))
    if all(resistors):
        return GAP_RES
    return GAP_MIXED if any(resistors) else GAP


class Row:
    def __init__(self):
        self.shapes = []
        self.instances = []
        self.pins = []
        self.bottom = 0.0
        self.top = 0.0
        self.right = 0.0

    def box(self, name, x0, y0, x1, y1):
        self.shapes.append((name, x0, y0, x1, y1))
        self.bottom = min(self.bottom, y0, y1)
        self.top = max(self.top, y0, y1)

    def tap(self, kind, x0, y0, x1, y1):
        self.shapes.append(("tap-" + kind, x0, y0, x1, y1))
        self.bottom = min(self.bottom, y0)


def gate_head(row, x, edge, length, net):
    # Short gates widen only past their end cap, away from the diffusion.
    shift = 0.1 if length < 0.4 else 0.0
    row.box("gatpoly", x - 0.2, edge - shift, x + 0.2, edge - shift - 0.52)
    row.box("cont", x - 0.08, edge - shift - 0.28, x + 0.08, edge - shift - 0.44)
    row.box("metal1", x - 0.155, edge - shift - 0.205, x + 0.155, edge - shift - 0.805)
    row.box("via1", x - 0.095, edge - shift - 0.555, x + 0.095, edge - shift - 0.745)
    row.pins.append((net, x, edge - shift - 0.65, -1))


def strip_pad(row, strip, net):
    x = strip.center().x
    row.box("metal1", x - 0.08, strip.top - 0.1, x + 0.08, strip.top + 0.9)
    row.box("metal1", x - 0.155, strip.top + 0.9, x + 0.155, strip.top + 1.4)
    row.box("via1", x - 0.095, strip.top + 1.055, x + 0.095, strip.top + 1.245)
    row.pins.append((net, x, strip.top + 1.15, 1))


def resistor_pad(row, pad, net, direction):
    x = pad.center().x
    y = pad.top + 0.15 if direction > 0 else pad.bottom - 0.15
    row.box("metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    row.box("metal1", pad.left, pad.bottom, pad.right, pad.top)
    row.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    row.pins.append((net, x, y, direction))


placed = {}


def plan_group(row, kind, body, slots, x, options):
    """Place one group from x; return its right-hand extent."""
    tap_bottom, tap_top = -2.4, -1.4
    margin = 1.5 + (1.0 + RING + 0.4 if kind == "iso" else 0.0)
    if "align" in options:
        if options["align"] not in placed or placed[options["align"]] - margin < x:
            fail("the group of %s cannot be aligned" % options["align"])
        x = placed[options["align"]] - margin
    left_edge = x
    x += margin
    first = x
    chain = []
    top_active = 0.0
    previous = None
    for slot in slots:
        if previous is not None:
            x += gap(previous, slot)
        cell, strips, gates, active = slot_cell(slot)
        offset = pya.DTrans(snap(x - active.left), snap(-active.bottom))
        placed.setdefault(slot, x)
        row.instances.append((cell, offset))
        strips = [strip.transformed(offset) for strip in strips]
        gates = [gate.transformed(offset) for gate in gates]
        active = active.transformed(offset)
        top_active = max(top_active, active.top)
        row.top = max(row.top, active.top + 1.4)
        if slot in ("R", "RD"):
            bottom_pad, top_pad = strips
            if slot == "RD":
                resistor_pad(row, top_pad, "vss", 1)
                row.box("metal1", bottom_pad.left, tap_top, bottom_pad.right, bottom_pad.top)
            else:
                chain.append((bottom_pad, top_pad))
        else:
            drain, gate_net, source, device_body = DEVICES[slot][4:]
            if device_body != body:
                fail("%s has its body on %s, in a group on %s" % (slot, device_body, body))
            length = DEVICES[slot][2]
            for gate in gates:
                gate_head(row, gate.center().x, active.bottom, length, gate_net)
            for index, strip in enumerate(strips):
                strip_pad(row, strip, source if index % 2 == 0 else drain)
        x = active.right
        previous = slot
    last = x

    # Series units alternate their joins between the bottom and top pads, so both ends of
    # an even chain are at the top.
    if chain:
        for index in range(len(chain) - 1):
            side = 0 if index % 2 == 0 else 1
            here, there = chain[index][side], chain[index + 1][side]
            row.box("metal1", here.left, here.bottom, there.right, here.top)
        resistor_pad(row, chain[0][1], R_ENDS[0], 1)
        resistor_pad(row, chain[-1][1 if len(chain) % 2 == 0 else 0], R_ENDS[1], 1 if len(chain) % 2 == 0 else -1)

    tap_left, tap_right = first - 1.5, last + 0.7
    row.tap("n" if kind == "pmos" else "p", tap_left, tap_bottom, tap_right, tap_top)
    row.box("via1", tap_left + 0.405, -1.995, tap_left + 0.595, -1.805)
    row.pins.append((body, tap_left + 0.5, -1.9, -1))
    right_edge = tap_right

    # One pSD box over the group, so that neighbours of unequal height leave no pSD notch.
    if kind == "pmos":
        row.box("nwell", tap_left - 0.4, tap_bottom - 0.4, tap_right + 0.4, top_active + 0.31)
        row.box("psd", first - 0.18, -0.3, last + 0.18, top_active + 0.3)
        right_edge = tap_right + 0.4
    if kind == "iso":
        inner = (tap_left - 1.0, tap_bottom - 1.0, tap_right + 1.0, top_active + 1.6)
        outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
        row.box("nwell", outer[0], outer[1], outer[2], inner[1])
        row.box("nwell", outer[0], inner[3], outer[2], outer[3])
        row.box("nwell", outer[0], inner[1], inner[0], inner[3])
        row.box("nwell", inner[2], inner[1], outer[2], inner[3])
        edge = 0.3
        row.tap("n", outer[0] + edge, outer[1] + edge, outer[2] - edge, outer[1] + edge + TIE)
        row.tap("n", outer[0] + edge, outer[3] - edge - TIE, outer[2] - edge, outer[3] - edge)
        row.tap("n", outer[0] + edge, outer[1] + edge + TIE, outer[0] + edge + TIE, outer[3] - edge - TIE)
        row.tap("n", outer[2] - edge - TIE, outer[1] + edge + TIE, outer[2] - edge, outer[3] - edge - TIE)
        row.box("nbulay", outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
        ring_x, ring_y = outer[0] + edge + TIE / 2, outer[1] + edge + TIE / 2
        row.box("via1", ring_x - 0.095, ring_y - 0.095, ring_x + 0.095, ring_y + 0.095)
        row.pins.append((RING_NET, ring_x, ring_y, -1))
        right_edge = outer[2]
        if left_edge > outer[0] + 1e-6:
            fail("the ring of the %s group overlaps its neighbour" % body)
    return right_edge


# A flipped group is planned upright and mirrored about its row's axis.
rows = []
for groups in ROWS:
    row = Row()
    x = 0.0
    for index, (kind, body, slots, options) in enumerate(groups):
        if index:
            x += GROUP_GAP
        group = Row()
        x = plan_group(group, kind, body, slots, x, options)
        flip = -1 if options.get("flip") else 1
        for name, x0, y0, x1, y1 in group.shapes:
            row.shapes.append((name, x0, flip * y0, x1, flip * y1))
        for cell, offset in group.instances:
            mirror = pya.DTrans.M0 if flip < 0 else pya.DTrans.R0
            row.instances.append((cell, pya.DTrans(mirror, offset.disp.x, flip * offset.disp.y)))
        row.pins += [(net, pin_x, flip * pin_y, flip * direction) for net, pin_x, pin_y, direction in group.pins]
        row.bottom = min(row.bottom, group.bottom if flip > 0 else -group.top)
        row.top = max(row.top, group.top if flip > 0 else -group.bottom)
    row.right = x
    rows.append(row)

# CHANNELS
# Channel k lies under row k. Tracks run bottom to top: nets reached only from the row below,
# nets reached from both rows, then nets reached only from the row above, so a stub from one
# side never crosses the end of a stub from the other at another net. Where two such stubs
# of nets of both kinds stand at one x, the net from below takes the lower track. The
# Miller capacitor stands level with the servo's row, past its right-hand end, so its bottom
# plate comes down to the replica node's track in the channel below that row and its top
# plate goes up to vtune's in the channel above. A pin is (net, x offset, channel, direction,
# plate).
CAP_SIZE = 8.0
CAP_ROW = 1
CAP_PINS = [("replica", 2.0, CAP_ROW, -1, "bottom"), ("vtune", 6.0, CAP_ROW + 1, 1, "top")]
cap_x = snap(rows[CAP_ROW].right + GROUP_GAP + 1.0)


def shared_order(shared, lower, upper):
    under = {net: set() for net in shared}
    for net, x, _, _ in lower:
        for other, other_x, _, _ in upper:
            if net in shared and other in shared and net != other and abs(x - other_x) < STUB + 0.21:
                under[other].add(net)
    order = []
    while under:
        ready = sorted((net for net, below_it in under.items() if not below_it), key=lambda net: (net in QUIET, net))
        if not ready:
            fail("no track order serves the nets %s" % ", ".join(sorted(under)))
        order.append(ready[0])
        del under[ready[0]]
        for below_it in under.values():
            below_it.discard(ready[0])
    return order


channels = []
for index in range(len(rows) + 1):
    lower = [] if index == 0 else [pin for pin in rows[index - 1].pins if pin[3] > 0]
    upper = [] if index == len(rows) else [pin for pin in rows[index].pins if pin[3] < 0]
    for net, offset, channel, direction, _ in CAP_PINS:
        if channel == index:
            (lower if direction > 0 else upper).append((net, cap_x + offset, 0, direction))
    below, above = {pin[0] for pin in lower}, {pin[0] for pin in upper}
    slots = []
    for net in sorted(below - above) + shared_order(below & above, lower, upper) + sorted(above - below):
        slots += [None, net, None] if net in QUIET else [net]
    channels.append(slots)

y = 0.0
track_y = []
row_y = []
channel_top = []
for index, slots in enumerate(channels):
    y += 0.5
    tracks = {}
    for net in slots:
        if net is not None:
            tracks[net] = snap(y + PITCH / 2)
        y += PITCH
    y += 0.5
    track_y.append(tracks)
    channel_top.append(y)
    if index < len(rows):
        row_y.append(snap(y - rows[index].bottom))
        y = row_y[-1] + rows[index].top

# DRAWING THE ROWS
stubs = []
for row, base in zip(rows, row_y):
    for cell, offset in row.instances:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, base) * offset))
    for name, x0, y0, x1, y1 in row.shapes:
        if name.startswith("tap-"):
            tap(name[4:], x0, y0 + base, x1, y1 + base)
        else:
            box(name, x0, y0 + base, x1, y1 + base)
for index, (row, base) in enumerate(zip(rows, row_y)):
    for net, x, y, direction in row.pins:
        stubs.append((index + 1 if direction > 0 else index, net, x, y + base, direction))

# CAPACITOR
# The top plate leaves on TopMetal1 to a Metal5 island, the bottom plate on a Metal5 tab, each
# away from the capacitor, and both reach Metal2 on stacked vias. The top plate goes to vtune
# because the cmim model puts its 55 mohm series resistor there, and with that resistor on the
# replica node, a node of a few hundred picosiemens, the operating point at ss_cold fails.
def cap_pin(x, edge, direction, plate):
    def at(offset):
        return edge + direction * offset

    if plate == "top":
        box("topmetal1", x - 1.0, at(-1.0), x + 1.0, at(3.3))
        box("metal5", x - 1.3, at(2.0), x + 1.3, at(4.0))
        square("topvia1", x, at(2.6), 0.42)
        y = at(3.4)
    else:
        box("metal5", x - 0.5, at(-0.3), x + 0.5, at(2.6))
        y = at(2.0)
    for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", None)):
        square(via, x, y, 0.19)
        if metal:
            square(metal, x, y, 0.5)
    return y


# The capacitor sits midway between the lowest and highest places that keep each via stack
# 1 um from its track.
low = track_y[CAP_ROW]["replica"] + 1.0 + 2.0
high = track_y[CAP_ROW + 1]["vtune"] - 1.0 - 3.4 - CAP_SIZE
if low > high:
    fail("the capacitor does not fit between the replica and vtune tracks")
cap_y = snap((low + high) / 2)
cap = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % CAP_SIZE, "l": "%gu" % CAP_SIZE})
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(cap_x, cap_y)))
for net, offset, channel, direction, plate in CAP_PINS:
    x = cap_x + offset
    y = cap_pin(x, cap_y + CAP_SIZE if direction > 0 else cap_y, direction, plate)
    stubs.append((channel, net, x, y, direction))

# STUBS, TRACKS AND TRUNKS
for channel, net, x, _, direction in stubs:
    for other_channel, other_net, other_x, _, other_direction in stubs:
        if (other_channel, direction, other_direction) != (channel, 1, -1) or other_net == net:
            continue
        if abs(x - other_x) < STUB + 0.21 and track_y[channel][net] + 0.5 > track_y[channel][other_net]:
            fail("stubs of %s and %s meet in channel %d at x = %.2f" % (net, other_net, channel, x))

# Two stubs of one net that meet their track from both sides a little apart would leave a
# Metal2 notch and two vias too close; the one from above then lands on the other's via
# through a bar.
reach = {}
for channel, net, x, y, direction in stubs:
    track = track_y[channel][net]
    box("metal2", x - STUB / 2, y - direction * 0.145, x + STUB / 2, track + direction * 0.145)
    facing = [other_x for other_channel, other_net, other_x, _, other_direction in stubs
              if (other_channel, other_net, other_direction) == (channel, net, 1) and 0 < abs(other_x - x) < STUB + 0.25]
    if direction < 0 and facing:
        box("metal2", min(x, facing[0]) - STUB / 2, track - 0.145, max(x, facing[0]) + STUB / 2, track + 0.145)
    else:
        square("via2", x, track, 0.19)
    low, high = reach.get((channel, net), (x, x))
    reach[(channel, net)] = (min(low, x), max(high, x))

tracks_of = {}
for channel, net in reach:
    tracks_of.setdefault(net, []).append(track_y[channel][net])
trunk_x = {}
for index, net in enumerate(sorted(net for net, ys in tracks_of.items() if len(ys) > 1)):
    if net in QUIET:
        fail("%s reaches more than one channel" % net)
    trunk_x[net] = snap(-2.0 - index * PITCH)
    ys = tracks_of[net]
    box("metal2", trunk_x[net] - STUB / 2, min(ys) - 0.145, trunk_x[net] + STUB / 2, max(ys) + 0.145)
    for y in ys:
        square("via2", trunk_x[net], y, 0.19)

for (channel, net), (low, high) in reach.items():
    y = track_y[channel][net]
    low = min(low, trunk_x.get(net, low))
    box("metal3", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)
    reach[(channel, net)] = (low, high)


# PORTS
# Each port is labelled at the left end of its lowest track. Inner nets are named for the
# probes of the extracted netlist by text on the drawing layer, which makes no port.
def lowest(net):
    entries = [(track_y[channel][name], low) for (channel, name), (low, _) in reach.items() if name == net]
    if not entries:
        fail("net %s has no track" % net)
    return min(entries)


for net in PORTS:
    y, low = lowest(net)
    box("metal3.pin", low - 0.3, y - TRACK / 2, low + 0.3, y + TRACK / 2)
    top.shapes(layer["metal3.pin"]).insert(pya.DText(net, pya.DTrans(snap(low), y)))
for net in INNER:
    y, low = lowest(net)
    top.shapes(layer["metal3"]).insert(pya.DText(net, pya.DTrans(snap(low), y)))


# LATCH-UP
far_n, far_p = drawing.far_from_ties(layout, top)
if far_n or far_p:
    fail("%d N+ and %d P+ areas lie more than 20 um from a tie" % (far_n, far_p))

# OUTPUT
drawing.finish(layout, top, OUTPUT)
