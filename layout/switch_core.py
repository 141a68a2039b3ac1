import klayout.db as db

import kit

GDS, PNG = kit.paths("switch_core")

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
NWELL = (31, 0)
METAL3, METAL4, METAL5, TOPMETAL1 = (30, 0), (50, 0), (67, 0), (126, 0)
TOPMETAL2 = (134, 0)

# PITCHES AND LEVELS (um)
# Column frame: x from the column's left edge, y from the strip centre towards the caps.
COLUMN = 80.0            # column pitch, one phase per column
CAP_Y = 29.1             # lower edge of the path-capacitor MIM
TAB = (4.0, 11.0)        # Metal5 tab from each bottom plate into the strip
SWITCH_X = 14.0          # left active edge of every switch
BOTTOM_PLATE_SWITCH = (26.0, 13)  # nmos width and fingers, as in the schematic
READOUT_SWITCH = (20.0, 10)
READOUT_Y = 21.1         # lower active edge of the readout switch
# Each Q line lies one track further out than its I twin, because the readout slip
# fault needs all four tracks in each half.
GATE_TRACKS = {0: 4.95, 270: 7.45, 180: 9.95, 90: 12.45}  # Metal3 centres by phase
GATE_WIDTH = 1.2         # Metal3 gate lines, 2.5 um from the next track
BB_TRACKS = (15.2, 17.2)     # Metal4 centres of the two baseband lines of each half
VSS_BAR = 23.9           # lower edge of the substrate bar under the caps
BLEED_Y = 26.1           # lower edge of the rhigh body
FINGER = 0.51            # source/drain pitch of the kit's nmos at l = 0.13 um

# GATE CHANNEL
# The gate lines leave through a channel on the centre line to the lower edge, where
# the LO path is placed. The rows are mirror images, so either edge gives the same
# wiring, and the upper edge stays free for the RF feed.
CHANNEL = 14.0           # distance of each half from the centre line
CHANNEL_LINES = (4.5, 9.0)  # TopMetal2 centres of the inner and outer gate line of a half
CHANNEL_WALL = 13.5      # TopMetal2 VSS walls, with a VSS shield on the centre line
CHANNEL_TOP = 16.5       # riser via stacks, below the strip centre
EDGE = CAP_Y + 73.6      # upper and lower edges of the core

# TUNING BANK
# Sizes of one half bit (bits 0 to 3), as in the schematic.
BANK_CAP = (7.07, 10.0, 14.14, 20.0)     # MIM side
BANK_SWITCH = ((6.0, 3), (12.0, 6), (24.0, 12), (48.0, 24))  # nmos width and fingers
PULL_UP = (0.5, 40.0)    # rhigh width and length
INVERTER = (1.0, 0.5)    # pmos and nmos width
BANK_EDGE = -157.7       # inner edge of the bank plates, beside the outer path capacitor
BANK_FLOOR = 78.6        # lowest plate edge, above the readout capacitor
BUS_TRACKS = {"VDD": 0.0, "TUNE0": 3.28, "TUNE1": -3.28, "TUNE2": 6.56, "TUNE3": -6.56}  # TopMetal1 centres
INVERTED_TRACKS = (2.2, 2.65, -2.2, -2.65)  # Metal4 centres of TUNEB0 to TUNEB3
INVERTED_TAPS = (2.2, 3.3, -2.2, -3.3)  # via stacks on the TUNEB risers, clear of the inner track


def bank_slices():
    # One slice per bit, the largest next to the path capacitors: its left edge and
    # the width of its Metal5 plate.
    slices, right = {}, BANK_EDGE
    for bit in reversed(range(len(BANK_CAP))):
        width = BANK_CAP[bit] + 1.2
        slices[bit] = (right - width, width)
        right -= width + 0.6
    return slices


SLICES = bank_slices()
HALVES = ((0, 180, "BBIP", "BBIN"), (270, 90, "BBQN", "BBQP"))  # outer and inner column of each


def gate_risers():
    # The outer column's phase takes the inner channel line.
    return {phase: CHANNEL - CHANNEL_LINES[index] for names in HALVES for index, phase in enumerate(names[:2])}


