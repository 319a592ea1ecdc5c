import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402

# DEVICE SIZES
# Width and length in um, as in the schematic.
STAGE_PMOS = (0.15, 10.0)   # MA, MB
FOLLOWER = (0.15, 12.0)     # MF, MK
SWITCH = (0.15, 4.0)        # MS
STAGES = 4
GRADING = [1.57, 3.26, 5.47, 11.28]  # MIM side of CR1 to CR4, as in the schematic

# ORIENTATION
# Every PMOS of the chain is the kit's PCell unrotated or mirrored about a vertical axis:
# channel length along x, gate poly running along x, width along y. The 32-finger replica
# in cusp_ref must be drawn the same way to match the chain.

# RULES AND PITCHES (um)
GRID = 0.005
TIE = 1.0          # width of every tap
TAP_GAP = 0.6      # P+ Activ to the N+ tap of its own well
WELL_GAP = 2.2     # between n-wells on different nets (NW.b1 1.8)
RING = 1.6         # n-well ring around the followers' p-wells
BURIED_INSET = 0.4  # nBuLay edge inside the ring's outer edge, as the kit's isolbox PCell
TRACK = 0.36       # Metal3 track width
SPINE = 0.3        # Metal2 spine width

# WELL JUNCTIONS
# Magic extracts no well junction, so the script lists each well's junction capacitance for the
# netlist that the channel simulates. The kit has no model of a plain n-well to the substrate;
# the outer junction of its isolation box (n-well on nBuLay to the substrate) is the nearest,
# and its area, sidewall and corner terms are taken at the well's usual reverse bias. The
# followers' p-wells use the box's inner junction (p-well to nBuLay) at vfollow less g.
# Coefficient aF/um2 or aF/um, grading exponent and built-in potential in V.
OUTER_AREA = (70.13, 0.3874, 0.3357)
OUTER_SIDE = (471.3, 0.2843, 0.6372)
OUTER_CORNER = (389.8 * 14.4, 0.3029, 0.51)  # aF a box, as the kit's doutcapcorner
INNER_AREA = (967.2, 0.3436, 0.7312)
INNER_SIDE = (436.0, 0.3234, 0.7036)
NODE_BIAS = 0.5      # c and b to the substrate, near vcm
FOLLOW_BIAS = 0.8    # vfollow to the substrate
WINDOW_BIAS = 0.45   # vfollow above g

