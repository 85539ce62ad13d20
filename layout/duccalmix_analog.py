import os
import sys

from drawing import METAL1, METAL3, METAL4, METAL5, METALS, PIN, TEXT, TOPMETAL1, TOPVIA1, VIAS, Drawing, db, main

TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
UPPER = METALS + [TOPMETAL1, TOPMETAL2]
PIN_LAYERS = {**PIN, TOPMETAL2: (134, 2)}
TEXT_LAYERS = {**TEXT, TOPMETAL2: (134, 25)}

BLOCKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

# FLOORPLAN
CORE_GAP = 10.0           # limiter top to core bottom, room for the LO pair's stacks
IF_GAP = 18.0             # core top to comparator bottom, room for the IF rows
CHANNEL = 30.0            # between the left column and the comparator, for the bias lines
CAP_GAP = 4.0
DAC_GAP = 11.0            # room for the DAC's supply stacks and VDDL riser
EDGE = 4.0                # margin from the outermost block to the spines
IF_CAP = 57.0
SPINE = 4.0
BOTTOM = -3.0
BUS_PITCH = 2.0


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Block:
    """A drawn block read from its own GDS and placed once; pins are in the top's coordinates."""

    def __init__(self, top, name, x, bottom, flip=False, right=None):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        source = db.Layout()
        source.read(os.path.join(BLOCKS, f"{name}.gds"), options)
        cell = top.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        extent = cell.dbbox()
        if right is not None:
            x = right - extent.right
        y = bottom + extent.top if flip else bottom - extent.bottom
        transform = db.DCplxTrans(1.0, 0.0, flip, x, y)
        top.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, flip, x, y)))
        self.name = name
        self.box = cell.dbbox().transformed(transform)
        self.pins = {}
        for metal, text_layer in TEXT_LAYERS.items():
            text_index = source.find_layer(*text_layer)
            pin_index = source.find_layer(*PIN_LAYERS[metal])
            if text_index is None or pin_index is None:
                continue
            boxes = [shape.dbbox() for shape in source.cell(name).shapes(pin_index).each()]
            for shape in source.cell(name).shapes(text_index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                under = [box for box in boxes if box.contains(point)]
                if under:
                    self.pins.setdefault(shape.dtext.string, []).append((metal, under[0].transformed(transform)))

    def pin(self, net, metal=None):
        found = [entry for entry in self.pins.get(net, []) if metal is None or entry[0] == metal]
        if len(found) != 1:
            raise SystemExit(f"{self.name}: expected one pin {net}, found {len(found)}")
        return found[0]


class Top:
    def __init__(self):
        self.drawing = Drawing("duccalmix_analog")
        self.layout = self.drawing.layout
        self.top = self.drawing.top

    def box(self, layer, left, bottom, right, top):
        self.drawing.box(layer, snap(left), snap(bottom), snap(right), snap(top))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def stack(self, lower, upper, left, bottom, right, top):
        """Pads on every layer from lower to upper over one area, with cuts between."""
        left, bottom, right, top = snap(left), snap(bottom), snap(right), snap(top)
        first, last = UPPER.index(lower), UPPER.index(upper)
        for index in range(first, last + 1):
            self.drawing.box(UPPER[index], left, bottom, right, top)
        for index in range(first, last):
            if index < len(VIAS):
                self.drawing.vias(VIAS[index], left, bottom, right, top)
            elif UPPER[index] == METAL5:
                self.cuts(TOPVIA1, 0.42, 0.42, 0.42, left, bottom, right, top)
            else:
                self.cuts(TOPVIA2, 0.9, 1.06, 0.5, left, bottom, right, top)

    def cuts(self, layer, size, space, margin, left, bottom, right, top):
        pitch = size + space
        columns = max(1, int((right - left - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((top - bottom - 2 * margin - size) / pitch) + 1)
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.drawing.box(layer, x, y, snap(x + size), snap(y + size))

    def port(self, name, layer, left, bottom, right, top):
        left, bottom, right, top = snap(left), snap(bottom), snap(right), snap(top)
        self.drawing.box(layer, left, bottom, right, top)
        self.drawing.box(PIN_LAYERS[layer], left, bottom, right, top)
        self.top.shapes(self.layout.layer(*TEXT_LAYERS[layer])).insert(
            db.DText(name, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2))))

    def place(self, name, params, x, y):
        return self.drawing.place(name, params, x, y)

    def write(self, path):
        self.drawing.write(path)


def if_cap(top, right, bottom, island_y):
    """A 5 pF cmim whose Metal5 bottom plate (VSS) ends at right and starts at bottom, with its top
    plate reached from an island below its lower right corner; returns the plate's box."""
    mim_left, mim_bottom = right - 0.6 - IF_CAP, bottom + 0.6
    top.place("cmim", {"w": f"{IF_CAP:g}u", "l": f"{IF_CAP:g}u"}, mim_left, mim_bottom)
    island = (right - 5.6, island_y - 1.0, right - 3.6, island_y + 1.0)
    top.stack(METAL3, TOPMETAL1, *island)
    top.box(TOPMETAL1, island[0], island[1], island[2], mim_bottom + 2.0)
    return db.DBox(mim_left - 0.6, bottom, right, mim_bottom + IF_CAP + 0.6)


def plate_strap(top, plate):
    """A Metal5 tab off the top edge of a bottom plate, stacked to TopMetal2; returns the strap."""
    x = plate.center().x
    tab = (x - 2.0, plate.top - 1.0, x + 2.0, plate.top + 4.0)
    top.box(METAL5, *tab)
    top.stack(METAL5, TOPMETAL2, tab[0], tab[3] - 2.5, tab[2], tab[3])
    return ("VSS", tab[2], tab[3] - 2.5, tab[3])


def supply_stack(top, pin, x, lower, straps, net, away):
    """A stack from a block's supply pin up to TopMetal2 at x, 2.5 um square, and its strap."""
    y = pin.center().y
    top.box(lower, min(x, pin.left), pin.bottom, max(x + 2.5, pin.right), pin.top)
    top.stack(lower, TOPMETAL2, x, y - 1.25, x + 2.5, y + 1.25)
    straps.append((net, x + 2.5 if away < 0 else x, y - 1.25, y + 1.25))


def build():
    top = Top()

    # BLOCKS
    # The limiter sits under the core so that the LO pair runs straight up into the core's
    # middle, and the comparator sits over it, flipped, so that its inputs face the core's
    # IF tracks. The bias, the DAC and the IF capacitors form the left column.
    limiter = Block(top, "lo_limiter", 0.0, 0.0)
    core = Block(top, "gilbert_core", 0.0, limiter.box.top + CORE_GAP)
    comparator = Block(top, "offset_comparator", 0.0, core.box.top + IF_GAP, flip=True)
    column = comparator.box.left - CHANNEL
    bias = Block(top, "bias", 0.0, 0.0, right=column)
    if_rows = {"IFP": core.box.top + 5.0, "IFN": core.box.top + 8.0}
    dac_bottom = if_rows["IFN"] + 4.5
    dac = Block(top, "offset_dac", 0.0, dac_bottom, flip=True, right=column)
    core_y = core.box.bottom
    straps = []

    # LO PAIR
    # One tight pair on Metal5 from the limiter's outputs straight up into the middle of
    # the core, where each drops onto its own base track. It crosses the core's RF and
    # tail tracks at right angles and stops below the IF tracks.
    for net, track_bottom in (("LOQP", 55.2), ("LOQN", 53.4)):
        _, pin = limiter.pin(net)
        landing = limiter.box.top + 1.0
        top.box(METAL3, pin.left, pin.bottom, pin.right, landing + 1.0)
        top.stack(METAL3, METAL5, pin.left, landing, pin.right, landing + 1.0)
        drop = core_y + track_bottom
        top.box(METAL5, pin.left, landing, pin.right, drop + 1.0)
        top.stack(METAL3, METAL5, pin.left, drop, pin.right, drop + 1.0)

    # IF PAIR
    # From the middle of the core's IF tracks straight up to the comparator's inputs, with a
    # Metal3 row off each in the gap under the comparator for the DAC, the capacitors and the pins.
    for net, track_bottom, x in (("IFP", 68.3, -4.0), ("IFN", 65.5, 4.0)):
        _, pin = comparator.pin(net)
        rise = core_y + track_bottom + 0.5
        landing = comparator.box.bottom - 2.5
        top.stack(METAL3, METAL5, x - 0.5, rise, x + 0.5, rise + 1.0)
        top.box(METAL5, x - 0.5, rise, x + 0.5, landing + 1.0)
        top.stack(METAL3, METAL5, x - 0.5, landing, x + 0.5, landing + 1.0)
        top.box(METAL3, pin.left, landing + 0.5, pin.right, pin.top)
        y = if_rows[net]
        top.stack(METAL3, METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)

    # IF CAPACITORS
    cifp = if_cap(top, dac.box.left - DAC_GAP, dac_bottom - 1.0, if_rows["IFP"])
    cifn = if_cap(top, cifp.left - CAP_GAP, dac_bottom - 1.0, if_rows["IFN"])
    straps += [plate_strap(top, cifp), plate_strap(top, cifn)]

    # DAC OUTPUTS
    # VBN leaves on Metal3 just under the DAC, square to the IF drops.
    vbn_row = dac_bottom - 2.0
    for net in ("IFP", "IFN", "VBN"):
        _, pin = dac.pin(net)
        x = pin.center().x
        end = if_rows.get(net, vbn_row)
        top.box(METAL4, x - 0.25, end - 0.5, x + 0.25, pin.top)
        top.stack(METAL3, METAL4, x - 0.5, end - 0.5, x + 0.5, end + 0.5)

    # RF PAIR
    # RFP crosses over the core on TopMetal1, square to the LO pair, and both leave side by
    # side on the right edge.
    _, rfp = core.pin("RFP")
    _, rfn = core.pin("RFN")
    y = rfp.center().y
    rise = (core.box.left - 3.0, y - 1.0, core.box.left - 1.0, y + 1.0)
    fall = (core.box.right + 3.0, y - 1.0, core.box.right + 5.0, y + 1.0)
    top.box(METAL3, rise[0], rfp.bottom, rfp.right, rfp.top)
    top.stack(METAL3, TOPMETAL1, *rise)
    top.box(TOPMETAL1, rise[0], rise[1], fall[2], fall[3])
    top.stack(METAL3, TOPMETAL1, *fall)

    # LO INPUTS
    for net, side in (("LOP", -1), ("LON", 1)):
        _, pin = limiter.pin(net)
        x = side * (limiter.box.right + 1.5)
        top.box(METAL3, min(x, pin.left), pin.bottom, max(x, pin.right), pin.top)
        top.stack(METAL3, METAL4, x - 0.5, pin.bottom, x + 0.5, pin.top)
        top.box(METAL4, x - 0.5, BOTTOM, x + 0.5, pin.top)
        top.port(net, METAL4, x - 0.5, BOTTOM, x + 0.5, BOTTOM + 1.0)

    # BIAS LINES
    # Metal4 lines in the channel, each fed by a Metal3 stub from the bias's pin edge and
    # left on Metal3 stubs at each block pin. VBN also takes the DAC's row under it.
    users = {
        "VBN": [limiter, comparator],
        "VBT": [core],
        "VBRF": [core],
        "VBLO": [limiter],
        "VBQ": [limiter],
    }
    for index, (net, blocks) in enumerate(users.items()):
        x = column + 11.0 + index * BUS_PITCH
        _, source = bias.pin(net)
        ends = [source.center().y]
        top.box(METAL3, source.left, source.bottom, x + 0.3, source.top)
        top.stack(METAL3, METAL4, x - 0.3, source.center().y - 0.3, x + 0.3, source.center().y + 0.3)
        for block in blocks:
            _, pin = block.pin(net)
            top.box(METAL3, x - 0.3, pin.bottom, pin.right, pin.top)
            top.stack(METAL3, METAL4, x - 0.3, pin.center().y - 0.3, x + 0.3, pin.center().y + 0.3)
            ends.append(pin.center().y)
        if net == "VBN":
            _, pin = dac.pin("VBN")
            top.box(METAL3, pin.center().x - 0.5, vbn_row - 0.25, x + 0.3, vbn_row + 0.25)
            top.stack(METAL3, METAL4, x - 0.3, vbn_row - 0.3, x + 0.3, vbn_row + 0.3)
            ends.append(vbn_row)
        top.box(METAL4, x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)

    # SUPPLY STACKS
    # Each supply pin is stacked up to TopMetal2 just outside its block; straps on TopMetal2
    # then run to the VSS spine on the left edge or the VCC spine on the right.
    _, pin = core.pin("VCC")
    supply_stack(top, pin, core.box.left - 5.0, METAL3, straps, "VCC", 1)
    _, pin = core.pin("VSS", METAL1)
    supply_stack(top, pin, core.box.left - 5.0, METAL1, straps, "VSS", -1)
    _, pin = limiter.pin("VCC")
    supply_stack(top, db.DBox(pin.left, pin.bottom - 1.5, pin.right, pin.top - 1.0), limiter.box.left - 5.0,
                 METAL3, straps, "VCC", 1)
    _, pin = limiter.pin("VSS", METAL1)
    supply_stack(top, db.DBox(pin.left, pin.bottom - 2.4, pin.right, pin.top - 2.4), limiter.box.left - 5.0,
                 METAL1, straps, "VSS", -1)
    top.box(METAL1, limiter.box.left - 2.5, pin.bottom - 2.4, pin.left + 0.5, pin.top)
    for net, lower in (("VCC", METAL3), ("VSS", METAL1)):
        _, pin = comparator.pin(net, lower)
        supply_stack(top, pin, comparator.box.left - 5.0, lower, straps, net, 1 if net == "VCC" else -1)
    _, pin = bias.pin("VSS")
    supply_stack(top, pin, column + 1.0, METAL3, straps, "VSS", -1)
    _, pin = bias.pin("VCC")
    supply_stack(top, pin, column + 6.0, METAL3, straps, "VCC", 1)
    for net, lower in (("VCC", METAL3), ("VSS", METAL1)):
        _, pin = dac.pin(net, lower)
        supply_stack(top, pin, dac.box.left - 6.0, lower, straps, net, 1 if net == "VCC" else -1)

    # EDGES
    left = min(bias.box.left, cifn.left) - EDGE - SPINE
    right = max(comparator.box.right, fall[2]) + EDGE + SPINE
    upper = max(comparator.box.top, dac.box.top) + 6.0

    # REGISTER PINS
    # The comparator's and the DAC's logic pins face the top edge once they are flipped.
    for block, nets in ((comparator, ("AZ", "STROBE", "DEC")), (dac, ("C5", "C4", "C3", "C2", "C1", "C0", "HALF"))):
        for net in nets:
            metal, pin = block.pin(net)
            top.box(metal, pin.left, pin.bottom, pin.right, upper)
            top.port(net, metal, pin.left, upper - 0.6, pin.right, upper)

    # VDDL
    # One pin over the comparator's riser; the DAC's riser joins it under the top edge.
    _, pin = comparator.pin("VDDL")
    vddl_x = comparator.box.left - 8.0
    top.box(METAL3, vddl_x - 0.5, pin.bottom, pin.right, pin.top)
    top.stack(METAL3, METAL4, vddl_x - 0.5, pin.bottom - 0.2, vddl_x + 0.5, pin.top + 0.2)
    top.box(METAL4, vddl_x - 0.5, pin.bottom - 0.2, vddl_x + 0.5, upper)
    top.port("VDDL", METAL4, vddl_x - 0.5, upper - 1.0, vddl_x + 0.5, upper)
    _, pin = dac.pin("VDDL")
    riser = dac.box.left - 9.0
    top.box(METAL3, riser - 0.5, pin.bottom, pin.right, pin.top)
    top.stack(METAL3, METAL4, riser - 0.5, pin.bottom - 0.2, riser + 0.5, pin.top + 0.2)
    top.box(METAL4, riser - 0.5, pin.bottom - 0.2, riser + 0.5, upper - 2.5)
    top.box(METAL4, riser - 0.5, upper - 3.5, vddl_x + 0.5, upper - 2.5)

    # SIGNAL PINS
    for net in ("IFP", "IFN"):
        y = if_rows[net]
        top.box(METAL3, left, y - 0.5, -4.0 if net == "IFP" else 4.0, y + 0.5)
        top.port(net, METAL3, left, y - 0.5, left + 1.0, y + 0.5)
    top.box(METAL3, rfn.left, rfn.bottom, right, rfn.top)
    top.port("RFN", METAL3, right - 1.0, rfn.bottom, right, rfn.top)
    top.box(METAL3, fall[0], rfp.bottom, right, rfp.top)
    top.port("RFP", METAL3, right - 1.0, rfp.bottom, right, rfp.top)

    # SPINES
    for net, x in (("VSS", left), ("VCC", right - SPINE)):
        top.box(TOPMETAL2, x, BOTTOM, x + SPINE, upper)
        top.port(net, TOPMETAL2, x, upper - SPINE, x + SPINE, upper)
    for net, x, bottom, strap_top in straps:
        if net == "VSS":
            top.box(TOPMETAL2, left, bottom, x, strap_top)
        else:
            top.box(TOPMETAL2, x, bottom, right, strap_top)

    return top


if __name__ == "__main__":
    sys.exit(main(build, "duccalmix_analog"))