def gate_line_starts():
    # Each line starts past its farthest gate tap (the bottom-plate switch of the outer
    # column, or its readout switches), and the shorter ones start further out, so that
    # the four lines have the same length from the channel.
    taps = {names[0]: -2 * COLUMN + 19.0 for names in HALVES}
    taps.update({names[1]: -2 * COLUMN + 15.0 for names in HALVES})

    def length(phase, start):
        return 2 * (RISERS[phase] - start) + GATE_TRACKS[phase] + CHANNEL_TOP

    longest = max(length(phase, tap - 0.5) for phase, tap in taps.items())
    return {phase: round(RISERS[phase] - (longest - GATE_TRACKS[phase] - CHANNEL_TOP) / 2, 3) for phase in taps}


RISERS = gate_risers()
LINE_STARTS = gate_line_starts()
BANK_TOP = max(CAP_Y + 73.6, BANK_FLOOR + max(BANK_CAP) + 1.2)  # upper edge of every plate

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("switch_core")


def box(frame, layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(frame * db.DBox(x1, y1, x2, y2))


def pcell(frame, name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    place = frame * db.DCplxTrans(1, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), place))


def stack(frame, bottom, top_layer, x, y, n=2, top_vias=2):
    pcell(frame, "via_stack", x, y, b_layer=bottom, t_layer=top_layer,
          vn_columns=n, vn_rows=n, vt1_columns=top_vias, vt1_rows=top_vias)


def label(frame, layer, text, x, y):
    where = frame * db.DPoint(x, y)
    top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, where.x, where.y))


