import sys

from drawing import (CONTACT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, Drawing,
                     Track, drop, drop_to_track, main, resistor_top_stack, stub, tie_column, tie_row)

# PCELL GEOMETRY
# npn13G2 with Nx = 2, relative to its centre; the PCell's origin is on its first emitter.
HBT_CENTRE = 0.925
HBT_COLLECTOR_BOTTOM = 1.02
HBT_COLLECTOR_TOP = 1.46
HBT_BASE_TOP = -1.02

# sg13_hv_nmos fingers of 10 um at l = 2 um: source and drain strips every 2.38 um.
FINGER_WIDTH = 10.0
FINGER_PITCH = 2.38
STRIP_OFFSET = 0.15
TAIL1_FINGERS = 20
TAIL2_FINGERS = 40
EMITTER_BAR = 1.0

# cmim 52 um by 52 um: Metal5 bottom plate 0.6 um and TopMetal1 top plate 0.17 um inside its edge.
CAP_SIZE = 52.0
CAP_GAP = 5.0

PAIR_PITCH = 9.55
HALF_WIDTH = 58.6
TIE_EDGE = HALF_WIDTH - 1.0


def ordered(first, second):
    return min(first, second), max(first, second)


def tail_width(fingers):
    return fingers * FINGER_PITCH + 0.3


def hbt(drawing, x, row, collector, base, emitter):
    drawing.place("npn13G2", {"Nx": 2}, x - HBT_CENTRE, row)
    stub(drawing, x, 1.0, row + HBT_COLLECTOR_BOTTOM, collector)
    stub(drawing, x, 1.0, row + HBT_BASE_TOP, base)
    drawing.stack(METAL2, METAL4, x - 0.5, row - 0.5, x + 0.5, row + 0.5)
    drop(drawing, x, 1.2, emitter + EMITTER_BAR / 2, row)


def dummy(drawing, x, row, ties):
    """C, B and E on one Metal1 strap down to the tie row; E is reached through its Metal2."""
    drawing.place("npn13G2", {"Nx": 2}, x - HBT_CENTRE, row)
    drawing.box(METAL1, x - 0.35, ties + 0.5, x + 0.35, row + HBT_COLLECTOR_TOP)
    drawing.vias(VIA1, x - 0.35, row - 0.35, x + 0.35, row + 0.35)


def tail(drawing, fingers, bottom, gate, ties, emitter):
    """Centred multi-finger NMOS: gate strap below, sources up into the tie row, drains on Metal2 to the emitter bar."""
    width = tail_width(fingers)
    left = -width / 2
    drawing.place("nmosHV", {"w": f"{fingers * FINGER_WIDTH:g}u", "l": "2u", "ng": str(fingers)}, left, bottom)

    drawing.box(GATPOLY, left + 0.34, bottom - 0.5, left + width - 0.34, bottom - 0.18)
    for finger in range(fingers):
        x = left + 1.34 + finger * FINGER_PITCH
        drawing.box(CONTACT, x - 0.08, bottom - 0.42, x + 0.08, bottom - 0.26)
    drawing.box(METAL1, left - 1.2, bottom - 0.47, left + width + 1.2, bottom - 0.21)
    stub(drawing, left - 0.7, 1.0, bottom - 0.21, gate)

    drains = []
    for strip in range(fingers + 1):
        x = left + STRIP_OFFSET + strip * FINGER_PITCH
        if strip % 2 == 0:
            drawing.box(METAL1, x - 0.15, bottom + 9.0, x + 0.15, ties + 0.5)
        else:
            drawing.box(METAL1, x - 0.15, bottom + 0.3, x + 0.15, bottom + 9.7)
            drawing.vias(VIA1, x - 0.15, bottom + 0.3, x + 0.15, bottom + 9.7)
            drawing.box(METAL2, x - 0.2, bottom + 0.3, x + 0.2, emitter + EMITTER_BAR)
            drains.append(x)
    drawing.box(METAL2, drains[0] - 0.2, emitter, drains[-1] + 0.2, emitter + EMITTER_BAR)
    for x in (-PAIR_PITCH / 2, PAIR_PITCH / 2):
        drawing.stack(METAL2, METAL4, x - 0.5, emitter, x + 0.5, emitter + EMITTER_BAR)


def resistor(drawing, x, row, width, length):
    drawing.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x - width / 2, row)
    return row - 0.13, row + length + 0.13


