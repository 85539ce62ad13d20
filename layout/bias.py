import sys
from collections import defaultdict

from drawing import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TEXT, THICK_OXIDE, VIA1, VIA2, db, main
from offset_comparator import Board, Mos, mim, snap, tie, top_plate_tap

# PITCHES
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
CHANNEL_MARGIN = 0.6
RISER_PITCH = 1.2
RISER_WIDTH = 0.6
HBT_PITCH = 7.7
STRIP_PITCH = 3.0
UNIT_PITCH = 5.4

# PCELL GEOMETRY
# npn13G2 relative to the centre of its emitters; the PCell's origin is on its first emitter.
HBT_CENTRE = {1: 0.0, 2: 0.925}
HBT_COLLECTOR = 1.25
HBT_BASE = -1.02
HBT_BOTTOM = -3.33
HBT_TOP = 3.78
HBT_TERMINAL_OFFSET = 0.6

# cmim plates beyond and inside the MIM edge
CAP_TAB = 2.0

# Tap pins with VCC and VSS on one edge; each is an M3 line into its riser.
PORTS = ["VSS", "VCC", "VBN", "VBT", "VBLO", "VBRF", "VBQ"]

# Mirror units by branch: A ptat_gate diode, B base, C ctat_gate diode, D follower_gate
UNIT_ORDER = "BCACBACADBABCBAC"
UNIT_DRAIN = {"A": "ptat_gate", "B": "base", "C": "ctat_gate", "D": "follower_gate"}
UNIT_GATE = {"A": "ptat_gate", "B": "ptat_gate", "C": "ctat_gate", "D": "ptat_gate"}


