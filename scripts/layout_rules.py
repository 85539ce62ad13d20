#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

INPUT_ERROR = 2
VIOLATION = 1

GDS_HEADER = b"\x00\x06\x00\x02"

# Kit layer names, as the layer table of the kit's KLayout technology spells them
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "inductor": "IND.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

# LU.b, SG13G2 Layout Rules section 7.2
LATCHUP_DISTANCE_UM = 20.0

# Wide-line spacing: (figure, layer, width above, run above, space)
WIDE_RULES = [
    ("wide_space_metal1", "metal1", 0.3, 1.0, 0.22),
    ("wide_space_metal2", "metal2", 0.39, 1.0, 0.24),
    ("wide_space_metal3", "metal3", 0.39, 1.0, 0.24),
    ("wide_space_metal4", "metal4", 0.39, 1.0, 0.24),
    ("wide_space_metal5", "metal5", 0.39, 1.0, 0.24),
    ("wide10_space_metal1", "metal1", 10.0, 10.0, 0.6),
    ("wide10_space_metal2", "metal2", 10.0, 10.0, 0.6),
    ("wide10_space_metal3", "metal3", 10.0, 10.0, 0.6),
    ("wide10_space_metal4", "metal4", 10.0, 10.0, 0.6),
    ("wide10_space_metal5", "metal5", 10.0, 10.0, 0.6),
    ("wide_space_topmetal2", "topmetal2", 5.0, 50.0, 5.0),
]

# Neighbours are searched out to this multiple of the rule's space
SEARCH_FACTOR = 10

# Between its corners the 256-gon falls short of the circle by at most 0.008 %,
# so a distance reads at most that much high.
CIRCLE_POINTS = 256


class InputError(Exception):
    pass


def kit_layers(pdk_root, pdk):
    path = os.path.join(pdk_root, pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise InputError(f"no layer table for kit {pdk} at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise InputError(f"{path}: {error}")

    table = {}
    for node in tree.getroot().iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if not name or not source:
            continue
        numbers = source.split("@")[0].split("/")
        if len(numbers) == 2 and all(part.strip().isdigit() for part in numbers):
            table[name.strip()] = (int(numbers[0]), int(numbers[1]))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in table:
            raise InputError(f"{path} has no layer {name}")
        layers[key] = table[name]
    return layers


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{path}: no cell {top_name}")
    return layout, top


class Shapes:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers

    def region(self, key):
        layer, datatype = self.layers[key]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region


def dbu_circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def dbu_square(half):
    return db.Polygon(db.Box(-half, -half, half, half))


def grown(region, shape):
    # Region.minkowski_sum is slow on polygons with holes (a tie ring), while
    # the union of the region and its edges swept by the shape is the same set.
    swept = db.Region()
    for edge in region.edges().each():
        swept.insert(shape.minkowski_sum(edge, False))
    return (swept + region).merged()


def covered(nplus, ties, shape):
    return (nplus - grown(ties, shape)).is_empty()


def smallest_cover(nplus, ties, low, high, shape):
    # Smallest radius in (low, high] whose growth of the ties covers the N+ area
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, shape(middle)):
            high = middle
        else:
            low = middle
    return high


def latchup(shapes):
    # N+ area and substrate tie as the kit's KLayout DRC deck derives them
    # (nact_fet and ptap). Its PWell is the layout minus PWell.block, NWell and
    # a 1 nm border inside DigiSub.
    digisub = shapes.region("digisub")
    border = max(1, round(0.001 / shapes.layout.dbu))
    no_pwell = shapes.region("nwell") + shapes.region("pwell_block") + (digisub - digisub.sized(-border))
    activ = shapes.region("activ")
    psd = shapes.region("psd")
    nplus = (activ - (psd + shapes.region("nsd_block")) - no_pwell).merged()
    ties = ((activ & psd) - no_pwell).merged()

    dbu = shapes.layout.dbu
    limit = round(LATCHUP_DISTANCE_UM / dbu)
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    far = nplus - grown(ties, dbu_circle(limit))
    violations = nplus.interacting(far).count()

    # A square of half side s holds the circle of radius s and lies inside the
    # circle of radius s*sqrt(2), so the cheap square search brackets the
    # circle search.
    reach = nplus.bbox() + ties.bbox()
    square = smallest_cover(nplus, ties, 0, max(reach.width(), reach.height()) + 1, dbu_square)
    near = ties.interacting(db.Region(nplus.bbox().enlarged(math.ceil(square * math.sqrt(2)))))
    worst = smallest_cover(nplus, near, square - 1, math.ceil(square * math.sqrt(2)) + 1, dbu_circle)
    return worst * dbu, violations


def wide_space(shapes, layer, width, run, space):
    dbu = shapes.layout.dbu
    metal = shapes.region(layer)
    source = metal - shapes.region("inductor") if layer == "topmetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0

    # Shielding is off because a wide line's edges lie on both inputs, and a
    # shielded check lets them hide the space between two wide lines.
    pairs = metal.separation_check(wide, round(SEARCH_FACTOR * space / dbu),
                                   metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1,
                                   shielded=False)
    if pairs.is_empty():
        return None, 0
    smallest = min(pair.distance() for pair in pairs.each())

    limit = round(space / dbu)
    close = db.Region()
    for pair in pairs.each():
        if pair.distance() < limit:
            close.insert(pair.polygon(1))
    violations = close.merged().count()
    return smallest * dbu, violations


def figure(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on an IHP SG13G2 GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--pdk", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)

    try:
        layers = kit_layers(arguments.pdk_root, arguments.pdk)
        layout, top = load_top(arguments.gds, arguments.top)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return INPUT_ERROR
    shapes = Shapes(layout, top, layers)

    # LATCH-UP
    worst, lub_violations = latchup(shapes)
    print(f"lub_worst_um = {figure(worst)}")
    print(f"lub_violations = {lub_violations}")

    # WIDE-LINE SPACING
    wide_violations = 0
    for name, layer, width, run, space in WIDE_RULES:
        smallest, violations = wide_space(shapes, layer, width, run, space)
        print(f"{name}_min_um = {figure(smallest)}")
        print(f"{name}_violations = {violations}")
        wide_violations += violations
    print(f"wide_space_violations = {wide_violations}")

    total = lub_violations + wide_violations
    if total:
        print(f"layout_rules: {total} violations in {arguments.top}", file=sys.stderr)
        return VIOLATION
    return 0


if __name__ == "__main__":
    sys.exit(main())