OUTPUT = "build/layout/cusp_pseudo.gds"
WELLS = "build/layout/cusp_pseudo_wells.spice"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_pseudo")
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "nbulay": (32, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1.pin": (8, 2), "metal3.pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# KLayout ends with status 0 on SystemExit("text"), so errors leave through sys.exit(1).
def fail(message):
    sys.stderr.write("cusp_pseudo: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(name, text, x0, y0, x1, y1):
    box(name + ".pin", x0, y0, x1, y1)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(text, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


def contacts(x0, y0, x1, y1):
    along_x = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.4 + 0.2) / 0.36)
    start = snap((length - count * 0.36 + 0.2) / 2)
    for index in range(count):
        offset = start + index * 0.36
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


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def spine(x, y0, y1):
    box("metal2", x - SPINE / 2, y0 - 0.145, x + SPINE / 2, y1 + 0.145)


def track(y, x0, x1):
    box("metal3", x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)


# DEVICE CELLS
# IHP's PCells are created one at a time, with string parameters.
cells = {}


def device(kind, width, length):
    key = (kind, width, length)
    if key not in cells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": "1"})
        to_um = layout.dbu
        active = pya.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(to_um)
        strips = pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged()
        if strips.count() != 2:
            fail("the %s PCell gave %d strips for ng=1" % (kind, strips.count()))
        cells[key] = (cell, active)
    return cells[key]


def place(kind, size, x, y, mirrored=False):
    """Place a device with its Activ from x to x + length; return its two strip centres, left first."""
    cell, active = device(kind, *size)
    if mirrored:
        trans = pya.DTrans(pya.DTrans.M90, snap(x + active.right), snap(y))
    else:
        trans = pya.DTrans(snap(x - active.left), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return x + 0.15, x + active.width() - 0.15


def strip_pad(x, y, side):
    """Metal1 landing on a strip at a 0.3 um Activ end, side +1 above, -1 below; return the via's y."""
    if side > 0:
        box("metal1", x - 0.155, y + 0.02, x + 0.155, y + 0.9)
    else:
        box("metal1", x - 0.155, y - 0.6, x + 0.155, y + 0.28)
    centre = y + 0.7 if side > 0 else y - 0.4
    via1(x, centre)
    return centre


def gate_head(x, y, side):
    """Poly head with a contact and a Metal1 pad with Via1, off the Activ edge; return the via's y."""
    edge = y + (0.3 if side > 0 else 0.0)

    def column(name, width, near, far):
        box(name, x - width / 2, edge + side * near, x + width / 2, edge + side * far)

    column("gatpoly", 0.4, 0.0, 0.52)
    column("cont", 0.16, 0.28, 0.44)
    column("metal1", 0.31, 0.205, 0.805)
    column("via1", 0.19, 0.555, 0.745)
    return edge + side * 0.65


# VERTICAL STACK (um, from the bottom)
# Substrate tie, vtune track, sinks MK, the followers' ring with its p-well windows,
# the gate tracks, the row of stages, the b return track.
SUBSTRATE_BAR = 0.0
VTUNE_Y = 1.6
SINK_Y = 2.8
RING_BOTTOM = 4.4
RING_TAP = RING_BOTTOM + 0.3
WINDOW_BOTTOM = RING_BOTTOM + RING
WELL_TIE_Y = WINDOW_BOTTOM + 0.9
FOLLOWER_Y = WELL_TIE_Y + TIE / 2 + 0.6
WINDOW_TOP = FOLLOWER_Y + 0.3 + 1.6
RING_TOP = WINDOW_TOP + RING
GATE_TRACK_Y = RING_TOP + 1.2
ROW_Y = RING_TOP + 2.2 + 0.65
ROW_WELL = (ROW_Y - 0.65, ROW_Y + 0.95)
B_TRACK_Y = ROW_WELL[1] + 1.0

# HORIZONTAL PLAN
# Each stage is MA, its n-tap and MB, mirrored about the tap, so that both sources face
# the common node c in the middle and both drains face the neighbouring stages.
pmos_length = device("pmos", *STAGE_PMOS)[1].width()
follower_length = device("nmos", *FOLLOWER)[1].width()
switch_length = device("pmos", *SWITCH)[1].width()
stage_width = 2 * pmos_length + 2 * TAP_GAP + TIE
stage_pitch = snap(stage_width + 2 * 0.31 + WELL_GAP)

switch_x = TIE + TAP_GAP
first_stage_x = snap(switch_x + switch_length + 0.31 + WELL_GAP + 0.31)
stage_x = [snap(first_stage_x + index * stage_pitch) for index in range(STAGES)]
right_end = stage_x[-1] + stage_width

# SETTLE SWITCH
# MS sits at the a end in an n-well of its own on b. Its right strip is a, its left b.
box("nwell", -0.3, ROW_WELL[0], switch_x + switch_length + 0.31, ROW_WELL[1])
switch_well = (-0.3, ROW_WELL[0], switch_x + switch_length + 0.31, ROW_WELL[1])
tap("n", 0.0, ROW_Y - 0.35, TIE, ROW_Y + 0.65)
switch_left, switch_right = place("pmos", SWITCH, switch_x, ROW_Y)
box("metal1", TIE / 2, ROW_Y + 0.02, switch_left + 0.08, ROW_Y + 0.28)
settle_via = gate_head(switch_x + switch_length / 2, ROW_Y, +1)
spine(switch_x + switch_length / 2, settle_via - 0.15, settle_via + 0.15)
label("metal1", "settle_n", switch_x + switch_length / 2 - 0.155, settle_via - 0.15,
      switch_x + switch_length / 2 + 0.155, settle_via + 0.155)

# b returns from the right end on Metal3 above the row.
via1(TIE / 2, ROW_Y + 0.15)
spine(TIE / 2, ROW_Y + 0.15, B_TRACK_Y)
via2(TIE / 2, B_TRACK_Y)

# STAGES
wells = []  # (net, kind, box)
grading_pads = []  # (x, y) of each common node's stack to its grading capacitor
chain = ["a"] + ["n%d" % stage for stage in range(1, STAGES)] + ["b"]
previous_drain = switch_right
for index, x in enumerate(stage_x):
    centre = x + stage_width / 2

    # Common node: MA's source, the well tap and MB's source in one Metal1 strap.
    box("nwell", x - 0.31, ROW_WELL[0], x + stage_width + 0.31, ROW_WELL[1])
    wells.append(("c%d" % (index + 1), "outer", (x - 0.31, ROW_WELL[0], x + stage_width + 0.31, ROW_WELL[1])))
    left_drain, left_source = place("pmos", STAGE_PMOS, x, ROW_Y)
    tap("n", centre - TIE / 2, ROW_Y - 0.35, centre + TIE / 2, ROW_Y + 0.65)
    right_source, right_drain = place("pmos", STAGE_PMOS, x + stage_width - pmos_length, ROW_Y, mirrored=True)
    box("metal1", left_source - 0.08, ROW_Y + 0.02, right_source + 0.08, ROW_Y + 0.28)

    # Chain link from the previous drain, across the well gap.
    box("metal1", previous_drain - 0.08, ROW_Y + 0.02, left_drain + 0.08, ROW_Y + 0.28)
    if index == 0:
        label("metal1", "a", previous_drain + 0.3, ROW_Y + 0.02, left_drain - 0.3, ROW_Y + 0.28)
    previous_drain = right_drain

    # Follower MF centred under the stage, its gate head at the common node's spine,
    # source on the left with the p-well tie, drain on the right to the ring.
    follower_x = centre - follower_length / 2
    source_x, drain_x = place("nmos", FOLLOWER, follower_x, FOLLOWER_Y)
    tap("p", source_x - 0.8, WELL_TIE_Y - TIE / 4, source_x + 3.4, WELL_TIE_Y + TIE / 4)
    box("metal1", source_x - 0.08, WELL_TIE_Y, source_x + 0.08, FOLLOWER_Y + 0.02)
    box("metal1", drain_x - 0.08, RING_TAP + TIE, drain_x + 0.08, FOLLOWER_Y + 0.02)
    common_via = gate_head(centre, FOLLOWER_Y, +1)

    # Sink MK below the ring: drain on the left under the follower's source, source on the
    # right to the substrate bar, gate head down to the vtune track.
    sink_drain, sink_source = place("nmos", FOLLOWER, follower_x, SINK_Y)
    if abs(sink_drain - source_x) > GRID:
        fail("the sink's drain is not under the follower's source")
    sink_via = strip_pad(sink_drain, SINK_Y, +1)
    box("metal1", sink_source - 0.08, SUBSTRATE_BAR + TIE, sink_source + 0.08, SINK_Y + 0.02)
    tune_via = gate_head(centre, SINK_Y, -1)
    spine(centre, VTUNE_Y, tune_via)
    via2(centre, VTUNE_Y)

    # Gate net g: MA's and MB's gate heads, the follower's source and tie, the sink's drain.
    left_gate_via = gate_head(source_x, ROW_Y, -1)
    right_gate_via = gate_head(drain_x, ROW_Y, -1)
    spine(source_x, sink_via, left_gate_via)
    via1(source_x, WELL_TIE_Y)
    spine(drain_x, GATE_TRACK_Y, right_gate_via)
    via2(source_x, GATE_TRACK_Y)
    via2(drain_x, GATE_TRACK_Y)
    track(GATE_TRACK_Y, source_x, drain_x)

    # Common node c down to the follower's gate.
    via1(centre, ROW_Y + 0.15)
    spine(centre, common_via, ROW_Y + 0.15)
    grading_pads.append((centre, ROW_Y + 0.15))

# b at the right end, up to its return track.
b_end_via = strip_pad(previous_drain, ROW_Y, +1)
spine(previous_drain, b_end_via, B_TRACK_Y)
via2(previous_drain, B_TRACK_Y)
track(B_TRACK_Y, TIE / 2, previous_drain)
label("metal3", "b", previous_drain - 0.3, B_TRACK_Y - TRACK / 2, previous_drain + 0.3, B_TRACK_Y + TRACK / 2)

# GRADING
# Each common node's well holds about 27 fF to the substrate, which at 1 kHz would put most of
# the output swing across the last stage and let it rectify. A MIM from each node to b sized
# Cwell p/(1 - p), p = 1/8, 3/8, 5/8 and 7/8, holds every node at its place along the chain.
# Bottom plate on the node, up a via stack from the Metal2 spine; top plates on b through a
# TopMetal1 bus above the row.
PLATE_BOTTOM = ROW_Y - 0.5
BUS_Y = snap(PLATE_BOTTOM + max(GRADING) + 1.0 + 1.0)  # bus centre, 1 um clear of the highest MIM
BUS_HALF = 1.0

def stack(x, y):
    for name, half in (("via2", 0.095), ("metal3", 0.3), ("via3", 0.095), ("metal4", 0.3), ("via4", 0.095)):
        box(name, x - half, y - half, x + half, y + half)


for (x, y), side in zip(grading_pads, GRADING):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % side, "l": "%gu" % side})
    mim = pya.Region(cell.begin_shapes_rec(layer["mim"])).bbox().to_dtype(layout.dbu)
    if abs(mim.width() - side) > 0.01 or abs(mim.left) > 0.01 or abs(mim.bottom) > 0.01:
        fail("the cmim PCell gave a MIM of %s for %g um" % (mim, side))
    left = snap(x - side / 2)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, PLATE_BOTTOM)))
    stack(x, y)

    # Top plate widened to TM1's least width and carried up to the bus in one piece, so it
    # leaves no notch under TM1.b.
    plate = pya.Region(cell.begin_shapes_rec(layer["topmetal1"])).bbox().to_dtype(layout.dbu)
    half = max(0.82, plate.width() / 2)
    box("topmetal1", x - half, PLATE_BOTTOM + plate.bottom, x + half, BUS_Y)

