import sys

from drawing import (METAL1, METAL2, METAL3, METAL4, VIA1, Drawing, Track, drop, drop_to_track, main,
                     resistor_top_stack, stub, tie_column, tie_row)

# ROW PITCHES
QUAD_PITCH = 7.7
PAIR_PITCH = 9.55
LOAD_POSITIONS = [-23.1, -15.4, -7.7, 7.7, 15.4, 23.1]

# PCELL GEOMETRY
# Terminal strips of the npn13G2 PCell, relative to its origin, for Nx = 1 and 2.
HBT_CENTRE = {1: 0.0, 2: 0.925}
HBT_COLLECTOR_TOP = {1: 1.25, 2: 1.46}
HBT_COLLECTOR_BOTTOM = {1: 1.01, 2: 1.02}
HBT_BASE_TOP = -1.02
HBT_HALF_WIDTH = {1: 3.35, 2: 4.275}


def dummy_strap(drawing, x, y, bottom, top, fingers):
    """C, B and E of a dummy on one M1 strap; with two fingers E is reached through its M2."""
    drawing.box(METAL1, x - 0.35, bottom, x + 0.35, top)
    if fingers == 2:
        drawing.vias(VIA1, x - 0.35, y - 0.35, x + 0.35, y + 0.35)


def emitter_stack(drawing, x, y):
    drawing.stack(METAL2, METAL4, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def build():
    drawing = Drawing("gilbert_core")

    quad_x = [(index - 4.5) * QUAD_PITCH for index in range(10)]
    pair_x = [(index - 4.5) * PAIR_PITCH for index in range(10)]
    outer = pair_x[-1] + HBT_HALF_WIDTH[2]
    bias_x = outer + 2.2
    ring_inner = bias_x + 2.2
    ring_outer = ring_inner + 1.0
    active_quad = quad_x[1:-1]
    active_pair = pair_x[1:-1]

    # ROW HEIGHTS
    bottom_ties = 0.0
    tail_resistors = 2.61
    vbt = Track("VBT", 5.5, 1.0, -ring_outer, active_pair[-1] + 0.5)
    tail_row = 10.33
    tail = Track("TAIL", 15.0, 4.0, active_pair[0] - 0.5, active_pair[-1] + 0.5)
    vbrf = Track("VBRF", 19.8, 1.0, -ring_outer, bias_x + 0.5)
    emitter_resistors = 22.41
    middle_ties = 31.5
    rfn = Track("RFN", 33.5, 1.0, pair_x[0] - 0.5, ring_outer)
    rfp = Track("RFP", 35.3, 1.0, -ring_outer, -pair_x[0] + 0.5)
    pair_row = 40.83
    cn = Track("CN", 45.6, 2.0, active_pair[0] - 0.5, active_pair[-1] + 0.5)
    cp = Track("CP", 48.4, 2.0, active_pair[0] - 0.5, active_pair[-1] + 0.5)
    upper_ties = 51.4
    loqn = Track("LOQN", 53.4, 1.0, quad_x[0] - 0.5, ring_outer)
    loqp = Track("LOQP", 55.2, 1.0, -ring_outer, -quad_x[0] + 0.5)
    quad_row = 60.73
    ifn = Track("IFN", 65.5, 2.0, quad_x[0] - 0.5, ring_outer)
    ifp = Track("IFP", 68.3, 2.0, -ring_outer, -quad_x[0] + 0.5)
    load_row = 71.91
    vcc = Track("VCC", 81.0, 3.0, -ring_outer, LOAD_POSITIONS[-2] + 1.0)
    top_ties = 84.6
    height = top_ties + 1.0
    for track in (vbt, tail, vbrf, rfn, rfp, cn, cp, loqn, loqp, ifn, ifp, vcc):
        track.draw(drawing)

    # SUBSTRATE TIES
    # A ring of ptap plus rows between the device rows keeps every HBT within
    # about 11 um of a tie, inside the 20 um of LU.b.
    tie_row(drawing, -ring_inner, ring_inner, bottom_ties)
    tie_row(drawing, -ring_inner, ring_inner, top_ties)
    tie_column(drawing, -ring_outer, bottom_ties, height)
    tie_column(drawing, ring_inner, bottom_ties, height)
    for row in (middle_ties, upper_ties):
        tie_row(drawing, -ring_inner + 0.6, ring_inner - 0.6, row)
        drawing.box(METAL1, -ring_outer + 0.5, row + 0.1, ring_outer - 0.5, row + 0.9)
    drawing.box(METAL1, -ring_outer + 0.5, bottom_ties + 0.1, ring_outer - 0.5, bottom_ties + 0.9)
    drawing.box(METAL1, -ring_outer + 0.5, top_ties + 0.1, ring_outer - 0.5, top_ties + 0.9)

    # QUAD
    # Collector, base and emitter nets of each half, left to right between dummies.
    quad = [
        ("IFP", "LOQP", "CP"),  # Q1
        ("IFN", "LOQN", "CP"),  # Q2
        ("IFN", "LOQP", "CN"),  # Q4
        ("IFP", "LOQN", "CN"),  # Q3
        ("IFP", "LOQN", "CN"),  # Q3
        ("IFN", "LOQP", "CN"),  # Q4
        ("IFN", "LOQN", "CP"),  # Q2
        ("IFP", "LOQP", "CP"),  # Q1
    ]
    tracks = {"IFP": ifp, "IFN": ifn, "LOQP": loqp, "LOQN": loqn, "CP": cp, "CN": cn}
    for x in quad_x:
        drawing.place("npn13G2", {"Nx": 1}, x, quad_row)
    for x, (collector, base, emitter) in zip(active_quad, quad):
        stub(drawing, x, 1.0, quad_row + HBT_COLLECTOR_BOTTOM[1], tracks[collector])
        stub(drawing, x, 1.0, quad_row + HBT_BASE_TOP, tracks[base])
        emitter_stack(drawing, x, quad_row)
        drop_to_track(drawing, x, 1.2, quad_row, tracks[emitter])
    for x in (quad_x[0], quad_x[-1]):
        dummy_strap(drawing, x, quad_row, upper_ties + 0.5, quad_row + HBT_COLLECTOR_TOP[1], 1)

    # LOADS
    # Two parallel segments a side, P N N P between dummy segments.
    load_nets = [None, "IFP", "IFN", "IFN", "IFP", None]
    load_length = 7.6
    load_top = load_row + load_length + 0.13
    for x, net in zip(LOAD_POSITIONS, load_nets):
        drawing.place("rppd", {"w": "2u", "l": f"{load_length}u", "b": 0}, x - 1.0, load_row)
        if net is None:
            drawing.box(METAL1, x - 0.5, load_top, x + 0.5, top_ties + 0.5)
            side = x + 1.6 if x > 0 else x - 1.6
            drawing.box(METAL1, x - 0.98, load_row - 0.43, side, load_row - 0.13)
            drawing.box(METAL1, side - 0.25, load_row - 0.43, side + 0.25, top_ties + 0.5)
            continue
        stub(drawing, x, 1.5, load_row - 0.13, tracks[net])
        stub(drawing, x, 1.5, load_top, vcc)

    # RF PAIR
    # ABBAABBA between dummies; each device has its own emitter resistor below it.
    pair_order = [("CP", "RFP", "EP1"), ("CN", "RFN", "EN1"), ("CN", "RFN", "EN2"), ("CP", "RFP", "EP2"),
                  ("CP", "RFP", "EP3"), ("CN", "RFN", "EN3"), ("CN", "RFN", "EN4"), ("CP", "RFP", "EP4")]
    tracks.update({"RFP": rfp, "RFN": rfn})
    emitter_length = 2.92
    emitter_top = emitter_resistors + emitter_length + 0.13
    for x in pair_x:
        drawing.place("npn13G2", {"Nx": 2}, x - HBT_CENTRE[2], pair_row)
        drawing.place("rppd", {"w": "2u", "l": f"{emitter_length}u", "b": 0}, x - 1.0, emitter_resistors)
    for x, (collector, base, emitter) in zip(active_pair, pair_order):
        stub(drawing, x, 1.0, pair_row + HBT_COLLECTOR_BOTTOM[2], tracks[collector])
        stub(drawing, x, 1.0, pair_row + HBT_BASE_TOP, tracks[base])
        emitter_stack(drawing, x, pair_row)
        landing = resistor_top_stack(drawing, x, emitter_top)
        drop(drawing, x, 1.2, landing - 0.5, pair_row)
        drawing.label(f"xrf_{emitter.lower()}", METAL4, x, middle_ties + 0.5)
        stub(drawing, x, 1.0, emitter_resistors - 0.13, tail)
    for x in (pair_x[0], pair_x[-1]):
        dummy_strap(drawing, x, pair_row, middle_ties + 0.5, pair_row + HBT_COLLECTOR_TOP[2], 2)
        drawing.box(METAL1, x - 0.5, emitter_top, x + 0.5, middle_ties + 0.5)
        side = x + 1.6 if x > 0 else x - 1.6
        drawing.box(METAL1, x - 0.98, emitter_resistors - 0.43, side, emitter_resistors - 0.13)
        drawing.box(METAL1, side - 0.25, emitter_resistors - 0.43, side + 0.25, middle_ties + 0.5)

    # INPUT BIAS
    # 2 kohm from VBRF to each RF input, outside the RF pair's dummies.
    bias_length = 7.5
    for x, track in ((-bias_x, rfp), (bias_x, rfn)):
        drawing.place("rppd", {"w": "1u", "l": f"{bias_length}u", "b": 0}, x - 0.5, emitter_resistors)
        stub(drawing, x, 0.9, emitter_resistors - 0.13, vbrf)
        landing = resistor_top_stack(drawing, x, emitter_resistors + bias_length + 0.13)
        drop_to_track(drawing, x, 1.0, landing - 0.5, track)

    # TAIL
    # Eight devices under the RF pair, each over its own emitter resistor.
    tail_length = 1.0
    tail_top = tail_resistors + tail_length + 0.13
    for x in pair_x:
        drawing.place("npn13G2", {"Nx": 2}, x - HBT_CENTRE[2], tail_row)
        drawing.place("rppd", {"w": "2u", "l": f"{tail_length}u", "b": 0}, x - 1.0, tail_resistors)
        drawing.box(METAL1, x - 0.5, bottom_ties + 0.5, x + 0.5, tail_resistors - 0.13)
    for number, x in enumerate(active_pair, 1):
        stub(drawing, x, 1.0, tail_row + HBT_COLLECTOR_BOTTOM[2], tail)
        stub(drawing, x, 1.0, tail_row + HBT_BASE_TOP, vbt)
        emitter_stack(drawing, x, tail_row)
        landing = resistor_top_stack(drawing, x, tail_top)
        drop(drawing, x, 1.2, landing - 0.5, tail_row)
        drawing.label(f"xrf_et{number}", METAL4, x, landing)
    for x in (pair_x[0], pair_x[-1]):
        dummy_strap(drawing, x, tail_row, tail_top, tail_row + HBT_COLLECTOR_TOP[2], 2)
        side = x + 1.6 if x > 0 else x - 1.6
        drawing.box(METAL1, x - 0.98, tail_top, side, tail_top + 0.3)
        drawing.box(METAL1, side - 0.25, bottom_ties + 0.5, side + 0.25, tail_top + 0.3)

    # PORTS
    for track in (vbt, vbrf, rfp, loqp, ifp, vcc):
        drawing.port(track.net, METAL3, -ring_outer, track.bottom, -ring_outer + 1.0, track.top)
    for track in (rfn, loqn, ifn):
        drawing.port(track.net, METAL3, ring_outer - 1.0, track.bottom, ring_outer, track.top)
    drawing.port("VSS", METAL1, -ring_inner, bottom_ties + 0.1, -ring_inner + 4.0, bottom_ties + 0.9)
    return drawing


if __name__ == "__main__":
    sys.exit(main(build, "gilbert_core"))
