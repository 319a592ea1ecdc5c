import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_REACH = 20.0  # LU.b, um

# WIDE-LINE SPACING
# Kit rule, layer, width and parallel run that must both be exceeded, least space (um).
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "IND.drawing"] + sorted({f"{layer}.drawing" for _, layer, _, _, _ in SPACING_RULES})


def fail(message):
    print(f"ihp_rules: {message}", file=sys.stderr)
    sys.exit(2)


def layer_map():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the kit's layer properties: {error}")
    numbers = {}
    for entry in tree.iter("properties"):
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if match:
            numbers[entry.findtext("name")] = (int(match[1]), int(match[2]))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        fail(f"{path} does not define {', '.join(missing)}")
    return numbers


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        fail(f"cell {top_name} in {path} is empty")
    return layout, top


def circle(radius, sides=360):  # Euclidean reach to 1 nm
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def latchup(shapes, chip, reach):
    pwell = chip - shapes["NWell.drawing"] - shapes["PWell.block"]
    n_active = (shapes["Activ.drawing"] - shapes["pSD.drawing"] - shapes["nSD.block"]) & pwell
    ties = shapes["Activ.drawing"] & shapes["pSD.drawing"] & pwell

    # The kit's deck flags only N+ shapes that touch no sized tie at all. Every part of
    # the N+ area is held to the reach here, as the rule reads.
    covered = ties.minkowski_sum(circle(reach))
    return (n_active - covered).merged()


def wide_space(metal, wide_source, width, run, space):
    wide = wide_source.sized(-(width // 2)).sized(width // 2)
    narrow = metal - wide
    options = dict(metrics=db.Region.Projection, min_projection=run + 1,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # Wide lines are checked among themselves, and the rest against them. Checked against
    # the whole layer instead, a gap between two wide lines is hidden by KLayout's shielding.
    pairs = wide.space_check(space, **options)
    pairs += narrow.separation_check(wide, space, **options)
    return pairs.polygons().merged()


def corners(region, dbu):
    return ["({:.3f}, {:.3f}) to ({:.3f}, {:.3f})".format(
        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        for box in (polygon.bbox() for polygon in region.each())]


def check(numbers, path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu

    def units(value):
        return round(value / dbu)

    shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*numbers[name]))) for name in LAYERS}
    results = [("LU.b", latchup(shapes, db.Region(top.bbox()), units(LATCHUP_REACH)))]
    for rule, layer, width, run, space in SPACING_RULES:
        metal = shapes[f"{layer}.drawing"]

        # TM2.bR does not apply within an inductor (IND)
        wide_source = metal - shapes["IND.drawing"] if rule == "TM2.bR" else metal
        markers = wide_space(metal, wide_source, units(width), units(run), units(space))
        results.append((rule, markers))
    return [(rule, markers.count(), corners(markers, dbu)) for rule, markers in results]


def main(arguments):
    if not arguments or len(arguments) % 2:
        fail("usage: ihp_rules.py LAYOUT.gds TOPCELL [LAYOUT.gds TOPCELL ...]")
    numbers = layer_map()
    blocks = list(zip(arguments[0::2], arguments[1::2]))

    # CHECKS
    totals = {}
    for path, top_name in blocks:
        for rule, count, places in check(numbers, path, top_name):
            for place in places:
                print(f"{rule} violation in {top_name} at {place} um")
            totals[rule] = totals.get(rule, 0) + count

    # REPORT
    for rule, count in totals.items():
        print(f"{rule.lower().replace('.', '_')}_violations = {count}")
    print(f"rule_violations = {sum(totals.values())}")


if __name__ == "__main__":
    main(sys.argv[1:])