bus_right = snap(right_end + 3.0)
box("topmetal1", grading_pads[0][0] - BUS_HALF, BUS_Y - BUS_HALF, bus_right + BUS_HALF, BUS_Y + BUS_HALF)

# b drops from the bus onto a Metal5 island beside the last stage and down to its track.
box("topvia1", bus_right - 0.21, BUS_Y - 0.21, bus_right + 0.21, BUS_Y + 0.21)
box("metal5", bus_right - 0.7, B_TRACK_Y - 0.4, bus_right + 0.7, BUS_Y + 0.7)
box("metal4", bus_right - 0.4, B_TRACK_Y - 0.4, bus_right + 0.4, B_TRACK_Y + 0.4)
box("via4", bus_right - 0.095, B_TRACK_Y - 0.095, bus_right + 0.095, B_TRACK_Y + 0.095)
box("via3", bus_right - 0.095, B_TRACK_Y - 0.095, bus_right + 0.095, B_TRACK_Y + 0.095)
box("metal3", right_end - 1.0, B_TRACK_Y - TRACK / 2, bus_right + 0.4, B_TRACK_Y + TRACK / 2)
box("metal3", bus_right - 0.4, B_TRACK_Y - 0.4, bus_right + 0.4, B_TRACK_Y + 0.4)

