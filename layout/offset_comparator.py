import sys
from collections import defaultdict

from drawing import (CONTACT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, METALS, NWELL, THICK_OXIDE, TOPMETAL1,
                     TOPVIA1, VIA1, VIAS, Drawing, db, main)

MIN_SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64}

HALF_WIDTH = 64.5
HBT_PITCH = 7.7
HBT_COLLECTOR = 1.01      # bottom of the npn13G2 collector strip
HBT_BASE = -1.02          # top of its base strip
GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


class Board:
    """The drawing with a net on every wire, so that shorts and spacing between nets can be checked."""

    def __init__(self, name):
        self.drawing = Drawing(name)
        self.shapes = defaultdict(list)

    def box(self, net, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.drawing.box(layer, left, bottom, right, top)
        if layer in MIN_SPACE:
            self.shapes[layer].append((net, db.DBox(min(left, right), min(bottom, top),
                                                    max(left, right), max(bottom, top))))

    def hline(self, net, layer, x1, x2, y, width=0.4):
        self.box(net, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, net, layer, x, y1, y2, width=0.3):
        self.box(net, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, layer, x, y):
        x, y = snap(x), snap(y)
        self.drawing.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, net, lower, upper, x, y, size=0.4):
        """Pads on every metal from lower to upper at one point, one via between each pair.

        The pads between the two ends stand alone, so they are made large enough for the
        minimum metal area."""
        x, y = snap(x), snap(y)
        first = METALS.index(lower)
        last = METALS.index(upper)
        for index in range(first, last + 1):
            half = size / 2 if index in (first, last) else max(size / 2, 0.2)
            self.box(net, METALS[index], x - half, y - half, x + half, y + half)
        for index in range(first, last):
            self.via(VIAS[index], x, y)

    def area_stack(self, net, lower, upper, left, bottom, right, top):
        left, bottom, right, top = (snap(value, 0.01) for value in (left, bottom, right, top))
        first = METALS.index(lower)
        last = METALS.index(upper)
        for index in range(first, last + 1):
            self.box(net, METALS[index], left, bottom, right, top)
        for index in range(first, last):
            self.drawing.vias(VIAS[index], left, bottom, right, top)

    def label(self, net, layer, x, y):
        self.drawing.label(net, layer, x, y)

    def check(self):
        """Spacing between different nets and notches within one, on the wires drawn here; the
        PCells' and kit cells' own shapes are not listed."""
        faults = []
        dbu = self.drawing.layout.dbu
        for layer, shapes in self.shapes.items():
            space = round(MIN_SPACE[layer] / dbu)
            regions = defaultdict(db.Region)
            for net, box in shapes:
                regions[net].insert(db.Box(round(box.left / dbu), round(box.bottom / dbu),
                                           round(box.right / dbu), round(box.top / dbu)))
            nets = sorted(regions)
            for net in nets:
                regions[net].merge()
                for pair in regions[net].space_check(space).each():
                    point = pair.first.p1
                    faults.append(f"{layer}: notch in {net} at {point.x * dbu:.3f}, {point.y * dbu:.3f}")
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    if not regions[net].bbox().enlarged(space).overlaps(regions[other].bbox()):
                        continue
                    touching = regions[net] & regions[other]
                    if not touching.is_empty():
                        box = touching.bbox()
                        faults.append(f"{layer}: {net} shorted to {other} at {box.left * dbu:.3f}, "
                                      f"{box.bottom * dbu:.3f}")
                        continue
                    for pair in regions[net].separation_check(regions[other], space).each():
                        faults.append(f"{layer}: {net} against {other} at {pair.first.p1.x * dbu:.3f}, "
                                      f"{pair.first.p1.y * dbu:.3f}")
        return faults

    def checked(self):
        """The drawing, once check finds nothing; otherwise the faults and an exit."""
        faults = self.check()
        for fault in faults:
            print(fault, file=sys.stderr)
        if faults:
            sys.exit(f"{len(faults)} spacing faults between the drawn wires")
        return self.drawing


