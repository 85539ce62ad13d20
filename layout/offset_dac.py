import sys
from collections import defaultdict

from drawing import METAL1, METAL2, METAL3, METAL4, NWELL, THICK_OXIDE, VIA1, db, main
from offset_comparator import Board, Mos, gate_pin, snap, tie

PSD = (14, 0)

# UNIT ARRAY
# Groups by the bit whose node the unit sinks: h is the half pair's upper unit (KH to KHM),
# m its lower one (KHM to VSS). Every group is centrosymmetric about the LSB unit, and a
# ring of dummies closes the array.
UNITS = [
    "4 4 4 3 2 1 2 3 4 4 4",
    "4 3 4 3 h 0 m 3 4 3 4",
    "4 4 4 3 2 1 2 3 4 4 4",
]
UNIT_NETS = {"4": ("K4", "VSS"), "3": ("K3", "VSS"), "2": ("K2", "VSS"), "1": ("K1", "VSS"),
             "0": ("K0", "VSS"), "h": ("KH", "KHM"), "m": ("KHM", "VSS"), "d": ("VSS", "VSS")}

UNIT_WIDTH = 1.2
UNIT_LENGTH = 3.2
UNIT_PITCH = UNIT_LENGTH + 1.3
ARRAY_LEFT = 2.5
COLUMNS = len(UNITS[0].split()) + 2
WIDTH = ARRAY_LEFT + (COLUMNS - 1) * UNIT_PITCH + UNIT_LENGTH + 0.95 + 2.0
CENTRE = ARRAY_LEFT + (COLUMNS // 2) * UNIT_PITCH + UNIT_LENGTH / 2 + 0.34

TRACK_PITCH = 0.52
RISER_SPACE = 0.55
STUB_SPACE = 0.46
RING = 1.0

# KIT GATES
# (instance, cell, pins as net per pin name)
GATES = [
    ("I5", "sg13g2_inv_1", {"Y": "C5B", "A": "C5"}),
    ("I4", "sg13g2_inv_1", {"Y": "C4B", "A": "C4"}),
    ("I3", "sg13g2_inv_1", {"Y": "C3B", "A": "C3"}),
    ("I2", "sg13g2_inv_1", {"Y": "C2B", "A": "C2"}),
    ("I1", "sg13g2_inv_1", {"Y": "C1B", "A": "C1"}),
    ("I0", "sg13g2_inv_1", {"Y": "C0B", "A": "C0"}),
    ("IH", "sg13g2_inv_1", {"Y": "HALFB", "A": "HALF"}),
    ("NHP", "sg13g2_nand2_1", {"Y": "HPB", "A": "HALF", "B": "C5B"}),
    ("IHP", "sg13g2_inv_1", {"Y": "HPL", "A": "HPB"}),
    ("NHN", "sg13g2_nand2_1", {"Y": "HNB", "A": "HALF", "B": "C5"}),
    ("IHN", "sg13g2_inv_1", {"Y": "HNL", "A": "HNB"}),
]
CELL_WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_fill_2": 0.96}
CELL_PINS = {"sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 2.9)},
             "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.9)}}
PORT_PINS = {"C5": "I5", "C4": "I4", "C3": "I3", "C2": "I2", "C1": "I1", "C0": "I0", "HALF": "IH"}

# LEVEL SHIFTERS
# (IN, INB, OUT, OUTB) of each dac_level_up, in placement order
SHIFTERS = [("C5", "C5B", "SP", "SN"), ("C4", "C4B", "B4", "D4"), ("C3", "C3B", "B3", "D3"),
            ("C2", "C2B", "B2", "D2"), ("C1", "C1B", "B1", "D1"), ("C0", "C0B", "B0", "D0"),
            ("HALFB", "HALF", "HD", "HDX"), ("HPL", "HPB", "HP", "HPX"), ("HNL", "HNB", "HN", "HNX")]
SHIFTER_PITCH = 2.2

# STEERING SWITCHES
# (drain, gate, source, w, ng); the inner strip of a two-finger switch is its drain
SWITCHES = [("IFP", "HP", "KH", 1, 1), ("IFP", "SP", "SUM", 8, 2), ("SUM", "B4", "K4", 4, 1),
            ("VCC", "D4", "K4", 4, 1), ("SUM", "B3", "K3", 2, 1), ("VCC", "D3", "K3", 2, 1),
            ("SUM", "B2", "K2", 1, 1), ("VCC", "D2", "K2", 1, 1), ("SUM", "B1", "K1", 1, 1),
            ("VCC", "D1", "K1", 1, 1), ("SUM", "B0", "K0", 1, 1), ("VCC", "D0", "K0", 1, 1),
            ("VCC", "HD", "KH", 1, 1), ("IFN", "SN", "SUM", 8, 2), ("IFN", "HN", "KH", 1, 1)]

TOP_PORTS = {"IFP": 2.0, "VBN": CENTRE, "IFN": WIDTH - 2.0}


class Router:
    """Channels of Metal3 tracks above each device row, fed by Metal2 stubs from pads below
    them, and Metal4 risers between channels."""

    def __init__(self, board):
        self.board = board
        self.pins = defaultdict(list)       # channel: [(net, x, y)]
        self.ring = defaultdict(set)        # channel: nets tied down to the left ring
        self.left_ports = {}                # net: channel
        self.risers = []                    # (net, x, low, high)

    def pin(self, channel, net, x, y):
        self.pins[channel].append((net, snap(x), snap(y)))

    def check_stubs(self):
        for channel, pins in self.pins.items():
            ordered = sorted(pins, key=lambda pin: pin[1])
            for first, second in zip(ordered, ordered[1:]):
                if second[1] - first[1] < STUB_SPACE:
                    raise ValueError(f"channel {channel}: stubs of {first[0]} and {second[0]} at "
                                     f"{first[1]:.3f} and {second[1]:.3f}")

    def free(self, x, low, high):
        for _, other, other_low, other_high in self.risers:
            if abs(other - x) < RISER_SPACE and low <= other_high and other_low <= high:
                return False
        return 2.0 <= x <= WIDTH - 2.0

    def plan(self, top):
        """Risers between the channels of each net, the fixed top-edge ones first."""
        channels = defaultdict(set)
        for channel, pins in self.pins.items():
            for net, _, _ in pins:
                channels[net].add(channel)
        for net, x in TOP_PORTS.items():
            low = max(channels[net])
            if not self.free(x, low, top):
                raise ValueError(f"no room for the {net} riser")
            self.risers.append((net, x, low, top))
        # VSS drops to the ring in every channel instead
        for net in sorted(channels):
            if net == "VSS":
                continue
            used = sorted(channels[net])
            for low, high in zip(used, used[1:]):
                candidates = [x for name, x, _ in self.pins[high] + self.pins[low] if name == net]
                candidates += [2.0 + 0.26 * step for step in range(int((WIDTH - 4.0) / 0.26))]
                for x in candidates:
                    if self.free(x, low, high):
                        self.risers.append((net, x, low, high))
                        break
                else:
                    raise ValueError(f"no room for a {net} riser")

    def pack(self):
        """Tracks of each channel by the left-edge rule; returns the track count of each."""
        spans = defaultdict(dict)
        for channel, pins in self.pins.items():
            for net, x, _ in pins:
                left, right = spans[channel].get(net, (x, x))
                spans[channel][net] = (min(left, x), max(right, x))
        for net, x, low, high in self.risers:
            for channel in (low, high):
                if channel in self.pins:
                    left, right = spans[channel].get(net, (x, x))
                    spans[channel][net] = (min(left, x), max(right, x))
        for channel, nets in self.ring.items():
            for net in nets:
                spans[channel][net] = (0.5, spans[channel][net][1])
        for net, channel in self.left_ports.items():
            spans[channel][net] = (0.15, spans[channel][net][1])
        for nets in spans.values():
            for net, (left, right) in nets.items():
                if right - left < 0.4:
                    middle = (left + right) / 2
                    nets[net] = (middle - 0.2, middle + 0.2)
        tracks = {}
        for channel, nets in spans.items():
            ends = []
            tracks[channel] = {}
            for net, (left, right) in sorted(nets.items(), key=lambda item: item[1][0]):
                for index, end in enumerate(ends):
                    if end + 0.6 <= left:
                        break
                else:
                    index = len(ends)
                    ends.append(None)
                ends[index] = right
                tracks[channel][net] = (index, left, right)
        self.spans = tracks
        return {channel: len({index for index, _, _ in nets.values()}) for channel, nets in tracks.items()}

    def draw(self, bases, top_edge):
        board = self.board
        level = {}
        for channel, nets in self.spans.items():
            for net, (index, left, right) in nets.items():
                y = bases[channel] + 0.5 + index * TRACK_PITCH
                level[channel, net] = y
                board.hline(net, METAL3, left, right, y, 0.3)
        for channel, pins in self.pins.items():
            for net, x, y in pins:
                track = level[channel, net]
                board.vline(net, METAL2, x, y, track, 0.2)
                board.stack(net, METAL2, METAL3, x, track, 0.3)
        for channel, nets in self.ring.items():
            for net in nets:
                board.stack(net, METAL1, METAL3, 0.5, level[channel, net], 0.3)
        for net, channel in self.left_ports.items():
            y = level[channel, net]
            board.drawing.port(net, METAL3, 0.0, y - 0.15, 0.6, y + 0.15)
        for net, x, low, high in self.risers:
            bottom = level[low, net]
            top = level.get((high, net), top_edge - 0.15)
            board.vline(net, METAL4, x, bottom, top, 0.3)
            board.stack(net, METAL3, METAL4, x, bottom, 0.3)
            if (high, net) in level:
                board.stack(net, METAL3, METAL4, x, top, 0.3)
            else:
                board.drawing.port(net, METAL4, snap(x) - 0.15, top_edge - 0.6, snap(x) + 0.15, top_edge)


def device(board, router, channel, name, w, l, ng, x, y, nets, gate, outside):
    """A MOS with its gate and strips padded up to the channel above.

    nets gives the net of each strip; a strip whose net is None is left for the caller."""
    mos = Mos(board, name, w, l, ng, x, y)
    if outside:
        contact = mos.strips[0] - 0.55
    else:
        contact = (mos.fingers[0][0] + mos.fingers[0][1]) / 2
    router.pin(channel, gate, *mos.gate_via(gate, contact))
    for index, net in enumerate(nets):
        if net is not None:
            router.pin(channel, net, *mos.pad(net, index))
    return mos


def oxide(board, left, bottom, right, top):
    board.drawing.box(THICK_OXIDE, left, bottom, right, top)


def build(counts):
    board = Board("offset_dac")
    drawing = board.drawing
    router = Router(board)
    heights = {channel: 0.7 + max(count, 1) * TRACK_PITCH for channel, count in counts.items()}
    bases = {}

    # KIT GATES
    row = 1.6
    first = x = snap(CENTRE - 9.0)
    drawing.place_standard("sg13g2_fill_2", x, row)
    router.pin("G", "VDDL", x + 0.48, row + 3.78)
    gate_pin(board, "VDDL", x + 0.48, row + 3.78)
    x += CELL_WIDTH["sg13g2_fill_2"]
    for instance, cell, nets in GATES:
        drawing.place_standard(cell, x, row)
        for pin, net in nets.items():
            px, py = CELL_PINS[cell][pin]
            px, py = snap(x + px), snap(row + py)
            gate_pin(board, net, px, py)
            router.pin("G", net, px, py)
            if PORT_PINS.get(net) == instance and pin == "A":
                board.vline(net, METAL2, px, 0.1, py, 0.2)
                drawing.port(net, METAL2, px - 0.1, 0.0, px + 0.1, 0.6)
        x += CELL_WIDTH[cell]
    board.shapes[METAL1].append(("VSS", db.DBox(first, row - 0.22, x, row + 0.22)))  # the cells' own rail
    board.box("VSS", METAL1, first, 0.5, x, row)
    router.left_ports["VDDL"] = "G"
    bases["G"] = row + 4.2
    y = bases["G"] + heights.get("G", 5)

    # LEVEL SHIFTER PULL-DOWNS
    n_row = snap(y + 1.0)
    for index, (net_in, net_inb, net_out, net_outb) in enumerate(SHIFTERS):
        x = 3.0 + 2 * index * SHIFTER_PITCH
        for offset, drain, gate in ((0.0, net_outb, net_in), (SHIFTER_PITCH, net_out, net_inb)):
            device(board, router, "N", "nmosHV", 2, 0.45, 1, x + offset, n_row, (drain, "VSS"), gate, True)
    shifter_right = 3.0 + (2 * len(SHIFTERS) - 1) * SHIFTER_PITCH + 1.4
    oxide(board, 2.0, n_row - 0.95, shifter_right + 0.5, n_row + 2.6)
    router.ring["N"].add("VSS")
    bases["N"] = n_row + 2.7
    y = bases["N"] + max(heights.get("N", 5), 1.6)

    # LEVEL SHIFTER LOADS
    # The sources run up into the VCC tap row, which is padded once at its left end.
    p_row = snap(y + 1.3)
    for index, (_, _, net_out, net_outb) in enumerate(SHIFTERS):
        x = 3.0 + 2 * index * SHIFTER_PITCH
        for offset, drain, gate in ((0.0, net_outb, net_out), (SHIFTER_PITCH, net_out, net_outb)):
            mos = device(board, router, "P", "pmosHV", 0.3, 0.9, 1, x + offset, p_row, (drain, None), gate, False)
            mos.extend("VCC", 1, 1.6)
    tie(board, "VCC", 2.3, p_row + 1.25, shifter_right + 0.4, p_row + 2.25)
    router.pin("P", "VCC", 2.6, p_row + 1.75)
    board.via(VIA1, 2.6, p_row + 1.75)
    board.box("VCC", METAL2, 2.45, p_row + 1.6, 2.75, p_row + 1.9)
    drawing.box(NWELL, 1.5, p_row - 1.0, shifter_right + 1.2, p_row + 2.95)
    drawing.box(PSD, 2.5, p_row - 0.4, shifter_right - 0.4, p_row + 0.7)
    oxide(board, 1.5, p_row - 1.0, shifter_right + 1.2, p_row + 2.95)
    bases["P"] = p_row + 3.0
    y = bases["P"] + heights.get("P", 5)

    # SUBSTRATE TIES
    ties = [snap(y + 0.3)]
    y = ties[-1] + 1.0

    # STEERING SWITCHES
    s_row = snap(y + 1.5)
    x = 3.0
    for drain, gate, source, w, ng in SWITCHES:
        nets = (source, drain, source) if ng == 2 else (drain, source)
        device(board, router, "S", "nmosHV", w, 0.45, ng, x, s_row, nets, gate, True)
        x += 3.0 if ng == 2 else 2.2
    oxide(board, 2.0, s_row - 0.95, x, s_row + 4.6)
    router.left_ports["VCC"] = "S"
    bases["S"] = s_row + 4.7
    y = bases["S"] + heights.get("S", 5)
    ties.append(snap(y + 0.3))
    y = ties[-1] + 1.3

    # UNIT ARRAY
    grid = ["d " * COLUMNS] + [f"d {line} d" for line in UNITS] + ["d " * COLUMNS]
    array_height = max(heights.get(f"A{index}", 5) for index in range(len(grid)))
    for index, line in enumerate(grid):
        a_row = snap(y + 1.2)
        channel = f"A{index}"
        for column, symbol in enumerate(line.split()):
            drain, source = UNIT_NETS[symbol]
            gate = "VSS" if symbol == "d" else "VBN"
            device(board, router, channel, "nmosHV", UNIT_WIDTH, UNIT_LENGTH, 1, ARRAY_LEFT + column * UNIT_PITCH, a_row,
                   (drain, source), gate, False)
        oxide(board, ARRAY_LEFT - 0.5, a_row - 0.95, ARRAY_LEFT + (COLUMNS - 1) * UNIT_PITCH + UNIT_LENGTH + 1.45, a_row + UNIT_WIDTH + 0.6)
        router.ring[channel].add("VSS")
        bases[channel] = a_row + UNIT_WIDTH + 0.7
        y = bases[channel] + array_height
    top_edge = snap(y + 1.3)

    # RING AND TIE ROWS
    tie(board, "VSS", RING, 0.0, WIDTH - RING, RING)
    tie(board, "VSS", RING, top_edge - RING, WIDTH - RING, top_edge)
    tie(board, "VSS", 0.0, 0.0, RING, top_edge)
    tie(board, "VSS", WIDTH - RING, 0.0, WIDTH, top_edge)
    for bottom in ties:
        tie(board, "VSS", RING, bottom, WIDTH - RING, bottom + 1.0)
    board.box("VSS", METAL1, 0.1, 0.1, 0.9, top_edge - 0.1)
    board.box("VSS", METAL1, WIDTH - 0.9, 0.1, WIDTH - 0.1, top_edge - 0.1)
    drawing.port("VSS", METAL1, 0.1, 1.5, 0.9, 2.5)

    # ROUTING
    router.check_stubs()
    order = ["G", "N", "P", "S"] + [f"A{index}" for index in range(len(grid))] + ["TOP"]
    rank = {name: index for index, name in enumerate(order)}
    router.pins = {rank[channel]: pins for channel, pins in router.pins.items()}
    router.ring = {rank[channel]: nets for channel, nets in router.ring.items()}
    router.left_ports = {net: rank[channel] for net, channel in router.left_ports.items()}
    router.plan(rank["TOP"])
    needed = router.pack()
    router.draw({rank[channel]: base for channel, base in bases.items()}, top_edge)
    needed = {order[channel]: count for channel, count in needed.items()}
    return board, needed


def draw():
    # Channel heights come from the previous pass's track counts, so the drawing is
    # repeated until the counts settle.
    counts = {}
    for _ in range(4):
        board, needed = build(counts)
        if needed == counts:
            break
        counts = needed
    else:
        sys.exit("track counts did not settle")
    return board.checked()


if __name__ == "__main__":
    sys.exit(main(draw, "offset_dac"))