# FOLLOWERS' RING
# One n-well frame on vfollow over one nBuLay, with a p-well window for each follower,
# so that each follower's body is its own source. The frame sits on vfollow, the highest
# level the block has, which keeps it above every gate node g by at least 0.14 V at
# every corner. Its tap runs along the bottom wall, where the followers' drains land.
window_margin = 1.2
windows = [(x + stage_width / 2 - follower_length / 2 - window_margin,
            x + stage_width / 2 + follower_length / 2 + window_margin) for x in stage_x]
frame = pya.Region(pya.DBox(windows[0][0] - RING, RING_BOTTOM, windows[-1][1] + RING, RING_TOP).to_itype(layout.dbu))
for left, right in windows:
    frame -= pya.Region(pya.DBox(left, WINDOW_BOTTOM, right, WINDOW_TOP).to_itype(layout.dbu))
top.shapes(layer["nwell"]).insert(frame)
for index, (left, right) in enumerate(windows):
    wells.append(("g%d" % (index + 1), "inner", (left, WINDOW_BOTTOM, right, WINDOW_TOP)))
wells.append(("vfollow", "outer", (windows[0][0] - RING, RING_BOTTOM, windows[-1][1] + RING, RING_TOP)))
wells.append(("b", "outer", switch_well))
box("nbulay", windows[0][0] - RING + BURIED_INSET, RING_BOTTOM + BURIED_INSET,
    windows[-1][1] + RING - BURIED_INSET, RING_TOP - BURIED_INSET)
