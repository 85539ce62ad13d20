import os
import shutil
import sys
import tempfile

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell loader writes each preprocessed module under one fixed name in the temporary
# directory, loads it and deletes it. Two layout builds at once (the planted faults redraw blocks
# side by side) then race on that file, so each process loads the kit from a directory of its own.
_kit_load_dir = tempfile.mkdtemp(prefix="duccalmix_kit_")
tempfile.tempdir = _kit_load_dir
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = None
    shutil.rmtree(_kit_load_dir, ignore_errors=True)

LIBRARY = "SG13_dev"
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "gds", "sg13g2_stdcell.gds")

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
GATPOLY = (5, 0)
CONTACT = (6, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VIAS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

VIA_SIZE = 0.19
VIA_PITCH = 0.49
VIA_MARGIN = 0.1


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.kit_cells = None

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def place(self, name, params, x, y, rotation=0, mirror=False):
        """A kit PCell, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, LIBRARY, params)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(rotation, mirror, x, y)))
        return self.cells[key]

    def place_standard(self, name, x, y, mirror=False):
        """A kit standard cell copied from the kit's GDS; mirror flips it about its x axis."""
        if self.kit_cells is None:
            self.kit_cells = db.Layout()
            self.kit_cells.read(STDCELL_GDS)
        key = ("standard", name)
        if key not in self.cells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit_cells.cell(name))
            self.cells[key] = cell
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(0, mirror, x, y)))
        return self.cells[key]

    def vias(self, spec, left, bottom, right, top):
        columns = max(1, int((right - left - 2 * VIA_MARGIN - VIA_SIZE) / VIA_PITCH) + 1)
        rows = max(1, int((top - bottom - 2 * VIA_MARGIN - VIA_SIZE) / VIA_PITCH) + 1)
        x0 = (left + right - (columns - 1) * VIA_PITCH - VIA_SIZE) / 2
        y0 = (bottom + top - (rows - 1) * VIA_PITCH - VIA_SIZE) / 2
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * VIA_PITCH
                y = y0 + row * VIA_PITCH
                self.box(spec, x, y, x + VIA_SIZE, y + VIA_SIZE)

    def stack(self, lower, upper, left, bottom, right, top):
        """Pads on every metal from lower to upper over one area, with via arrays between."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], left, bottom, right, top)
        for index in range(first, last):
            self.vias(VIAS[index], left, bottom, right, top)

    def label(self, name, spec, x, y):
        self.top.shapes(self.layer(TEXT[spec])).insert(db.DText(name, db.DTrans(x, y)))

    def port(self, name, spec, left, bottom, right, top):
        self.box(PIN[spec], left, bottom, right, top)
        self.label(name, spec, (left + right) / 2, (bottom + top) / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.2f} um by {box.height():.2f} um")


class Track:
    """A horizontal Metal3 track that stubs and drops land on."""

    def __init__(self, net, bottom, width, left, right, metal=METAL3):
        self.net = net
        self.bottom = bottom
        self.top = bottom + width
        self.left = left
        self.right = right
        self.metal = metal

    def draw(self, drawing):
        drawing.box(self.metal, self.left, self.bottom, self.right, self.top)


def stub(drawing, x, width, start, track):
    """M1 from a terminal at start to a track, stacked up to the track's M3."""
    end = track.top if track.bottom > start else track.bottom
    drawing.box(METAL1, x - width / 2, start, x + width / 2, end)
    drawing.stack(METAL1, METAL2, x - width / 2, track.bottom, x + width / 2, track.top)
    drawing.vias(VIA2, x - width / 2, track.bottom, x + width / 2, track.top)


def drop(drawing, x, width, start, end):
    """M4 between two stacks, crossing every M3 track and M1 row on its way."""
    drawing.box(METAL4, x - width / 2, start, x + width / 2, end)


def drop_to_track(drawing, x, width, start, track):
    end = track.bottom if track.bottom > start else track.top
    drawing.box(METAL4, x - width / 2, start, x + width / 2, end)
    drawing.stack(METAL3, METAL4, x - width / 2, track.bottom, x + width / 2, track.top)


def resistor_top_stack(drawing, x, top_terminal):
    """Metal1 pad above a resistor's upper terminal, stacked to Metal4; returns the landing's centre."""
    drawing.box(METAL1, x - 0.5, top_terminal, x + 0.5, top_terminal + 0.3)
    drawing.stack(METAL1, METAL4, x - 0.5, top_terminal + 0.3, x + 0.5, top_terminal + 1.3)
    return top_terminal + 0.8


def tie_row(drawing, left, right, bottom, height=1.0):
    drawing.place("ptap1", {"w": f"{right - left:.2f}u", "l": f"{height:.2f}u"}, left, bottom)


def tie_column(drawing, x, bottom, top, width=1.0):
    drawing.place("ptap1", {"w": f"{width:.2f}u", "l": f"{top - bottom:.2f}u"}, x, bottom)


def main(build, name):
    """Command line of a block script: draw and write OUTPUT.gds."""
    if len(sys.argv) != 2:
        print(f"usage: {name}.py OUTPUT.gds", file=sys.stderr)
        return 2
    build().write(sys.argv[1])
    return 0