class Router:
    """Pins gathered into horizontal M3 tracks, one track a net in each channel, and nets that
    reach more than one channel joined by M4 risers in a column left of the rows."""

    def __init__(self, board):
        self.board = board
        self.requests = defaultdict(list)
        self.channel_bottom = {}
        self.taps = []
        self.anchors = []

    def tracks(self, channel):
        return sorted({net for net, *_ in self.requests[channel]})

    def height(self, channel):
        count = len(self.tracks(channel))
        return 2 * CHANNEL_MARGIN + count * TRACK_PITCH if count else 2 * CHANNEL_MARGIN

    def track_y(self, channel, net):
        index = self.tracks(channel).index(net)
        return self.channel_bottom[channel] + CHANNEL_MARGIN + (index + 0.5) * TRACK_PITCH

    def up(self, channel, net, x, y):
        """An M1 terminal at (x, y) whose channel lies above it."""
        self.requests[channel].append((net, x, y, "up"))

    def down(self, channel, net, x, y):
        self.requests[channel].append((net, x, y, "down"))

    def drop(self, channel, net, x, y):
        """An HBT emitter at (x, y): M2 up to M4 there, and M4 to the track."""
        self.requests[channel].append((net, x, y, "drop"))

    def tap(self, net, x, y):
        """An M3 point at (x, y) left of the rows, joined to the net's riser by M3 at that height."""
        self.taps.append((net, x, y))

    def anchor(self, net, y):
        """The net's riser carried down to a tie row at height y, with a stack from M1."""
        self.anchors.append((net, y))

    def risen(self, tapped):
        """Nets in more than one channel, and those tapped left of the rows."""
        channels_of = defaultdict(set)
        for channel, requests in self.requests.items():
            for net, *_ in requests:
                channels_of[net].add(channel)
        return sorted({net for net in channels_of if len(channels_of[net]) > 1} | set(tapped))

    def draw(self, riser_left):
        board = self.board
        risen = self.risen({net for net, _, _ in self.taps})
        riser_x = {net: riser_left + (index + 0.5) * RISER_PITCH for index, net in enumerate(risen)}
        spans = defaultdict(list)

        # TRACKS AND PIN WIRES
        for channel, requests in self.requests.items():
            bottom = self.channel_bottom[channel]
            top = bottom + self.height(channel)
            extent = defaultdict(list)
            for net, x, y, kind in requests:
                track = self.track_y(channel, net)
                extent[net].append(x)
                if kind == "drop":
                    board.area_stack(net, METAL2, METAL4, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                    board.vline(net, METAL4, x, y, track, 1.0)
                    board.stack(net, METAL3, METAL4, x, track, 0.6)
                    continue
                landing = bottom + 0.3 if kind == "up" else top - 0.3
                board.vline(net, METAL1, x, y, landing, 0.3)
                board.box(net, METAL1, x - 0.15, landing - 0.2, x + 0.15, landing + 0.2)
                board.via(VIA1, x, landing)
                board.vline(net, METAL2, x, landing, track, 0.3)
                board.via(VIA2, x, track)
            for net, xs in extent.items():
                track = self.track_y(channel, net)
                if net in riser_x:
                    xs.append(riser_x[net])
                    board.stack(net, METAL3, METAL4, riser_x[net], track, 0.6)
                    spans[net].append(track)
                board.hline(net, METAL3, min(xs), max(xs), track, TRACK_WIDTH)

        # TAPS LEFT OF THE ROWS
        for net, x, y in self.taps:
            board.hline(net, METAL3, x, riser_x[net], y, TRACK_WIDTH)
            board.stack(net, METAL3, METAL4, riser_x[net], y, 0.6)
            spans[net].append(y)

        for net, y in self.anchors:
            board.area_stack(net, METAL1, METAL4, riser_x[net] - 0.3, y - 0.4, riser_x[net] + 0.3, y + 0.4)
            spans[net].append(y)

        # RISERS
        for net, ys in spans.items():
            if len(ys) > 1:
                board.vline(net, METAL4, riser_x[net], min(ys), max(ys), RISER_WIDTH)


def hbt(board, router, nx, x, row, nets, below, above, emitter_up):
    """An npn13G2 centred at x; collector up, base down, emitter to either channel."""
    collector, base, emitter = nets
    board.drawing.place("npn13G2", {"Nx": nx}, x - HBT_CENTRE[nx], row)
    router.up(above, collector, x + HBT_TERMINAL_OFFSET, row + HBT_COLLECTOR - 0.15)
    router.down(below, base, x - HBT_TERMINAL_OFFSET, row + HBT_BASE - 0.15)
    router.drop(above if emitter_up else below, emitter, x, row)


def dummy_hbt(board, x, row, reach):
    """C, B and E on one M1 strap, carried on to reach (a tie strip's height, or an x beside the row)."""
    board.drawing.place("npn13G2", {"Nx": 1}, x, row)
    if reach[0] == "y":
        board.box("VSS", METAL1, x - 0.35, min(reach[1], row - 1.26), x + 0.35, max(reach[1], row + HBT_COLLECTOR))
    else:
        board.box("VSS", METAL1, x - 0.35, row - 1.26, x + 0.35, row + HBT_COLLECTOR)
        board.box("VSS", METAL1, min(x, reach[1]), row - 0.3, max(x, reach[1]), row + 0.3)


def mos(board, router, pcell, w, l, ng, x, y, top_channel, nets):
    """A MOS with its fingers up from y and every terminal taken up into top_channel.

    nets are (gate, strips from left to right). Under 1 um of length the gate contact sits
    left of the fingers, because a riser between two strips would crowd the via landings."""
    device = Mos(board, pcell, w, l, ng, x, y, oxide=True)
    gate, strips = nets
    first = device.fingers[0]
    contact = first[0] - 0.9 if l < 1 else (first[0] + first[1]) / 2
    cx, cy = device.gate(gate, contact)
    router.up(top_channel, gate, cx, cy)
    for index, net in enumerate(strips):
        router.up(top_channel, net, device.strips[index], y + device.finger - 0.2)
    return device.box_cell.right


def well_ties(board, router, channel, left, right, row):
    """ntap columns at both ends of a PMOS row and a strip under its gate straps, so that
    no P+ diffusion lies more than about 12 um from a tie; returns the row's right edge."""
    tie(board, "VCC", left, row - 2.3, left + 1.0, row + 10.0)
    tie(board, "VCC", right, row - 2.3, right + 1.0, row + 10.0)
    tie(board, "VCC", left + 1.0, row - 2.3, right, row - 1.3)
    router.up(channel, "VCC", left + 0.5, row + 9.8)
    router.up(channel, "VCC", right + 0.5, row + 9.8)
    board.drawing.box(THICK_OXIDE, left - 0.3, row - 2.6, right + 1.3, row + 10.8)
    return right + 1.0


def resistor(board, x, y, w, l, b=0):
    board.drawing.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": b}, x, y)


def strip_row(router, board, x, y, channel, net, w, length, bends, tail, pitch):
    """Five folded strips of net between two VSS dummies, each strip's low end and its far end
    (tail: x and depth from the strip's origin) taken down to channel."""
    for index in range(7):
        resistor(board, x, y, w, length, bends)
        router.down(channel, "VSS" if index in (0, 6) else net, x + w / 2, y - 0.28)
        router.down(channel, "VSS", x + tail[0], y - tail[1])
        x += pitch


class Layout:
    def __init__(self, channel_heights=None):
        self.board = Board("bias")
        self.router = Router(self.board)
        self.heights = channel_heights or defaultdict(lambda: 2 * CHANNEL_MARGIN)

    def channel(self, index, y):
        self.router.channel_bottom[index] = y
        return y + self.heights[index]


def build_rows(heights, left):
    layout = Layout(heights)
    board, router = layout.board, layout.router

    y = layout.channel(0, 1.4)

    # ROW 0: REPLICA AND START-UP RESISTORS, DIVIDER, R2
    row = y + 0.5
    x = left
    for net_low, net_high, w, length in (("replica_emitter", "VSS", 2, 1), ("kick_source", "VSS", 1, 20)):
        resistor(board, x, row, w, length)
        router.down(0, net_low, x + w / 2, row - 0.28)
        router.up(1, net_high, x + w / 2, row + length + 0.28)
        x += STRIP_PITCH
    x += 1.0
    divider = [("VSS", "VSS", 12.0), ("VCC", "VBLO", 12.15), ("VBQ", "VBLO", 11.81), ("VBQ", "cascode_high", 5.22),
               ("VBRF", "cascode_high", 9.03), ("VBRF", "cascode_low", 2.3), ("VSS", "cascode_low", 42.59),
               ("VSS", "VSS", 12.0)]
    for net_low, net_high, length in divider:
        resistor(board, x, row, 2, length)
        router.down(0, net_low, x + 1.0, row - 0.28)
        router.up(1, net_high, x + 1.0, row + length + 0.28)
        x += STRIP_PITCH
    x += 1.0
    strip_row(router, board, x, row, 0, "vbe_node", 1, 31.8, 9, (11.12, 0.33), 12.6)
    row_top = row + 43.4
    y = layout.channel(1, row_top)

    # ROW 1: NMOS CASCODES, FOLLOWERS AND START-UP, R1
    row = y + 0.5
    x = left + 1.0
    nmos_row = row + 16.5
    tie(board, "VSS", x - 1.0, nmos_row - 1.0, x, nmos_row + 10.5)
    router.up(2, "VSS", x - 0.5, nmos_row + 10.3)
    devices = [
        (10, 0.5, 1, ("cascode_low", ["wide_collector", "ptat_gate"])),          # MC2
        (10, 0.5, 1, ("cascode_low", ["vbe_collector", "follower_gate"])),       # MCA
        (10, 1, 1, ("follower_gate", ["vbe_node", "ctat_gate"])),                # MF
        (40, 0.5, 4, ("cascode_high", ["replica_collector", "replica_drain", "replica_collector",
                                       "replica_drain", "replica_collector"])),  # MCR
        None,
        (20, 1, 2, ("replica_drain", ["VBT", "VCC", "VBT"])),                    # MB
        (2, 2, 1, ("VBN", ["VSS", "VBT"])),                                      # MBS
        (10, 2, 1, ("VBN", ["VSS", "VBN"])),                                     # MNN
        (1, 2, 1, ("sense", ["VSS", "sense"])),                                  # MSS
        (8, 2, 1, ("sense", ["VSS", "kick"])),                                   # MSK
        (1, 4, 1, ("kick", ["kick_source", "ptat_gate"])),                       # MSI
    ]
    x += 0.8
    for device in devices:
        if device is None:
            tie(board, "VSS", x, nmos_row - 1.0, x + 1.0, nmos_row + 10.5)
            router.up(2, "VSS", x + 0.5, nmos_row + 10.3)
            x += 1.8
            continue
        w, l, ng, nets = device
        offset = 0.9 if l < 1 else 0.0
        right = mos(board, router, "nmosHV", w, l, ng, x + offset + 0.3, nmos_row, 2, nets)
        x = right + 0.9
    tie(board, "VSS", x, nmos_row - 1.0, x + 1.0, nmos_row + 10.5)
    router.up(2, "VSS", x + 0.5, nmos_row + 10.3)
    board.drawing.box(THICK_OXIDE, left - 0.3, nmos_row - 1.3, x + 1.3, nmos_row + 10.8)
    x += 3.0
    strip_row(router, board, x, row, 1, "wide_emitter", 2, 24, 3, (7.54, 0.3), 9.6)
    row_top = max(row + 27.8, nmos_row + 10.8)
    y = layout.channel(2, row_top)

    # HBT ARRAY
    # Rows D, B, A, D of eleven columns: Q1B and Q1A in the centre column of B and A, the
    # sixteen Q2 round them and a dummy at both ends of each row. QR and QA follow on the right.
    columns = [left + 4.0 + index * HBT_PITCH for index in range(11)]
    centre = columns[5]
    tie_low = y + 0.3
    tie(board, "VSS", columns[0] - 3.6, tie_low, columns[-1] + 3.6, tie_low + 1.0)
    row = tie_low + 1.0 + 0.5 - HBT_BOTTOM
    for x in columns:
        dummy_hbt(board, x, row, ("y", tie_low + 0.5))
    y = layout.channel(3, row + HBT_TOP)

    for name, channel_below, channel_above in (("B", 3, 4), ("A", 4, 5)):
        row = y - HBT_BOTTOM
        for x in columns:
            if x in (columns[0], columns[-1]):
                dummy_hbt(board, x, row, ("x", x - 3.6 if x == columns[0] else x + 3.6))
                continue
            if x == centre:
                nets = ("base", "base", "VSS")
            else:
                nets = ("wide_collector", "base", "wide_emitter")
            hbt(board, router, 1, x, row, nets, channel_below, channel_above, name == "B")
        if name == "B":
            hbt(board, router, 2, columns[-1] + 9.0, row, ("replica_collector", "VBT", "replica_emitter"),
                channel_below, channel_above, False)
        else:
            hbt(board, router, 1, columns[-1] + 9.0, row, ("vbe_collector", "vbe_node", "VSS"),
                channel_below, channel_above, True)
        y = layout.channel(channel_above, row + HBT_TOP)

    row = y - HBT_BOTTOM
    tie_high = row + HBT_TOP + 0.5
    for x in columns:
        dummy_hbt(board, x, row, ("y", tie_high + 0.5))
    tie(board, "VSS", columns[0] - 3.6, tie_high, columns[-1] + 3.6, tie_high + 1.0)
    board.box("VSS", METAL1, columns[0] - 3.6, tie_high + 0.1, columns[-1] + 3.6, tie_high + 0.9)
    for x in (columns[0] - 3.6, columns[-1] + 3.6):
        board.box("VSS", METAL1, x - 0.35, tie_low, x + 0.35, tie_high + 1.0)
        router.up(6, "VSS", x, tie_high + 0.5)
    y = tie_high + 1.0 + 3.0
    y = layout.channel(6, y)

    # PMOS ROWS
    # Mirror units interleaved by branch between two dummies, then the VBN and start-up
    # sources; the replica's two wide sources above, each a row of 10 um fingers.
    well_bottom = y
    units = ["dummy"] + list(UNIT_ORDER) + ["dummy"]
    row = y + 2.6
    x = left + 2.0
    for unit in units:
        if unit == "dummy":
            nets = ("VCC", ["VCC", "VCC"])
        else:
            nets = (UNIT_GATE[unit], ["VCC", UNIT_DRAIN[unit]])
        mos(board, router, "pmosHV", 10, 4, 1, x, row, 7, nets)
        x += UNIT_PITCH
    for w, ng, nets in ((40, 4, ("ptat_gate", ["VCC", "VBN", "VCC", "VBN", "VCC"])),
                        (40, 4, ("ctat_gate", ["VCC", "VBN", "VCC", "VBN", "VCC"])),
                        (5, 1, ("ptat_gate", ["VCC", "sense"]))):
        x += 0.8
        right = mos(board, router, "pmosHV", w, 4, ng, x, row, 7, nets)
        x = right + 0.4
    right_edge = well_ties(board, router, 7, left, x + 0.8, row)
    y = layout.channel(7, row + 10.7)

    for channel, gate in ((8, "ptat_gate"), (9, "ctat_gate")):
        row = y + 2.6
        x = left + 2.0
        strips = ["VCC" if index % 2 == 0 else "replica_drain" for index in range(31)]
        right = mos(board, router, "pmosHV", 300, 4, 30, x, row, channel, (gate, strips))
        x = right + 0.4
        if channel == 8:
            x += 0.8
            right = mos(board, router, "pmosHV", 0.5, 10, 1, x, row + 9.5, channel, ("VSS", ["kick", "VCC"]))
            x = right + 0.4
        right_edge = max(right_edge, well_ties(board, router, channel, left, x + 0.8, row))
        y = layout.channel(channel, row + 10.7)
    board.drawing.box(NWELL, left - 0.8, well_bottom - 0.5, right_edge + 0.8, y - 1.0)

    # BOTTOM TIES
    tie(board, "VSS", 0.1, 0.0, right_edge, 1.0)
    return layout, y, right_edge


# CAPACITORS
# Top plate first, as in the schematic; each column entry is (net, size), from the top down.
CAPACITORS = [("replica_drain", 50.0), ("follower_gate", 11.5), ("VBLO", 36.0), ("VBQ", 36.0), ("VBRF", 36.0)]
CAP_LEFT = 1.5
CAP_GAP = 4.0


def free_height(router, low, high, used):
    """A height between low and high clear of every channel and of the heights in used."""
    bands = [(bottom - 0.6, bottom + router.height(channel) + 0.6) for channel, bottom in router.channel_bottom.items()]
    middle = (low + high) / 2
    for step in range(int(high - low) * 4):
        y = snap(middle + (step // 2) * 0.25 * (1 if step % 2 else -1))
        if not low <= y <= high:
            continue
        if any(a <= y <= b for a, b in bands) or any(abs(y - other) < 1.6 for other in used):
            continue
        used.append(y)
        return y
    raise RuntimeError(f"no free height between {low} and {high}")


def capacitors(board, router, top, used):
    y = top
    for net, size in CAPACITORS:
        y -= size
        mim(board, net, "VSS", CAP_LEFT + 0.6, y, size)
        right = CAP_LEFT + 0.6 + size
        x = right + CAP_TAB
        plate = free_height(router, y + 2.0, y + size - 2.0, used)
        top_plate_tap(board, net, x, plate, (right - 1.0, plate - 0.82, x, plate + 0.82))
        board.stack(net, METAL3, METAL4, x, plate, 0.6)
        router.tap(net, x, plate)
        ground = free_height(router, y + 1.0, y + size - 1.0, used + [plate - 1.5, plate + 1.5])
        board.box("VSS", METAL5, right, ground - 0.5, x + 0.5, ground + 0.5)
        board.area_stack("VSS", METAL3, METAL5, x - 0.5, ground - 0.5, x + 0.5, ground + 0.5)
        router.tap("VSS", x, ground)
        y -= CAP_GAP


def build():
    riser_left = CAP_LEFT + 0.6 + max(size for _, size in CAPACITORS) + CAP_TAB + 1.5
    first, _, _ = build_rows(None, 100.0)
    heights = {channel: first.router.height(channel) for channel in range(10)}
    risers = first.router.risen(PORTS + [net for net, _ in CAPACITORS])
    left = riser_left + len(risers) * RISER_PITCH + 1.0
    layout, top, right_edge = build_rows(heights, left)
    board, router = layout.board, layout.router
    drawing = board.drawing

    used = []
    capacitors(board, router, top, used)

    # PORTS
    for net in PORTS:
        y = free_height(router, 3.0, top - 3.0, used)
        router.tap(net, 0.2, y)
        drawing.port(net, METAL3, 0.0, y - 0.2, 1.0, y + 0.2)

    router.anchor("VSS", 0.5)
    router.draw(riser_left)
    return board, top, right_edge


def draw():
    board, top, right_edge = build()
    board.checked()

    # The block is drawn with its pins on the left and then mirrored, so that the pins and the
    # tap capacitors face the core's VBT and VBRF ports on its right edge.
    top = board.drawing.top
    width = top.dbbox().right
    top.transform(db.DTrans(db.DTrans.M90))
    top.transform(db.DTrans(width, 0.0))
    for text in top.shapes(board.drawing.layer(TEXT[METAL3])).each():
        print(f"{text.text_string} at x = {text.text_dpos.x:.2f}, y = {text.text_dpos.y:.2f}")
    return board.drawing


if __name__ == "__main__":
    sys.exit(main(draw, "bias"))