tap("n", windows[0][0] - RING + 0.3, RING_TAP, windows[-1][1] + RING - 0.3, RING_TAP + TIE)
label("metal1", "vfollow", windows[0][0] - RING + 0.3, RING_TAP, windows[0][0] - RING + 1.3, RING_TAP + TIE)

# TUNE AND SUBSTRATE
track(VTUNE_Y, stage_x[0] + stage_width / 2, stage_x[-1] + stage_width / 2)
label("metal3", "vtune", stage_x[0] + stage_width / 2 - 0.3, VTUNE_Y - TRACK / 2,
      stage_x[0] + stage_width / 2 + 0.3, VTUNE_Y + TRACK / 2)
tap("p", 0.0, SUBSTRATE_BAR, right_end, SUBSTRATE_BAR + TIE)
label("metal1", "vss", 0.0, SUBSTRATE_BAR, TIE, SUBSTRATE_BAR + TIE)

# LATCH-UP
far_n, far_p = drawing.far_from_ties(layout, top)
if far_n or far_p:
    fail("%d N+ and %d P+ areas lie more than 20 um from a tie" % (far_n, far_p))

# JUNCTIONS OUT
def junction(coefficient, bias):
    value, grading, potential = coefficient
    return value * (1 + bias / potential) ** -grading


lines = ["* generated by layout/cusp_pseudo.py: well junction capacitance, which Magic does not extract"]
for index, (net, kind, (x0, y0, x1, y1)) in enumerate(wells):
    area, perimeter = (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))
    if kind == "outer":
        bias = FOLLOW_BIAS if net == "vfollow" else NODE_BIAS
        attofarad = (area * junction(OUTER_AREA, bias) + perimeter * junction(OUTER_SIDE, bias)
                     + junction(OUTER_CORNER, bias))
        other = "vss"
    else:
        attofarad = area * junction(INNER_AREA, WINDOW_BIAS) + perimeter * junction(INNER_SIDE, WINDOW_BIAS)
        other = "vfollow"
    lines.append("Cwell%d %s %s %.4gf" % (index + 1, net, other, attofarad / 1000))
os.makedirs(os.path.dirname(WELLS), exist_ok=True)
with open(WELLS, "w") as handle:
    handle.write("\n".join(lines) + "\n")

# OUTPUT
drawing.finish(layout, top, OUTPUT)