class Mos:
    """A kit MOS PCell with upright fingers and a poly strap across their near ends.

    Positions along the fingers are local, measured from the near end; with flip the PCell is
    mirrored about its origin's x axis, so the strap lies above the fingers."""

    def __init__(self, board, pcell, w, l, ng, x, y, flip=False, oxide=False):
        self.board = board
        layout = board.drawing.layout
        cell = board.drawing.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y, 0, flip)
        strips = sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3))
                         for shape in cell.each_shape(layout.layer(*METAL1))})
        fingers = sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3))
                          for shape in cell.each_shape(layout.layer(*GATPOLY))})
        self.strips = [x + (left + right) / 2 for left, right in strips]
        self.fingers = [(x + left, x + right) for left, right in fingers]
        self.y = y
        self.sign = -1 if flip else 1
        self.finger = w / ng
        self.oxide = oxide
        self.box_cell = cell.dbbox().transformed(db.DTrans(0, flip, x, y))

    def at(self, local):
        return self.y + self.sign * local

    def span(self, net, layer, x_left, x_right, local_bottom, local_top):
        a = self.at(local_bottom)
        b = self.at(local_top)
        self.board.box(net, layer, x_left, min(a, b), x_right, max(a, b))

    def gate(self, net, x_contact):
        """Poly strap across the fingers with one contact at x_contact; returns the contact point."""
        left = min(self.fingers[0][0], x_contact - 0.15)
        right = max(self.fingers[-1][1], x_contact + 0.15)
        drawing = self.board.drawing
        a, b = self.at(-0.62), self.at(-0.18)
        drawing.box(GATPOLY, left, min(a, b), right, max(a, b))
        a, b = self.at(-0.48), self.at(-0.32)
        drawing.box(CONTACT, x_contact - 0.08, min(a, b), x_contact + 0.08, max(a, b))
        self.span(net, METAL1, x_contact - 0.15, x_contact + 0.15, -0.55, -0.25)
        if self.oxide:
            a = self.at(-0.95)
            box = self.box_cell
            drawing.box(THICK_OXIDE, min(box.left, left - 0.3), min(a, box.bottom), max(box.right, right + 0.3),
                        max(a, box.top))
        return x_contact, self.at(-0.40)

    def gate_via(self, net, x_contact):
        """The gate contact with a Via1 and a Metal2 pad on it."""
        x, y = self.gate(net, x_contact)
        self.board.via(VIA1, x, y)
        self.board.box(net, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        return x, y

    def extend(self, net, index, local_end):
        """A strip carried on in Metal1 beyond the fingers' far end (local_end > finger) or
        before their near end (local_end < 0)."""
        x = self.strips[index]
        if local_end > 0:
            self.span(net, METAL1, x - 0.08, x + 0.08, self.finger - 0.01, local_end)
        else:
            self.span(net, METAL1, x - 0.08, x + 0.08, local_end, 0.01)
        return x, self.at(local_end)

    def pad(self, net, index, local=None):
        """Via1 pad on a strip just beyond the fingers' far end; returns its centre."""
        local = self.finger + 0.4 if local is None else local
        x = self.strips[index]
        self.span(net, METAL1, x - 0.08, x + 0.08, self.finger - 0.01, local)
        self.span(net, METAL1, x - 0.13, x + 0.13, local - 0.15, local + 0.15)
        y = self.at(local)
        self.board.via(VIA1, x, y)
        self.board.box(net, METAL2, x - 0.13, y - 0.15, x + 0.13, y + 0.15)
        return x, y

    def bus(self, net, indices, local=None, width=0.3):
        """Metal1 bar joining strips beyond the fingers' far end."""
        local = self.finger + 1.05 if local is None else local
        xs = [self.strips[index] for index in indices]
        for index in indices:
            self.extend(net, index, local)
        self.span(net, METAL1, min(xs) - 0.08, max(xs) + 0.08, local - width / 2, local + width / 2)
        return self.at(local)


def tie(board, net, left, bottom, right, top):
    """A ptap1 (VSS) or ntap1 row with its Metal1 recorded under the given net."""
    drawing = board.drawing
    name = "ptap1" if net == "VSS" else "ntap1"
    drawing.place(name, {"w": f"{right - left:.2f}u", "l": f"{top - bottom:.2f}u"}, left, bottom)
    board.shapes[METAL1].append((net, db.DBox(left, bottom, right, top)))


def resistor(board, x, y, w, l):
    """An rppd strip with its lower-left body corner at (x, y); returns the terminal centres."""
    board.drawing.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def terminal(board, net, x, y, w):
    board.shapes[METAL1].append((net, db.DBox(x - w / 2 + 0.02, y - 0.15, x + w / 2 - 0.02, y + 0.15)))


def mim(board, top_net, bottom_net, x, y, size):
    """A cmim with its lower-left MIM corner at (x, y); its plates are recorded under their nets."""
    board.drawing.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    board.shapes[METAL5].append((bottom_net, db.DBox(x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)))
    board.shapes[TOPMETAL1].append((top_net, db.DBox(x + 0.43, y + 0.43, x + size - 0.43, y + size - 0.43)))


def top_plate_tap(board, net, x, y, tab):
    """TopMetal1 from the top plate to a Metal5 island at (x, y), down to a Metal4 pad there.

    tab is the TopMetal1 rectangle that joins the plate to the island."""
    board.box(net, TOPMETAL1, *tab)
    board.box(net, TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    board.drawing.box(TOPVIA1, snap(x) - 0.21, snap(y) - 0.21, snap(x) + 0.21, snap(y) + 0.21)
    board.area_stack(net, METAL4, METAL5, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def bottom_plate_tap(board, net, tab, landing):
    """A Metal5 tab off a bottom plate and a stack from Metal5 down to Metal1 at its end."""
    board.box(net, METAL5, *tab)
    board.area_stack(net, METAL1, METAL5, *landing)


def gate_pin(board, net, x, y, upper=METAL2):
    """Via1 on a kit gate's Metal1 pin, with pads up to upper."""
    x, y = snap(x), snap(y)
    board.via(VIA1, x, y)
    board.box(net, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if upper != METAL2:
        board.stack(net, METAL2, upper, x, y, 0.4)


def riser(board, net, x, y1, y2, lower=METAL3, metal=METAL4, width=0.3, ends=(True, True)):
    """A vertical wire between two tracks, with a stack to each."""
    board.vline(net, metal, x, y1, y2, width)
    for y, wanted in zip((y1, y2), ends):
        if wanted:
            board.stack(net, lower, metal, x, y)


def build():
    board = Board("offset_comparator")
    drawing = board.drawing
    half = HALF_WIDTH
    top_edge = 155.6

    # SUBSTRATE TIES
    # A ring and two full-width rows; the rows join the ring in Metal1.
    tie(board, "VSS", -half + 1.0, 0.0, half - 1.0, 1.0)
    tie(board, "VSS", -half + 1.0, top_edge - 1.0, half - 1.0, top_edge)
    tie(board, "VSS", -half, 0.0, -half + 1.0, top_edge)
    tie(board, "VSS", half - 1.0, 0.0, half, top_edge)
    for bottom in (9.8, 62.0):
        tie(board, "VSS", -half + 1.4, bottom, half - 1.4, bottom + 0.8)
        board.box("VSS", METAL1, -half + 0.5, bottom + 0.03, half - 0.5, bottom + 0.77)
    board.box("VSS", METAL1, -half + 0.5, 0.1, half - 0.5, 0.9)
    board.box("VSS", METAL1, -half + 0.5, top_edge - 0.9, half - 0.5, top_edge - 0.1)

    # KIT GATES
    # One row on VDDL. The clock inverter sits on the centre line, with the two output
    # buffers at mirrored distances from it, because the latch threshold moved by about
    # 4 mV at the IF pins per fF of clock coupling that one output had more than the other.
    row = 1.6
    gates = [("sg13g2_inv_1", -8.17), ("sg13g2_nand2_1", -6.73), ("sg13g2_buf_1", -4.81), ("sg13g2_nand2_1", -2.89),
             ("sg13g2_inv_1", -0.97), ("sg13g2_nand2_1", 0.47), ("sg13g2_fill_1", 2.39), ("sg13g2_fill_1", 2.87),
             ("sg13g2_fill_1", 3.35), ("sg13g2_buf_1", 3.83)]
    for name, x in gates:
        drawing.place_standard(name, x, row)
    board.shapes[METAL1].append(("VSS", db.DBox(-8.17, row - 0.22, 5.75, row + 0.22)))
    board.shapes[METAL1].append(("VDDL", db.DBox(-8.17, row + 3.56, 5.75, row + 4.0)))
    board.box("VSS", METAL1, -1.0, 0.5, 1.0, row)
    board.box("VDDL", METAL1, -20.3, row + 3.56, -8.17, row + 4.0)

    # G1 tracks under the latch
    level = [6.1, 6.8, 7.5, 8.2, 8.9, 9.6]
    offsets = {"inv_a": (0.4675, 1.685), "inv_y": (0.97, 2.9), "nand_a": (1.435, 1.685), "nand_b": (0.475, 1.685),
               "nand_y": (0.96, 2.9), "buf_a": (0.4825, 2.095), "buf_x": (1.4475, 2.8)}
    placed = {"iaz": ("inv", -8.17), "nck": ("nand", -6.73), "bsp": ("buf", -4.81), "nset": ("nand", -2.89),
              "ick": ("inv", -0.97), "nrst": ("nand", 0.47), "bsn": ("buf", 3.83)}
    pins = {}
    for instance, (kind, origin) in placed.items():
        for key, (dx, dy) in offsets.items():
            if key.startswith(kind + "_"):
                pins[f"{instance}_{key.split('_')[1]}"] = (snap(origin + dx), snap(row + dy))
    pins["ick_y"] = (pins["ick_y"][0], snap(row + 0.85))
    up = [("iaz_a", "AZ", 2), ("iaz_y", "az_n", 1), ("nck_b", "az_n", 1), ("nck_y", "clk_n", 0),
          ("ick_a", "clk_n", 0), ("bsp_x", "set_n", 1), ("nset_a", "set_n", 1),
          ("nset_b", "dec_n", 2), ("nrst_y", "dec_n", 2), ("nset_y", "DEC", 3), ("nrst_b", "DEC", 3),
          ("nrst_a", "reset_n", 0), ("bsn_x", "reset_n", 0)]
    for pin, net, index in up:
        x, y = pins[pin]
        gate_pin(board, net, x, y)
        board.vline(net, METAL2, x, y, level[index], 0.2)
        board.stack(net, METAL2, METAL3, x, level[index], 0.29)
    for pin, net in (("iaz_a", "AZ"), ("nck_a", "STROBE"), ("nset_y", "DEC")):
        x, y = pins[pin]
        if pin == "nck_a":
            gate_pin(board, net, x, y)
        board.vline(net, METAL2, x, 0.1, y, 0.2)
        board.box(net, METAL2, x - 0.15, 0.0, x + 0.15, 0.6)
        drawing.port(net, METAL2, snap(x) - 0.15, 0.0, snap(x) + 0.15, 0.6)
    for pin, net in (("bsp_a", "outp"), ("bsn_a", "outn"), ("ick_y", "clk")):
        x, y = pins[pin]
        gate_pin(board, net, x, y, METAL4)

    # STRONGARM
    # Input devices P N (tail) N P, the cross-coupled pairs and the PMOS mirrored about x = 0.
    n1 = 12.0
    mipa = Mos(board, "nmos", 4, 0.5, 1, -4.765, n1)
    mina = Mos(board, "nmos", 4, 0.5, 1, -2.585, n1)
    mct = Mos(board, "nmos", 4, 0.13, 2, -0.66, n1)
    minb = Mos(board, "nmos", 4, 0.5, 1, 1.405, n1)
    mipb = Mos(board, "nmos", 4, 0.5, 1, 3.585, n1)
    gate_net = {}
    for device, net in ((mipa, "latp"), (mina, "latn"), (minb, "latn"), (mipb, "latp")):
        centre = (device.fingers[0][0] + device.fingers[0][1]) / 2
        gate_net[net] = gate_net.get(net, []) + [device.gate_via(net, centre)]
    clk_gate = mct.gate_via("clk", mct.strips[1])
    for index in (0, 2):
        mct.extend("VSS", index, 10.3 - n1)
    for device, index in ((mipa, 1), (mina, 1), (minb, 0), (mipb, 0)):
        device.extend("latch_tail", index, 5.2)
    mct.extend("latch_tail", 1, 5.2)
    board.hline("latch_tail", METAL1, mipa.strips[1], mipb.strips[0], n1 + 5.05, 0.3)
    dp_pads = [mipa.pad("dp", 0), mipb.pad("dp", 1)]
    dn_pads = [mina.pad("dn", 0), minb.pad("dn", 1)]
    board.stack("clk", METAL2, METAL4, *clk_gate)
    for net, points, index in (("latp", gate_net["latp"], 5), ("latn", gate_net["latn"], 4)):
        for x, y in points:
            board.vline(net, METAL2, x, y, level[index], 0.2)
            board.stack(net, METAL2, METAL3, x, level[index])

    s1_dp, s1_dn = 17.9, 18.6
    for (x, y) in dp_pads:
        board.vline("dp", METAL2, x, y, s1_dp, 0.2)
        board.stack("dp", METAL2, METAL3, x, s1_dp)
    for (x, y) in dn_pads:
        board.vline("dn", METAL2, x, y, s1_dn, 0.2)
        board.stack("dn", METAL2, METAL3, x, s1_dn)

    n2 = 21.4
    mxp = Mos(board, "nmos", 2, 0.26, 1, -1.9, n2, flip=True)
    mxn = Mos(board, "nmos", 2, 0.26, 1, 0.96, n2, flip=True)
    mxp_gate = mxp.gate_via("outn", mxp.strips[0])
    mxn_gate = mxn.gate_via("outp", mxn.strips[1])
    x, y = mxp.extend("dp", 0, n2 - s1_dp)
    board.stack("dp", METAL1, METAL3, x, s1_dp)
    x, y = mxn.extend("dn", 1, n2 - s1_dn)
    board.stack("dn", METAL1, METAL3, x, s1_dn)
    mxp_drain = mxp.pad("outp", 1)
    mxn_drain = mxn.pad("outn", 0)

    s2 = {"outp": 22.6, "clk": 23.3, "outn": 24.0}  # the clock between the two outputs
    p_row = 25.2
    mdp = Mos(board, "pmos", 1, 0.13, 1, -5.41, p_row)
    msp = Mos(board, "pmos", 1, 0.13, 1, -3.61, p_row)
    mpp = Mos(board, "pmos", 2, 0.26, 1, -1.9, p_row)
    mpn = Mos(board, "pmos", 2, 0.26, 1, 0.96, p_row)
    msn = Mos(board, "pmos", 1, 0.13, 1, 2.80, p_row)
    mdn = Mos(board, "pmos", 1, 0.13, 1, 4.60, p_row)
    for device, source, drain, drain_net, gate_net_name in (
            (mdp, 0, 1, "dp", "clk"), (msp, 0, 1, "outp", "clk"), (mpp, 0, 1, "outp", "outn"),
            (mpn, 1, 0, "outn", "outp"), (msn, 1, 0, "outn", "clk"), (mdn, 1, 0, "dn", "clk")):
        if device in (msp, msn):
            x, y = device.gate(gate_net_name, device.strips[source])
        else:
            x, y = device.gate_via(gate_net_name, device.strips[source])
            board.vline(gate_net_name, METAL2, x, y, s2[gate_net_name], 0.2)
            board.stack(gate_net_name, METAL2, METAL3, x, s2[gate_net_name])
        device.extend("VDDL", source, 28.5 - p_row)
        x, y = device.pad(drain_net, drain)
        target = s2.get(drain_net, s1_dp if drain_net == "dp" else s1_dn)
        board.vline(drain_net, METAL2, x, y, target, 0.2)
        if drain_net == "dp":
            board.hline("dp", METAL2, x, dp_pads[0][0], target, 0.2)
        else:
            board.stack(drain_net, METAL2, METAL3, x, target)
    for (x, y), net in ((mxp_gate, "outn"), (mxn_gate, "outp"), (mxp_drain, "outp"), (mxn_drain, "outn")):
        board.vline(net, METAL2, x, y, s2[net], 0.2)
        board.stack(net, METAL2, METAL3, x, s2[net])
    # The inner clock gates join the outer ones in Metal1, so that no clock wire runs beside
    # one output's drain wire for longer than beside the other's.
    board.hline("clk", METAL1, mdp.strips[0], msp.strips[0], p_row - 0.4, 0.3)
    board.hline("clk", METAL1, msn.strips[1], mdn.strips[1], p_row - 0.4, 0.3)
    board.hline("VDDL", METAL1, mdp.strips[0], mdn.strips[1], 28.5, 0.3)
    board.box("VDDL", METAL1, -5.3, 28.35, 5.3, 29.5)
    tie(board, "VDDL", -5.5, 29.2, 5.5, 30.2)
    drawing.box(NWELL, -5.9, p_row - 0.35, 5.9, 30.5)

    # S1, S2 and G1 tracks
    board.hline("dp", METAL3, -4.75, 4.75, s1_dp)
    board.hline("dn", METAL3, -4.75, 4.75, s1_dn)
    board.hline("outp", METAL3, pins["bsp_a"][0], 1.75, s2["outp"])
    board.hline("outn", METAL3, -1.75, pins["bsn_a"][0], s2["outn"])
    board.hline("clk", METAL3, -5.26, 5.26, s2["clk"])
    for net, first, last, index in (("clk_n", "nck_y", "ick_a", 0), ("reset_n", "nrst_a", "bsn_x", 0),
                                    ("set_n", "bsp_x", "nset_a", 1), ("dec_n", "nset_b", "nrst_y", 2),
                                    ("DEC", "nset_y", "nrst_b", 3)):
        board.hline(net, METAL3, pins[first][0], pins[last][0], level[index])
    board.hline("az_n", METAL3, -11.52, pins["nck_b"][0], level[1])
    board.hline("AZ", METAL3, -15.02, pins["iaz_a"][0], level[2])
    board.hline("latn", METAL3, -1.995, 6.8, level[4])
    board.hline("latp", METAL3, -6.8, 4.175, level[5])
    # The clock runs up the centre line in Metal4, clear of the latch-gate tracks.
    riser(board, "clk", 0.0, pins["ick_y"][1], s2["clk"], ends=(False, True))
    riser(board, "outp", pins["bsp_a"][0], pins["bsp_a"][1], s2["outp"])
    riser(board, "outn", pins["bsn_a"][0], pins["bsn_a"][1], s2["outn"])

    # LEVEL SHIFTER
    mln1 = Mos(board, "nmosHV", 10, 0.45, 2, -16.0, n1, oxide=True)
    mln2 = Mos(board, "nmosHV", 10, 0.45, 2, -12.5, n1, oxide=True)
    az_gate = mln1.gate_via("AZ", mln1.strips[1])
    az_n_gate = mln2.gate_via("az_n", mln2.strips[1])
    board.vline("AZ", METAL2, az_gate[0], az_gate[1], level[2], 0.2)
    board.stack("AZ", METAL2, METAL3, az_gate[0], level[2])
    board.vline("az_n", METAL2, az_n_gate[0], az_n_gate[1], level[1], 0.2)
    board.stack("az_n", METAL2, METAL3, az_n_gate[0], level[1])
    for device in (mln1, mln2):
        for index in (0, 2):
            device.extend("VSS", index, 10.3 - n1)
    short_track, shift_track = 18.4, 21.0
    x, y = mln1.pad("short_gate", 1)
    board.vline("short_gate", METAL2, x, y, short_track, 0.2)
    board.stack("short_gate", METAL2, METAL3, x, short_track)
    x, y = mln2.pad("shift_n", 1)
    board.vline("shift_n", METAL2, x, y, shift_track, 0.2)
    board.stack("shift_n", METAL2, METAL3, x, shift_track)
    lp_row = 20.0
    mlp1 = Mos(board, "pmosHV", 2, 0.45, 1, -15.5, lp_row, oxide=True)
    mlp2 = Mos(board, "pmosHV", 2, 0.45, 1, -11.0, lp_row, oxide=True)
    x, y = mlp1.gate_via("shift_n", mlp1.strips[0])
    board.vline("shift_n", METAL2, x, y, shift_track, 0.2)
    board.stack("shift_n", METAL2, METAL3, x, shift_track)
    x, y = mlp2.gate_via("short_gate", mlp2.strips[0])
    board.vline("short_gate", METAL2, x, y, short_track, 0.2)
    board.stack("short_gate", METAL2, METAL3, x, short_track)
    x, y = mlp1.pad("short_gate", 1)
    board.vline("short_gate", METAL2, x, y, short_track, 0.2)
    board.stack("short_gate", METAL2, METAL3, x, short_track)
    x, y = mlp2.pad("shift_n", 1)
    board.vline("shift_n", METAL2, x, y, shift_track, 0.2)
    board.stack("shift_n", METAL2, METAL3, x, shift_track)
    for device in (mlp1, mlp2):
        device.extend("VCC", 0, 23.5 - lp_row)
    board.hline("VCC", METAL1, mlp1.strips[0], mlp2.strips[0], 23.5, 0.3)
    board.box("VCC", METAL1, -15.6, 23.35, -11.6, 24.5)
    tie(board, "VCC", -16.3, 24.2, -10.3, 25.2)
    drawing.box(NWELL, -16.6, lp_row - 0.7, -9.5, 25.5)
    board.hline("short_gate", METAL2, -15.02, -14.52, short_track, 0.4)
    board.hline("short_gate", METAL3, -15.02, -9.0, short_track)
    board.hline("shift_n", METAL3, -15.35, -10.02, shift_track)

    # RESET SWITCHES AND REFERENCE
    mr_row = 32.5
    mrp = Mos(board, "nmosHV", 0.5, 0.45, 1, -3.0, mr_row, oxide=True)
    mrn = Mos(board, "nmosHV", 0.5, 0.45, 1, 1.94, mr_row, oxide=True)
    shift_gate_track = 31.2
    for device in (mrp, mrn):
        centre = (device.fingers[0][0] + device.fingers[0][1]) / 2
        x, y = device.gate_via("shift_n", centre)
        board.vline("shift_n", METAL2, x, y, shift_gate_track, 0.2)
        board.stack("shift_n", METAL2, METAL3, x, shift_gate_track)
    board.hline("shift_n", METAL3, -12.6, 2.435, shift_gate_track)
    riser(board, "shift_n", -12.6, shift_track, shift_gate_track)
    latch_gate_track = 33.4
    x, y = mrp.pad("latp", 0)
    board.stack("latp", METAL2, METAL3, x, latch_gate_track)
    x, y = mrn.pad("latn", 1)
    board.stack("latn", METAL2, METAL3, x, latch_gate_track)
    divider = 36.0
    jumper = divider - 0.28
    mrp.extend("ref", 1, jumper + 0.1 - mr_row)
    mrn.extend("ref", 0, jumper + 0.1 - mr_row)
    board.hline("ref", METAL1, mrp.strips[1], mrn.strips[0], jumper, 0.3)
    riser(board, "latp", -6.8, level[5], latch_gate_track)
    riser(board, "latn", 6.8, level[4], latch_gate_track)

    # Eight segments to VDDL, fifteen to VSS, in one serpentine row.
    nodes = ["VDDL"] + [f"ref_top{index}" for index in range(1, 8)] + ["ref"] \
        + [f"ref_bottom{index}" for index in range(1, 15)] + ["VSS"]
    for index in range(23):
        x = -15.5 + 2.0 * index
        low, high = resistor(board, x, divider, 1, 10)
        if index % 2 == 0:
            bottom_net, top_net = nodes[index], nodes[index + 1]
        else:
            bottom_net, top_net = nodes[index + 1], nodes[index]
        terminal(board, bottom_net, *low, 1)
        terminal(board, top_net, *high, 1)
        if index < 22:
            y = high[1] if index % 2 == 0 else low[1]
            net = nodes[index + 1]
            if net == "ref":
                continue
            board.box(net, METAL1, x + 0.02, y - 0.15, x + 2.98, y + 0.15)
    tie(board, "VSS", -15.0, 34.2, -4.0, 35.0)
    tie(board, "VSS", 4.0, 34.2, 30.0, 35.0)
    tie(board, "VSS", 31.0, 36.0, 32.0, 46.4)
    board.box("VSS", METAL1, 28.52, 46.13, 31.93, 46.43)
    riser(board, "VSS", 31.5, 10.2, 40.0, lower=METAL1)
    board.stack("VDDL", METAL1, METAL2, -15.0, jumper)
    board.vline("VDDL", METAL2, -15.0, jumper, 29.7, 0.3)
    board.stack("VDDL", METAL2, METAL3, -15.0, 29.7)
    board.stack("ref", METAL1, METAL4, 0.0, jumper)

    # CREF beside the latch, its plate tapped above
    mim(board, "ref", "VSS", 9.0, 7.0, 20)
    top_plate_tap(board, "ref", 10.32, 29.82, (9.5, 25.0, 11.14, 29.82))
    board.vline("ref", METAL4, 10.32, 29.82, jumper, 0.4)
    board.hline("ref", METAL4, 0.0, 10.32, jumper, 0.4)
    bottom_plate_tap(board, "VSS", (12.0, 0.1, 14.0, 6.5), (12.0, 0.15, 14.0, 0.85))

    # STORAGE CAPACITORS
    # Bottom plates on the latch gates, top plates tapped above for the preamp outputs.
    mim(board, "prep", "latp", -61.3, 33.0, 26)
    mim(board, "pren", "latn", 35.3, 33.0, 26)
    for sign, net in ((-1, "latp"), (1, "latn")):
        board.box(net, METAL5, sign * 34.7, 32.9, sign * 33.0, 33.9)
        board.area_stack(net, METAL3, METAL5, min(sign * 34.2, sign * 33.0), 32.9, max(sign * 34.2, sign * 33.0), 33.9)
        board.hline(net, METAL3, sign * 2.85, sign * 33.6, latch_gate_track, 0.4)

    # VDDL
    board.hline("VDDL", METAL3, -half + 0.3, 5.0, 29.7, 0.6)
    for x in (-4.0, 0.0, 4.0):
        board.stack("VDDL", METAL1, METAL3, x, 29.7)
    riser(board, "VDDL", -20.0, row + 3.78, 29.7, lower=METAL1)
    drawing.port("VDDL", METAL3, -half, 29.4, -half + 1.0, 30.0)

    # PREAMP
    vbn_track, tail_track, inp_track, inn_track = 61.2, 75.4, 76.4, 77.2
    mt = Mos(board, "nmosHV", 60, 2, 6, -7.29, 64.2, oxide=True)
    x, y = mt.gate_via("VBN", mt.strips[1])
    board.vline("VBN", METAL2, x, y, vbn_track, 0.2)
    board.stack("VBN", METAL2, METAL3, x, vbn_track)
    board.hline("VBN", METAL3, -half + 0.15, x, vbn_track)
    drawing.port("VBN", METAL3, -half, vbn_track - 0.15, -half + 1.0, vbn_track + 0.15)
    for index in (0, 2, 4, 6):
        mt.extend("VSS", index, 62.5 - 64.2)
    for index in (1, 3, 5):
        x, y = mt.pad("tail", index)
        board.vline("tail", METAL2, x, y, tail_track, 0.2)
        board.stack("tail", METAL2, METAL3, x, tail_track)
    board.hline("tail", METAL3, -11.55, 11.55, tail_track, 0.5)

    hbt_row = 80.0
    hbt_x = [(index - 2.5) * HBT_PITCH for index in range(6)]
    preamp = [None, ("pren", "inp"), ("prep", "inn"), ("prep", "inn"), ("pren", "inp"), None]
    pren_track, prep_track, load_track, vcc_track = 84.6, 85.4, 86.2, 99.6
    tracks = {"pren": pren_track, "prep": prep_track, "inp": inp_track, "inn": inn_track}
    for x, nets in zip(hbt_x, preamp):
        drawing.place("npn13G2", {"Nx": 1}, x, hbt_row)
        if nets is None:
            board.box("VSS", METAL1, x - 0.35, 62.5, x + 0.35, hbt_row + 1.25)
            continue
        collector, base = nets
        board.box(collector, METAL1, x - 0.25, hbt_row + HBT_COLLECTOR, x + 0.25, tracks[collector])
        board.stack(collector, METAL1, METAL3, x, tracks[collector])
        board.box(base, METAL1, x - 0.25, tracks[base], x + 0.25, hbt_row + HBT_BASE)
        board.stack(base, METAL1, METAL3, x, tracks[base])
        board.area_stack("tail", METAL2, METAL4, x - 0.5, hbt_row - 0.5, x + 0.5, hbt_row + 0.5)
        board.vline("tail", METAL4, x, hbt_row, tail_track, 0.6)
        board.stack("tail", METAL3, METAL4, x, tail_track)

    # Loads P N N P, then the shared resistor
    load_row = 87.2
    loads = [(-7.0, "load_top", "load_p"), (-3.0, "pren", "load_n"), (1.0, "load_top", "load_n"),
             (5.0, "prep", "load_p")]
    tracks["load_top"] = load_track
    tops = {}
    for x, bottom_net, top_net in loads:
        low, high = resistor(board, x, load_row, 2, 11.37)
        terminal(board, bottom_net, *low, 2)
        terminal(board, top_net, *high, 2)
        board.vline(bottom_net, METAL1, low[0], low[1], tracks[bottom_net], 0.5)
        board.stack(bottom_net, METAL1, METAL3, low[0], tracks[bottom_net])
        tops.setdefault(top_net, []).append(high)
    (a, b) = tops["load_n"]
    board.box("load_n", METAL1, a[0] - 0.98, a[1] - 0.15, b[0] + 0.98, b[1] + 0.15)
    (a, b) = tops["load_p"]
    for point in (a, b):
        board.stack("load_p", METAL1, METAL2, *point)
    board.hline("load_p", METAL2, a[0], b[0], a[1], 0.36)
    low, high = resistor(board, 9.0, load_row, 2, 9.8)
    terminal(board, "load_top", *low, 2)
    terminal(board, "VCC", *high, 2)
    board.vline("load_top", METAL1, low[0], low[1], load_track, 0.5)
    board.stack("load_top", METAL1, METAL3, low[0], load_track)
    board.vline("VCC", METAL1, high[0], high[1], vcc_track, 0.5)
    board.stack("VCC", METAL1, METAL3, high[0], vcc_track)
    board.hline("load_top", METAL3, -6.0, 10.0, load_track)

    # LOAD CAPACITORS
    mim(board, "prep", "VSS", -61.5, 64.0, 28)
    mim(board, "pren", "VSS", 33.5, 64.0, 28)
    for sign, net in ((-1, "prep"), (1, "pren")):
        x = sign * 30.5
        top_plate_tap(board, net, x, 78.02, (min(sign * 34.5, x), 77.2, max(sign * 34.5, x), 78.84))
        cc_tab_x = sign * 36.6
        top_plate_tap(board, net, cc_tab_x, 61.68, (cc_tab_x - 0.82, 58.0, cc_tab_x + 0.82, 61.68))
        board.hline(net, METAL4, cc_tab_x, x, 61.68, 0.6)
        board.vline(net, METAL4, x, 61.68, tracks[net], 0.6)
        board.stack(net, METAL3, METAL4, x, tracks[net])
        edge = sign * (half - 0.5)
        bottom_plate_tap(board, "VSS", (min(sign * 62.0, edge), 70.0, max(sign * 62.0, edge), 72.0),
                         (min(edge, sign * (half - 0.9)), 70.0, max(edge, sign * (half - 0.9)), 72.0))
    board.hline("prep", METAL3, -30.5, 6.0, prep_track)
    board.hline("pren", METAL3, -11.55, 30.5, pren_track)
    board.hline("inp", METAL3, -13.5, 11.55, inp_track)
    board.hline("inn", METAL3, -3.85, 13.5, inn_track)

    # VCC
    board.hline("VCC", METAL3, -half + 0.5, 10.0, vcc_track, 1.0)
    drawing.port("VCC", METAL3, -half, vcc_track - 0.5, -half + 1.0, vcc_track + 0.5)
    riser(board, "VCC", -17.5, 24.7, vcc_track, lower=METAL1)
    board.box("VCC", METAL1, -17.7, 24.4, -15.9, 25.0)

    # INPUT FILTER AND AUTO-ZERO SHORT
    short_row = 104.5
    msh = Mos(board, "pmosHV", 200, 0.45, 20, -8.45, short_row, oxide=True)
    x, y = msh.gate_via("short_gate", msh.strips[10])
    board.stack("short_gate", METAL2, METAL4, x, y)
    board.vline("short_gate", METAL4, x, y, 101.5, 0.3)
    board.hline("short_gate", METAL4, -9.0, x, 101.5, 0.3)
    riser(board, "short_gate", -9.0, short_track, 101.5, ends=(True, False))
    even = list(range(0, 21, 2))
    odd = list(range(1, 21, 2))
    inp_bus = msh.bus("inp", even)
    for index in odd:
        msh.pad("inn", index)
    inn_bus = msh.at(msh.finger + 0.4)
    board.hline("inn", METAL2, msh.strips[1], 9.0, inn_bus, 0.3)
    board.hline("inp", METAL1, -9.0, msh.strips[0], inp_bus, 0.3)
    board.stack("inp", METAL1, METAL4, -9.0, inp_bus)
    board.stack("inn", METAL2, METAL4, 9.0, inn_bus)
    for sign in (-1, 1):
        tie(board, "VCC", sign * 10.5 - 0.5, short_row, sign * 10.5 + 0.5, short_row + 10.0)
        board.box("VCC", METAL1, sign * 10.5 - 0.3, vcc_track, sign * 10.5 + 0.3, short_row + 0.5)
        if sign < 0:
            board.stack("VCC", METAL1, METAL3, sign * 10.5, vcc_track)
    drawing.box(NWELL, -11.3, short_row - 0.7, 11.3, short_row + 10.7)

    mim(board, "inp", "VSS", -61.0, 103.0, 50)
    mim(board, "inn", "VSS", 11.0, 103.0, 50)
    for sign, net, bus, track in ((-1, "inp", inp_bus, inp_track), (1, "inn", inn_bus, inn_track)):
        x = sign * 13.5
        top_plate_tap(board, net, x, 100.4, (x - 0.82, 100.4, x + 0.82, 104.5))
        board.hline(net, METAL4, sign * 9.0, x, bus, 0.4)
        board.vline(net, METAL4, x, bus, track, 0.4)
        board.stack(net, METAL3, METAL4, x, track)
        edge = sign * (half - 0.5)
        bottom_plate_tap(board, "VSS", (min(sign * 61.6, edge), 125.0, max(sign * 61.6, edge), 127.0),
                         (min(edge, sign * (half - 0.9)), 125.0, max(edge, sign * (half - 0.9)), 127.0))

    filter_row = 119.0
    for sign, port, net in ((-1, "IFP", "inp"), (1, "IFN", "inn")):
        low, high = resistor(board, sign * 4.0 - 1.0, filter_row, 2, 7.5)
        terminal(board, net, *low, 2)
        terminal(board, port, *high, 2)
        board.stack(port, METAL1, METAL3, *high)
        board.vline(port, METAL3, high[0], high[1], top_edge - 0.2, 0.4)
        drawing.port(port, METAL3, high[0] - 0.2, top_edge - 0.6, high[0] + 0.2, top_edge)
    board.vline("inp", METAL1, -4.0, inp_bus, filter_row - 0.28, 0.6)
    board.stack("inn", METAL1, METAL2, 4.0, filter_row - 0.28)
    board.vline("inn", METAL2, 4.0, inn_bus, filter_row - 0.28, 0.3)

    # PORTS AND PROBE LABELS
    board.drawing.port("VSS", METAL1, -half + 0.1, 40.0, -half + 0.9, 41.0)
    for net, layer, x, y in (("latp", METAL3, -20.0, latch_gate_track), ("latn", METAL3, 20.0, latch_gate_track),
                             ("prep", METAL3, -20.0, prep_track), ("pren", METAL3, 20.0, pren_track),
                             ("tail", METAL3, 0.0, tail_track), ("inp", METAL3, -10.0, inp_track),
                             ("inn", METAL3, 10.0, inn_track), ("ref", METAL4, 5.0, jumper),
                             ("short_gate", METAL3, -12.0, short_track), ("shift_n", METAL3, -12.0, shift_track),
                             ("load_top", METAL3, 8.0, load_track), ("clk", METAL3, 3.0, s2["clk"]),
                             ("outp", METAL3, 0.0, s2["outp"]), ("outn", METAL3, 0.0, s2["outn"]),
                             ("dp", METAL3, 0.0, s1_dp), ("dn", METAL3, 0.0, s1_dn)):
        board.label(net, layer, x, y)
    return board


def draw():
    return build().checked()


if __name__ == "__main__":
    sys.exit(main(draw, "offset_comparator"))