def build():
    drawing = Drawing("lo_limiter")
    pair = [-PAIR_PITCH / 2, PAIR_PITCH / 2]
    dummies = [-1.5 * PAIR_PITCH, 1.5 * PAIR_PITCH]
    edge = HALF_WIDTH

    # ROW HEIGHTS
    bottom_ties = 0.0
    vblo = Track("VBLO", 1.6, 1.0, -edge, edge)
    termination_row = 1.6
    vbn_lower = Track("VBN", 4.6, 1.0, -edge, -tail_width(TAIL1_FINGERS) / 2)
    tail1_row = 7.0
    ties1 = 17.95
    emitter1 = 19.45
    lop = Track("LOP", 21.1, 1.0, -edge, -1.3)
    lon = Track("LON", 21.1, 1.0, 1.3, edge)
    pair1_row = 25.6
    c1n = Track("C1N", 28.0, 1.0, -10.6, -3.9)
    c1p = Track("C1P", 28.0, 1.0, 3.9, 10.6)
    load1_row = 30.6
    cm1 = Track("CM1", 34.4, 1.0, -5.6, 5.6)
    common_row = 36.4
    vcc_lower = Track("VCC", 39.4, 2.0, -edge, edge)
    vbn_upper = Track("VBN", 42.0, 1.0, -edge, -tail_width(TAIL2_FINGERS) / 2)
    tail2_row = 44.4
    ties2 = 55.35
    emitter2 = 56.85
    base2n = Track("C1N", 58.5, 1.0, -10.6, -3.9)
    base2p = Track("C1P", 58.5, 1.0, 3.9, 10.6)
    pair2_row = 63.0
    c2p = Track("C2P", 65.4, 1.0, -10.6, -3.9)
    c2n = Track("C2N", 65.4, 1.0, 3.9, 10.6)
    load2_row = 68.0
    vcc = Track("VCC", 71.0, 2.0, -edge, edge)
    vbq = Track("VBQ", 73.6, 1.0, -edge, edge)
    cap_row = 76.0
    top = cap_row + CAP_SIZE + 0.6
    for track in (vblo, vbn_lower, lop, lon, c1n, c1p, cm1, vcc_lower, vbn_upper, base2n, base2p, c2p, c2n,
                  vcc, vbq):
        track.draw(drawing)

    # SUBSTRATE TIES
    # Rows under stage 1 and over each tail keep every HBT and NMOS within about 11 um of a tie.
    for row in (bottom_ties, ties1, ties2):
        tie_row(drawing, -TIE_EDGE, TIE_EDGE, row)
        drawing.box(METAL1, -edge + 0.5, row + 0.1, edge - 0.5, row + 0.9)
    tie_column(drawing, -edge, bottom_ties, ties2 + 1.0)
    tie_column(drawing, TIE_EDGE, bottom_ties, ties2 + 1.0)

    # INPUT
    # The 99 ohm termination lies across the centre line, and each side's bias resistor
    # reaches its input track on Metal4 over the tie row.
    drawing.place("rppd", {"w": "4u", "l": "1.25u", "b": 0}, 0.625, termination_row, rotation=1)
    for side, track in ((-1, lop), (1, lon)):
        drawing.box(METAL1, side * 0.755, 3.1, side * 2.3, 4.1)
        left, right = ordered(side * 1.3, side * 2.3)
        drawing.stack(METAL1, METAL4, left, 3.1, right, 4.1)
        drop_to_track(drawing, side * 1.8, 1.0, 3.6, track)
    for x, track in ((-30.0, lop), (30.0, lon)):
        lower, upper = resistor(drawing, x, 3.0, 1.0, 11.0)
        stub(drawing, x, 0.9, lower, vblo)
        landing = resistor_top_stack(drawing, x, upper)
        drop_to_track(drawing, x, 1.0, landing - 0.5, track)

    # STAGE 1
    tail(drawing, TAIL1_FINGERS, tail1_row, vbn_lower, ties1, emitter1)
    hbt(drawing, pair[0], pair1_row, c1n, lop, emitter1)  # Q1
    hbt(drawing, pair[1], pair1_row, c1p, lon, emitter1)  # Q2
    for x in dummies:
        dummy(drawing, x, pair1_row, ties1)
    for x, collector in ((pair[0], c1n), (pair[1], c1p)):
        lower, upper = resistor(drawing, x, load1_row, 4.0, 2.8)
        stub(drawing, x, 1.0, lower, collector)
        stub(drawing, x, 1.5, upper, cm1)
    lower, upper = resistor(drawing, 0.0, common_row, 4.0, 2.0)
    stub(drawing, 0.0, 1.5, lower, cm1)
    stub(drawing, 0.0, 1.5, upper, vcc_lower)

    # STAGE 2
    # Each side keeps its polarity upwards: LOP, C1N, C2P and LOQP on the left.
    tail(drawing, TAIL2_FINGERS, tail2_row, vbn_upper, ties2, emitter2)
    for x, lower_track, upper_track in ((-10.0, c1n, base2n), (10.0, c1p, base2p)):
        drawing.stack(METAL3, METAL4, x - 0.5, lower_track.bottom, x + 0.5, lower_track.top)
        drop_to_track(drawing, x, 1.0, lower_track.top - 0.5, upper_track)
    hbt(drawing, pair[0], pair2_row, c2p, base2n, emitter2)  # Q4
    hbt(drawing, pair[1], pair2_row, c2n, base2p, emitter2)  # Q3
    for x in dummies:
        dummy(drawing, x, pair2_row, ties2)
    for x, collector in ((pair[0], c2p), (pair[1], c2n)):
        lower, upper = resistor(drawing, x, load2_row, 4.0, 2.0)
        stub(drawing, x, 1.0, lower, collector)
        stub(drawing, x, 1.5, upper, vcc)

    # SUPPLY AND BIAS LINKS
    drawing.stack(METAL3, METAL4, -53.5, vbn_lower.bottom, -52.5, vbn_lower.top)
    drop_to_track(drawing, -53.0, 1.0, vbn_lower.top - 0.5, vbn_upper)
    drawing.stack(METAL3, METAL4, -56.0, vcc_lower.bottom, -55.0, vcc_lower.top)
    drop_to_track(drawing, -55.5, 1.0, vcc_lower.top - 0.5, vcc)

    # COUPLING CAPACITORS
    # Bottom plates take the stage 2 collectors from below. Each top plate leaves on
    # TopMetal1 into the gap between the two, where a via stack brings it down to Metal3.
    pad_low = cap_row + 49.5
    pad_high = cap_row + 51.5
    for side, collector in ((-1, c2p), (1, c2n)):
        inner = side * CAP_GAP
        drawing.place("cmim", {"w": f"{CAP_SIZE:g}u", "l": f"{CAP_SIZE:g}u"},
                      inner - CAP_SIZE if side < 0 else inner, cap_row)
        x = side * 10.0
        drawing.box(METAL5, x - 0.6, cap_row - 2.2, x + 0.6, cap_row - 0.5)
        drawing.stack(METAL4, METAL5, x - 0.6, cap_row - 2.2, x + 0.6, cap_row - 1.2)
        drawing.stack(METAL3, METAL4, x - 0.5, collector.bottom, x + 0.5, collector.top)
        drop(drawing, x, 1.0, collector.top - 0.5, cap_row - 1.7)

        pad_inner, pad_outer = side * 2.16, side * 3.8
        drawing.box(TOPMETAL1, side * 6.0, pad_low, pad_inner, pad_high)
        drawing.box(TOPVIA1, side * 2.77, pad_low + 0.79, side * 3.19, pad_high - 0.79)
        left, right = ordered(pad_outer, pad_inner)
        drawing.stack(METAL3, METAL5, left, pad_low, right, pad_high)
        drawing.box(METAL3, pad_inner, pad_low, side * 0.4, pad_high)
        drawing.box(METAL3, side * 1.4, pad_low, side * 0.4, top)

    # OUTPUT BIAS
    # 2 kohm from VBQ to each quad base, in the gap between the capacitors.
    drawing.box(METAL3, -0.5, vbq.bottom, 0.5, cap_row + 40.07)
    drawing.box(METAL3, -3.0, cap_row + 39.07, 3.0, cap_row + 40.07)
    for side in (-1, 1):
        x = side * 2.5
        lower, upper = resistor(drawing, x, cap_row + 41.5, 1.0, 7.4)
        drawing.box(METAL1, x - 0.5, cap_row + 39.07, x + 0.5, lower)
        drawing.stack(METAL1, METAL3, x - 0.5, cap_row + 39.07, x + 0.5, cap_row + 40.07)
        drawing.box(METAL1, x - 0.5, upper, x + 0.5, pad_low + 1.0)
        drawing.stack(METAL1, METAL3, x - 0.5, pad_low, x + 0.5, pad_low + 1.0)

    # PORTS
    for track in (vblo, vbn_lower, lop, vcc, vbq):
        drawing.port(track.net, METAL3, -edge, track.bottom, -edge + 1.0, track.top)
    drawing.port("LON", METAL3, edge - 1.0, lon.bottom, edge, lon.top)
    drawing.port("LOQP", METAL3, -1.4, top - 1.0, -0.4, top)
    drawing.port("LOQN", METAL3, 0.4, top - 1.0, 1.4, top)
    drawing.port("VSS", METAL1, -TIE_EDGE, bottom_ties + 0.1, -TIE_EDGE + 4.0, bottom_ties + 0.9)
    return drawing


if __name__ == "__main__":
    sys.exit(main(build, "lo_limiter"))