def via1(frame, x, y):
    box(frame, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(frame, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_bar(frame, x, fingers, y_edge, away=1):
    # Poly bar with a contact on every finger, from the finger ends at y_edge outwards
    # (away = -1 below the channel).
    def band(a, b):
        return sorted((y_edge + away * a, y_edge + away * b))

    x2 = x + 0.34 + FINGER * (fingers - 1) + 0.13
    box(frame, POLY, x + 0.24, band(0, 0.36)[0], x2 + 0.1, band(0, 0.36)[1])
    box(frame, METAL1, x + 0.24, band(0.05, 0.31)[0], x2 + 0.1, band(0.05, 0.31)[1])
    for finger in range(fingers):
        centre = x + 0.405 + FINGER * finger
        box(frame, CONT, centre - 0.08, band(0.10, 0.26)[0], centre + 0.08, band(0.10, 0.26)[1])


def strip_vias(frame, x, fingers, parity, y):
    # Via1 on every other source/drain strip, joined by a Metal2 bar.
    for strip in range(parity, fingers + 1, 2):
        via1(frame, x + 0.15 + FINGER * strip, y)
    box(frame, METAL2, x, y - 0.3, x + 0.15 + FINGER * fingers + 0.16, y + 0.3)


def ring_tap(frame, x, y, width, height):
    pcell(frame, "ptap1", x, y, w=f"{width:.2f}u", l=f"{height:.2f}u")


def ring_side(frame, x, y1, y2):
    # Stop the side taps short of the corners and join them in Metal1, because the
    # contacts of two abutting ptap1 cells come closer than Cnt.b allows.
    ring_tap(frame, x, y1 + 0.5, 1.0, y2 - y1 - 1.0)
    box(frame, METAL1, x + 0.08, y1 - 0.3, x + 0.92, y2 + 0.3)


def ring_right(fingers):
    return SWITCH_X + 0.9 + FINGER * fingers


# BOTTOM-PLATE SWITCH
# Drawn once per column across both sides: source (upper bar) on AP, drain (lower bar) on AN.
def bottom_plate_switch(frame):
    width, fingers = BOTTOM_PLATE_SWITCH
    pcell(frame, "nmos", SWITCH_X, -1.0, model="sg13_lv_nmos", w=f"{width}u", l="0.13u", ng=str(fingers))
    strip_vias(frame, SWITCH_X, fingers, 0, 0.6)
    strip_vias(frame, SWITCH_X, fingers, 1, -0.6)
    ring_side(frame, 12.4, -2.2, 2.2)
    ring_side(frame, ring_right(fingers), -2.2, 2.2)


# ONE SIDE OF A COLUMN
# Bottom plate, its readout switch and bleed, and the taps to the shared lines.
# The lower side is the same drawing mirrored about the strip centre.
def side(frame, sbp_gate, readout_gate, baseband):
    # sbp_gate and readout_gate are phases, baseband indexes BB_TRACKS
    sbp_fingers = BOTTOM_PLATE_SWITCH[1]
    readout_width, readout_fingers = READOUT_SWITCH
    readout_ring = ring_right(readout_fingers)
    pcell(frame, "cmim", 3.5, CAP_Y, model="cap_cmim", w="73u", l="73u")
    box(frame, METAL5, TAB[0], 0.79, TAB[1], CAP_Y)

    # bottom-plate switch gate and plate
    gate_bar(frame, SWITCH_X, sbp_fingers, 1.18)
    via1(frame, 19.0, 1.36)
    box(frame, METAL2, 18.8, 1.215, 19.2, GATE_TRACKS[sbp_gate])
    stack(frame, "Metal2", "Metal3", 19.0, GATE_TRACKS[sbp_gate])
    box(frame, METAL2, 6.9, 0.3, SWITCH_X + 0.1, 0.9)
    stack(frame, "Metal2", "Metal5", 7.5, 1.3, n=3)
    ring_tap(frame, 12.4, 2.2, ring_right(sbp_fingers) - 11.4, 1.0)
    box(frame, METAL1, readout_ring, 2.5, readout_ring + 1.0, READOUT_Y - 2.0)

    # readout switch
    pcell(frame, "nmos", SWITCH_X, READOUT_Y, model="sg13_lv_nmos", w=f"{readout_width}u", l="0.13u",
          ng=str(readout_fingers))
    strip_vias(frame, SWITCH_X, readout_fingers, 0, READOUT_Y + 1.45)
    strip_vias(frame, SWITCH_X, readout_fingers, 1, READOUT_Y + 0.55)
    gate_bar(frame, SWITCH_X, readout_fingers, READOUT_Y - 0.18, away=-1)
    box(frame, METAL2, 6.9, READOUT_Y + 1.15, SWITCH_X + 0.1, READOUT_Y + 1.75)
    stack(frame, "Metal2", "Metal5", 7.5, READOUT_Y + 1.45, n=3)
    ring_tap(frame, 12.4, READOUT_Y - 2.4, readout_ring - 11.4, 1.0)
    ring_side(frame, 12.4, READOUT_Y - 1.4, VSS_BAR)
    ring_side(frame, readout_ring, READOUT_Y - 1.4, VSS_BAR)
    ring_tap(frame, 0.5, VSS_BAR, 79.0, 1.0)

    # readout gate and drain to the shared lines
    via1(frame, 15.0, READOUT_Y - 0.36)
    box(frame, METAL2, 14.8, GATE_TRACKS[readout_gate], 15.2, READOUT_Y - 0.215)
    stack(frame, "Metal2", "Metal3", 15.0, GATE_TRACKS[readout_gate])
    drain = readout_ring - 1.55
    box(frame, METAL2, drain - 0.2, BB_TRACKS[baseband], drain + 0.2, READOUT_Y + 0.55)
    stack(frame, "Metal2", "Metal4", drain, BB_TRACKS[baseband])

    # bleed from the plate to the same baseband line
    pcell(frame, "rhigh", 74.5, BLEED_Y, rotation=90, w="0.5u", l="68u", b="0")
    box(frame, METAL1, 5.5, BLEED_Y + 0.02, 6.35, BLEED_Y + 0.48)
    stack(frame, "Metal1", "Metal5", 5.6, BLEED_Y + 0.25)
    via1(frame, 74.78, BLEED_Y + 0.25)
    box(frame, METAL2, 74.58, BB_TRACKS[baseband], 74.98, BLEED_Y + 0.395)
    stack(frame, "Metal2", "Metal4", 74.78, BB_TRACKS[baseband])


# COLUMN
def column(frame, phase, basebands):
    sbp_gate = phase
    readout_gate = (phase + 180) % 360
    bottom_plate_switch(frame)
    upper, lower = db.DCplxTrans(), db.DCplxTrans(db.DTrans.M0)
    for mirror, baseband, plate in ((upper, basebands[0], "AP"), (lower, basebands[1], "AN")):
        side(frame * mirror, sbp_gate, readout_gate, baseband)
        label(frame * mirror, METAL5, f"{plate}{phase}", 7.5, 10.0)


# HALF CORE
# The I half is drawn left of the centre line and the Q half is its mirror image,
# so every net of one half has a twin at the same place in the other.
def half(frame, names):
    phase_a, phase_b, bb_a, bb_b = names
    column(frame * db.DCplxTrans(1, 0, False, -2 * COLUMN, 0), phase_a, (1, 0))
    column(frame * db.DCplxTrans(1, 0, False, -COLUMN, 0), phase_b, (0, 1))
    upper = frame
    lower = frame * db.DCplxTrans(db.DTrans.M0)

    # gate lines of the two phases of this half, on both sides of the strip
    for phase in (phase_a, phase_b):
        y = GATE_TRACKS[phase]
        box(upper, METAL3, LINE_STARTS[phase], y - GATE_WIDTH / 2, RISERS[phase] + 0.6, y + GATE_WIDTH / 2)
        box(lower, METAL3, LINE_STARTS[phase], y - GATE_WIDTH / 2, RISERS[phase] + 0.6, y + GATE_WIDTH / 2)

    for side_frame, rf in ((upper, "RFP"), (lower, "RFN")):
        # baseband lines, equal in length for every node
        for y in BB_TRACKS:
            box(side_frame, METAL4, -169.5, y - 0.5, -4.8, y + 0.5)
        box(side_frame, METAL1, min(-214.0, SLICES[0][0]), VSS_BAR + 0.11, CHANNEL + 0.5, VSS_BAR + 0.89)

        # path-capacitor top plates
        box(side_frame, TOPMETAL1, -84.0, CAP_Y + 17.4, -76.0, CAP_Y + 55.4)
        label(side_frame, TOPMETAL1, rf, -120.0, CAP_Y + 36.4)

        # readout capacitor, bottom plate tied to the VSS bar
        pcell(side_frame, "cmim", -214.0, CAP_Y, model="cap_cmim", w="48.3u", l="48.3u")
        # The tap stands clear of the bank's risers, between the two largest bits.
        tap = SLICES[3][0] - 3.0
        box(side_frame, METAL5, tap - 5.0, VSS_BAR - 0.1, tap + 5.0, CAP_Y)
        stack(side_frame, "Metal1", "Metal5", tap, VSS_BAR + 0.5, n=3)

    # risers across the strip and gate lines down the channel, port at the mouth
    for phase in (phase_a, phase_b):
        x, y = RISERS[phase], GATE_TRACKS[phase]
        box(frame, METAL2, x - 0.5, -CHANNEL_TOP, x + 0.5, y)
        stack(upper, "Metal2", "Metal3", x, y, n=3)
        stack(lower, "Metal2", "Metal3", x, y, n=3)
        pcell(frame, "via_stack", x, -CHANNEL_TOP, b_layer="Metal2", t_layer="TopMetal2", vn_columns=3,
              vn_rows=10, vt1_columns=2, vt1_rows=5, vt2_columns=1, vt2_rows=4)
        box(frame, TOPMETAL2, x - 1.0, -EDGE, x + 1.0, -CHANNEL_TOP + 3.9)
        label(frame, TOPMETAL2, f"G{phase}", x, -EDGE + 1.0)

    # baseband lines joined and taken up to their readout capacitors
    for x, track, cap_frame, far_frame in ((-167.0, 0, upper, lower), (-169.0, 1, lower, upper)):
        stack(cap_frame, "Metal2", "Metal4", x, BB_TRACKS[track])
        stack(far_frame, "Metal2", "Metal4", x, BB_TRACKS[track])
        stack(cap_frame, "Metal2", "TopMetal1", x, VSS_BAR + 2.1)
        box(cap_frame, METAL2, x - 0.3, -BB_TRACKS[track], x + 0.3, VSS_BAR + 2.1)
        box(cap_frame, TOPMETAL1, x - 1.05, VSS_BAR + 1.05, x + 1.05, CAP_Y + 0.4)
    label(upper, METAL4, bb_a, -169.0, BB_TRACKS[0])
    label(upper, METAL4, bb_b, -169.0, BB_TRACKS[1])
    label(upper, METAL1, "VSS", -212.0, VSS_BAR + 0.5)


# HALF BIT
# Plate, switch and pull-up of one bit on one side, drawn in the bit's slice. The
# switch and the top of the pull-up lie under their own plate, and the pull-up runs
# down under the readout capacitor. Returns the levels where the gate and pull-up
# risers end.
def half_bit(frame, bit, left, width):
    side_length = BANK_CAP[bit]
    switch_width, fingers = BANK_SWITCH[bit]
    height = switch_width / fingers
    floor = BANK_TOP - width
    pcell(frame, "cmim", left + 0.6, BANK_TOP - 0.6 - side_length, model="cap_cmim",
          w=f"{side_length}u", l=f"{side_length}u")

    # switch over its own tap, drains into the plate
    x = left + 3.4
    y = floor + 2.4
    active = 0.3 + FINGER * fingers
    pcell(frame, "nmos", x, y, model="sg13_lv_nmos", w=f"{switch_width}u", l="0.13u", ng=str(fingers))
    ring_tap(frame, x - 0.5, floor + 0.8, active + 1.0, 1.0)
    for strip in range(0, fingers + 1, 2):
        box(frame, METAL1, x + 0.07 + FINGER * strip, floor + 1.6, x + 0.23 + FINGER * strip, y + 0.1)
    centre = y + height / 2
    strip_vias(frame, x, fingers, 1, centre)
    box(frame, METAL2, x, centre - 0.3, x + active + 1.15, centre + 0.3)
    stack(frame, "Metal2", "Metal5", x + active + 0.8, centre)

    # tap down to the VSS rail under the readout capacitor
    box(frame, METAL1, x - 0.4, CAP_Y + 47.6, x + 0.3, floor + 1.6)
    if -213.5 < x < -166.5:
        stack(frame, "Metal1", "Metal5", x - 0.05, CAP_Y + 47.9)

    # gate up to its riser
    edge = y + height + 0.18
    gate_bar(frame, x, fingers, edge)
    via1(frame, x + 0.6, edge + 0.18)
    gate = edge + 1.1
    box(frame, METAL2, x + 0.4, edge + 0.035, x + 0.8, gate)
    stack(frame, "Metal2", "Metal3", x + 0.6, gate)
    box(frame, METAL3, left + 0.7, gate - 0.3, x + 0.95, gate + 0.3)

    # pull-up from the plate down to the inverter's riser
    riser = left + 2.0
    resistor_width, length = PULL_UP
    pcell(frame, "rhigh", riser - resistor_width / 2, centre - 0.2 - length,
          w=f"{resistor_width}u", l=f"{length}u", b="0")
    via1(frame, riser, centre)
    box(frame, METAL2, riser - 0.2, centre - 0.3, x + 0.1, centre + 0.3)
    bottom = centre - length - 0.4
    via1(frame, riser, bottom)
    return gate, bottom


# BANK INVERTER
# pmos over nmos with one poly gate between them, input up to Metal3 and output on
# Metal2 to the left, x at the left edge of the actives and y at the strip centre
def inverter(frame, x, riser):
    pmos_width, nmos_width = INVERTER
    y = -1.1 - nmos_width
    pcell(frame, "nmos", x, y, model="sg13_lv_nmos", w=f"{nmos_width}u", l="0.13u", ng="1")
    pcell(frame, "pmos", x, 0.0, model="sg13_lv_pmos", w=f"{pmos_width}u", l="0.13u", ng="1")
    box(frame, NWELL, x - 0.31, -0.31, x + 1.24, pmos_width + 1.84)
    pcell(frame, "ntap1", x, pmos_width + 0.6, w="1.0u", l="1.0u")
    ring_tap(frame, x, y - 1.6, 1.0, 1.0)

    # gate and input
    box(frame, POLY, x + 0.24, -0.92, x + 0.57, -0.18)
    box(frame, CONT, x + 0.325, -0.63, x + 0.485, -0.47)
    box(frame, METAL1, x + 0.24, -0.70, x + 0.57, -0.40)
    box(frame, VIA1, x + 0.31, -0.645, x + 0.5, -0.455)
    box(frame, METAL2, x + 0.205, -0.75, x + 0.605, -0.35)
    box(frame, VIA2, x + 0.31, -0.645, x + 0.5, -0.455)

    # output
    box(frame, METAL1, x + 0.58, y, x + 1.25, y + nmos_width)
    box(frame, METAL1, x + 0.58, 0.0, x + 1.25, pmos_width)
    box(frame, METAL1, x + 0.9, y, x + 1.25, pmos_width)
    via1(frame, x + 1.075, pmos_width / 2)
    box(frame, METAL2, riser - 0.2, pmos_width / 2 - 0.2, x + 1.25, pmos_width / 2 + 0.2)

    # supplies, VSS to the lower substrate bar and VDD up to its bus track
    box(frame, METAL1, x + 0.07, y - 0.8, x + 0.23, y)
    box(frame, METAL1, x + 0.08, -VSS_BAR - 0.3, x + 0.92, y - 1.4)
    box(frame, METAL1, x + 0.07, pmos_width, x + 0.23, pmos_width + 0.8)
    box(frame, METAL1, x + 0.08, pmos_width + 0.8, x + 2.35, pmos_width + 1.4)
    box(frame, METAL1, x + 1.65, BUS_TRACKS["VDD"] - 0.35, x + 2.35, pmos_width + 1.4)
    stack(frame, "Metal1", "TopMetal1", x + 2.0, BUS_TRACKS["VDD"], top_vias=1)


# TUNING BANK
# Half of every bit at this end, on both sides of the strip. The TopMetal1 bus runs to
# the centre line and meets the bus of the other half there.
def bank(frame, end):
    upper = frame
    lower = frame * db.DCplxTrans(db.DTrans.M0)
    outer = SLICES[0][0]
    for bit, (left, width) in SLICES.items():
        for side_frame, side in ((upper, "P"), (lower, "N")):
            gate, bottom = half_bit(side_frame, bit, left, width)
            label(side_frame, METAL5, f"K{side}{bit}{end}", left + width / 2, BANK_TOP - width / 2)

        # TUNE riser from gate to gate, TUNEB riser from pull-up to pull-up
        box(frame, METAL3, left + 0.7, -gate, left + 1.1, gate)
        stack(frame, "Metal3", "TopMetal1", left + 0.9, BUS_TRACKS[f"TUNE{bit}"], top_vias=1)
        box(frame, METAL2, left + 1.8, -bottom - 0.2, left + 2.2, bottom + 0.2)
        stack(frame, "Metal2", "Metal4", left + 2.0, INVERTED_TAPS[bit])
        track, tap = sorted((INVERTED_TRACKS[bit], INVERTED_TAPS[bit]))
        box(frame, METAL4, left + 1.9, track - 0.1, left + 2.1, tap + 0.1)

    for name, y in BUS_TRACKS.items():
        box(frame, TOPMETAL1, outer, y - 0.82, CHANNEL, y + 0.82)
        label(frame, TOPMETAL1, name, -100.0, y)

    # A bit that stands beyond the readout capacitor reaches its plate, which is
    # VSS, through this rail.
    for side_frame in (upper, lower):
        box(side_frame, METAL1, outer + 3.0, CAP_Y + 47.6, SLICES[3][0] + 3.7, CAP_Y + 48.2)

    # top plates joined to the outer path capacitor's top plate
    for side_frame in (upper, lower):
        box(side_frame, TOPMETAL1, outer + 0.985, BANK_TOP - 2.625, -155.5, BANK_TOP - 0.985)
        if BANK_TOP > CAP_Y + 73.6:
            box(side_frame, TOPMETAL1, BANK_EDGE - 1.0, CAP_Y + 71.0, -155.5, BANK_TOP - 0.985)


I_FRAME = db.DCplxTrans(1, 0, False, -CHANNEL, 0)
Q_FRAME = db.DCplxTrans(1, 0, False, CHANNEL, 0) * db.DCplxTrans(db.DTrans.M90)
half(I_FRAME, HALVES[0])
half(Q_FRAME, HALVES[1])
bank(I_FRAME, "I")
bank(Q_FRAME, "Q")

# INVERTED PINS
# One inverter a bit, on the strip centre at the I end, where the bank has room for it.
# TUNEB is static and carries no RF, so the Q end loses nothing in matching.
for bit, (left, width) in SLICES.items():
    inverter(I_FRAME, left + 3.0, left + 2.0)
    box(I_FRAME, METAL3, left + 0.7, -0.75, left + 3.61, -0.35)
    y = INVERTED_TRACKS[bit]
    box(I_FRAME, METAL4, left + 2.0, y - 0.1, 2 * CHANNEL - left - 2.0, y + 0.1)
    label(I_FRAME, METAL4, f"TUNEB{bit}", -100.0, y)

# CHANNEL
# VSS lines on the centre line and at both walls, in both rows. Each gate line then has
# its own half's other line on one side and VSS on the other, and the plates beside the
# channel see the same wiring in both rows.
for mirror in (db.DCplxTrans(), db.DCplxTrans(db.DTrans.M0)):
    for x in (-CHANNEL_WALL, 0.0, CHANNEL_WALL):
        box(mirror, TOPMETAL2, x - 1.0, -EDGE, x + 1.0, -CHANNEL_TOP + 3.9)
        pcell(mirror, "via_stack", x, -VSS_BAR - 0.5, b_layer="Metal1", t_layer="TopMetal2",
              vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)

    # path-capacitor top plates joined across the channel
    box(mirror, TOPMETAL1, -CHANNEL - 4.0, CAP_Y + 33.4, CHANNEL + 4.0, CAP_Y + 39.4)

# GDS AND PICTURE
kit.write(layout, GDS, PNG, 1000, 460)
