#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

from layout_rules import InputError, load_top

INPUT_ERROR = 2

# Manufacturing grid of the kit's technology LEF
GRID_UM = 0.005

# LEF layer name, drawing, pin and text layers
METALS = [
    ("Metal1", (8, 0), (8, 2), (8, 25)),
    ("Metal2", (10, 0), (10, 2), (10, 25)),
    ("Metal3", (30, 0), (30, 2), (30, 25)),
    ("Metal4", (50, 0), (50, 2), (50, 25)),
    ("Metal5", (67, 0), (67, 2), (67, 25)),
    ("TopMetal1", (126, 0), (126, 2), (126, 25)),
    ("TopMetal2", (134, 0), (134, 2), (134, 25)),
]

# LEF direction and use of each kind of port
KINDS = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}

# Pins of duccalmix_analog in its schematic's order, the default port list
DIRECTIONS = {
    "VCC": "power",
    "VDDL": "power",
    "VSS": "ground",
    "RFP": "input",
    "RFN": "input",
    "LOP": "input",
    "LON": "input",
    "IFP": "output",
    "IFN": "output",
    "STROBE": "input",
    "AZ": "input",
    "C5": "input",
    "C4": "input",
    "C3": "input",
    "C2": "input",
    "C1": "input",
    "C0": "input",
    "HALF": "input",
    "DEC": "output",
}


def load_cell(path, name):
    """The GDS's cell, read by the rule script's loader, which must also not be empty."""
    layout, cell = load_top(path, name)
    if cell.bbox().empty():
        raise InputError(f"{path}: cell {name} is empty")
    return layout, cell


def parse_directions(text):
    directions = dict(DIRECTIONS)
    for item in (text or "").split():
        name, _, kind = item.partition("=")
        if not name or kind not in KINDS:
            raise InputError(f"direction '{item}' is not NAME=KIND with KIND one of {', '.join(KINDS)}")
        directions[name] = kind
    return directions


def region(layout, cell, spec, flat):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def top_labels(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def find_pins(layout, cell, ports, metals):
    """Pin geometry of every port as {name: {LEF layer: region}}, clipped to the metal under it."""
    pins = {}
    unshaped = set()
    for lef_name, _, pin, text in METALS:
        pin_polygons = list(region(layout, cell, pin, flat=False).each())
        for name, position in top_labels(layout, cell, text):
            under = [polygon for polygon in pin_polygons if polygon.inside(position)]
            if not under:
                unshaped.add(name)
                continue
            if name not in ports:
                raise InputError(f"label {name} on {lef_name} sits on a pin shape but is not a port")
            shape = db.Region(under) & metals[lef_name]
            if shape.is_empty():
                raise InputError(f"pin shape of {name} on {lef_name} has no metal under it")
            layers = pins.setdefault(name, {})
            layers[lef_name] = (layers.get(lef_name, db.Region()) + shape).merged()

    for name in ports:
        if name in pins:
            continue
        if name in unshaped:
            raise InputError(f"label {name} has no pin shape under it")
        raise InputError(f"no label {name} in the top cell")
    return pins


def snapped_box(cell, dbu):
    grid = max(1, round(GRID_UM / dbu))
    box = cell.bbox()
    return db.Box(math.floor(box.left / grid) * grid, math.floor(box.bottom / grid) * grid,
                  math.ceil(box.right / grid) * grid, math.ceil(box.top / grid) * grid)


class Writer:
    def __init__(self, dbu):
        self.units = round(1 / dbu)
        self.digits = max(0, math.ceil(math.log10(self.units)))
        self.lines = []

    def number(self, value):
        text = f"{value / self.units:.{self.digits}f}"
        if "." in text:
            text = text.rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def point(self, point):
        return f"{self.number(point.x)} {self.number(point.y)}"

    def geometry(self, shapes, indent):
        pieces = shapes.decompose_convex_to_region(db.Polygon.PO_any)
        polygons = sorted(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left,
                                                               polygon.bbox().top, polygon.bbox().right))
        for polygon in polygons:
            if polygon.is_box():
                box = polygon.bbox()
                self.lines.append(f"{indent}RECT {self.point(box.p1)} {self.point(box.p2)} ;")
            else:
                points = " ".join(self.point(point) for point in polygon.each_point_hull())
                self.lines.append(f"{indent}POLYGON {points} ;")


def abstract(layout, cell, ports, directions):
    dbu = layout.dbu
    box = snapped_box(cell, dbu)
    writer = Writer(dbu)
    metals = {lef_name: region(layout, cell, drawing, flat=True) for lef_name, drawing, _, _ in METALS}
    pins = find_pins(layout, cell, ports, metals)
    name = cell.name

    # HEADER
    # Shapes keep their GDS coordinates and ORIGIN moves the lower-left corner to 0 0,
    # because signoff's lef check applies ORIGIN and ignores an offset on FOREIGN.
    writer.lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {writer.point(-box.p1)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {writer.number(box.width())} BY {writer.number(box.height())} ;",
    ]

    # PINS
    for port in ports:
        direction, use = KINDS[directions[port]]
        writer.lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for lef_name, shape in pins[port].items():
            writer.lines += ["    PORT", f"      LAYER {lef_name} ;"]
            writer.geometry(shape, "        ")
            writer.lines.append("    END")
        writer.lines.append(f"  END {port}")

    # OBSTRUCTIONS
    obstructions = []
    for lef_name, _, _, _ in METALS:
        metal = metals[lef_name]
        for layers in pins.values():
            if lef_name in layers:
                metal = metal - layers[lef_name]
        if not metal.is_empty():
            obstructions.append((lef_name, metal))
    if obstructions:
        writer.lines.append("  OBS")
        for lef_name, metal in obstructions:
            writer.lines.append(f"    LAYER {lef_name} ;")
            writer.geometry(metal, "      ")
        writer.lines.append("  END")

    writer.lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(writer.lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--ports", help="ports to write, in order (default: the pins of duccalmix_analog)")
    parser.add_argument("--directions", help="more directions as NAME=KIND, with KIND one of " + ", ".join(KINDS))
    arguments = parser.parse_args(argv)

    try:
        directions = parse_directions(arguments.directions)
        ports = arguments.ports.split() if arguments.ports is not None else list(DIRECTIONS)
        if not ports:
            raise InputError("no ports")
        repeated = sorted({port for port in ports if ports.count(port) > 1})
        if repeated:
            raise InputError(f"ports listed twice: {' '.join(repeated)}")
        unknown = [port for port in ports if port not in directions]
        if unknown:
            raise InputError(f"no direction for {' '.join(unknown)}")
        layout, cell = load_cell(arguments.gds, arguments.cell)
        text = abstract(layout, cell, ports, directions)
    except InputError as error:
        print(f"lef_abstract: {error}", file=sys.stderr)
        return INPUT_ERROR

    folder = os.path.dirname(os.path.abspath(arguments.lef))
    os.makedirs(folder, exist_ok=True)
    with open(arguments.lef, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
