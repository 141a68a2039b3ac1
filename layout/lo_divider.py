import klayout.db as db

import kit

GDS, PNG = kit.paths("lo_divider")

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
NWELL, PSD = (31, 0), (14, 0)

# DEVICES (w, l in um), as in circuits/lo_divider.sp
CLOCK_N, CLOCK_P = (2.25, 0.13), (4.5, 0.13)
BUFFER_N, BUFFER_P = (1.8, 0.13), (4.1, 0.13)
PASS_N, PASS_P = (1.35, 0.13), (4.5, 0.13)
KEEPER_N, KEEPER_P = (0.3, 0.4), (0.9, 0.4)
DRIVER_N, DRIVER_P = (2.25, 0.13), (5.7, 0.13)
NAND_N = (3.3, 0.13)
NAND_A_P, NAND_B_P = (2.2, 0.13), (4.2, 0.18)
INVERTER_N, INVERTER_P = (1.6, 0.13), (3.4, 0.18)
PULLUP = (3.2, 0.7)


def finger(size, fingers=2):
    return size[0] / fingers, size[1]


# The clock inverters, the latch output drivers and the phase gates' output pMOS are drawn
# in two fingers with the drain between them. That halves the drain on CK, CKB and the
# latch outputs, and the row height no longer follows the output pMOS.
ALL_N = (finger(CLOCK_N), BUFFER_N, PASS_N, KEEPER_N, finger(DRIVER_N), NAND_N, INVERTER_N)
ALL_P = (finger(CLOCK_P), BUFFER_P, PASS_P, KEEPER_P, finger(DRIVER_P), NAND_A_P, NAND_B_P,
         finger(INVERTER_P))

# ROW (um)
# Every cell has the VSS rail at y = 0, its nMOS tops at N_TOP and its pMOS bottoms at
# P_BOTTOM. The gap between them holds the shared gates, the drain joins and two lanes of
# Metal1, LOW and HIGH. A gate driven by a clock or by a phase gate's B input is contacted
# beyond its device, away from the gap.
N_TOP = 0.5 + 0.35 + max(w for w, _ in ALL_N)
P_BOTTOM = N_TOP + 0.92
LOW, HIGH, MIDDLE = N_TOP + 0.26, P_BOTTOM - 0.26, (N_TOP + P_BOTTOM) / 2
# The CKB contacts 0.35 um above the pass gates' pMOS set the row's height when those
# pMOS are the tallest.
ROW = P_BOTTOM + max(max(w for w, _ in ALL_P), PASS_P[0] + 0.35) + 1.0
LINE = 0.2               # Metal2 to Metal5 lines

# Lines between the cells, 0.85 um apart in Metal5 and Metal4 by turns, so that lines of
# one layer are 1.7 um apart. The latch outputs lie nearest the ports' height. No net runs
# beside its complement.
GLOBAL = {"CK": (METAL5, 1.4), "IL": (METAL4, 2.25), "QL": (METAL5, 3.1), "ILB": (METAL4, 3.95),
          "QLB": (METAL5, 4.8), "CKB": (METAL4, 5.65), "I": (METAL5, 6.5), "Q": (METAL4, 7.35),
          "IB": (METAL5, 8.2), "QB": (METAL4, 9.05)}

# Extra length (um) on the lines that extract light. Stubs, crossings and neighbours still
# differ from net to net after the group lengths are equalized, and these bring Magic's
# totals within 0.1 fF inside each group. Retune them after any change to the row or the lines.
TRIM = {"CKB": 7.49, "IL": 0.99, "ILB": 2.93, "QLB": 3.93, "I": 3.01, "IB": 0.68, "QB": 2.79}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(cell, name, x, y, rotation=0, **params):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, x, y))


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(cell, layer, x, y, half=0.145):
    box(cell, layer, x - half, y - half, x + half, y + half)


def line(cell, layer, x1, y1, x2, y2):
    # A minimum-width line through cuts at both ends, at least 0.72 um long for the area
    # rules. Metal3 runs vertically and the other layers horizontally.
    half = LINE / 2
    if layer == METAL3:
        low, high = sorted((y1, y2))
        grow = max(0.0, 0.43 - (high - low)) / 2
        box(cell, layer, x1 - half, low - 0.145 - grow, x1 + half, high + 0.145 + grow)
    else:
        low, high = sorted((x1, x2))
        grow = max(0.0, 0.43 - (high - low)) / 2
        box(cell, layer, low - 0.145 - grow, y1 - half, high + 0.145 + grow, y1 + half)


def stack(cell, x, y, top=METAL2):
    # Metal1 pad up to a Via2 (or only a Via1) at one point
    pad(cell, METAL1, x, y, 0.155)
    cut(cell, VIA1, x, y)
    box(cell, METAL2, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    if top == METAL3:
        cut(cell, VIA2, x, y)


class Cell:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.p_edges = []

    # devices
    def nmos(self, x, size, fingers=1):
        w, l = size
        pcell(self.cell, "nmos", x, N_TOP - w / fingers, model="sg13_lv_nmos", w=f"{w}u", l=f"{l}u",
              ng=str(fingers))

    def pmos(self, x, size, fingers=1):
        w, l = size
        pcell(self.cell, "pmos", x, P_BOTTOM, model="sg13_lv_pmos", w=f"{w}u", l=f"{l}u", ng=str(fingers))
        self.p_edges.append((x, x + 0.68 + l + (fingers - 1) * (0.38 + l), w / fingers))

    # source and drain strips: left at x + 0.15, then every 0.38 + l
    def to_vss(self, x, size):
        box(self.cell, METAL1, x - 0.08, 0.0, x + 0.08, N_TOP - size[0])

    def to_vdd(self, x, size):
        box(self.cell, METAL1, x - 0.08, P_BOTTOM + size[0], x + 0.08, ROW)

    def join(self, x):
        box(self.cell, METAL1, x - 0.08, N_TOP, x + 0.08, P_BOTTOM)

    # gates
    def shared_gate(self, x, length):
        box(self.cell, POLY, x + 0.34, N_TOP, x + 0.34 + length, P_BOTTOM)

    def contact(self, x, y, poly_left, poly_right, metal=(0.13, 0.08)):
        # poly contact at (x, y), its poly reaching the gate between poly_left and poly_right
        box(self.cell, POLY, min(x - 0.15, poly_left), y - 0.15, max(x + 0.15, poly_right), y + 0.15)
        pad(self.cell, CONT, x, y, 0.08)
        box(self.cell, METAL1, x - metal[0], y - metal[1], x + metal[0], y + metal[1])

    def lane(self, y, x1, x2):
        box(self.cell, METAL1, x1, y - 0.08, x2, y + 0.08)

    def finish(self, width, nwell_right=None):
        # One pSD from pMOS to pMOS and out to the cell edges, because neighbouring implants
        # are closer than pSD.b allows. The phase gate keeps its rhigh side clear.
        self.width = width
        self.p_edges.sort()
        edges = [(None, -0.18, self.p_edges[0][2]), *self.p_edges]
        if nwell_right is None:
            edges.append((width + 0.18, None, self.p_edges[-1][2]))
        for (_, right, w1), (left, _, w2) in zip(edges, edges[1:]):
            box(self.cell, PSD, right + 0.18, P_BOTTOM - 0.3, left - 0.18, P_BOTTOM + min(w1, w2) + 0.3)

        # rails, substrate and well taps
        box(self.cell, METAL1, 0, -0.45, width, 0.45)
        box(self.cell, METAL1, 0, ROW - 0.45, width, ROW + 0.45)
        pcell(self.cell, "ptap1", 0.2, -0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        pcell(self.cell, "ntap1", 0.2, ROW - 0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        box(self.cell, NWELL, 0, P_BOTTOM - 0.31, width if nwell_right is None else nwell_right, ROW + 0.74)
        return self


# INVERTER
# Clock inverter and output buffer. The input is contacted in the gap above the left
# source, the output is the drain join. A second finger adds a source on the right.
def inverter(name, nmos, pmos, fingers=1):
    block = Cell(name)
    x = 0.3
    step = 0.51
    block.nmos(x, nmos, fingers)
    block.pmos(x, pmos, fingers)
    for source in range(0, fingers + 1, 2):
        block.to_vss(x + 0.15 + source * step, finger(nmos, fingers))
        block.to_vdd(x + 0.15 + source * step, finger(pmos, fingers))
    for gate in range(fingers):
        block.shared_gate(x + gate * step, 0.13)
    block.join(x + 0.66)
    block.contact(x + 0.15, MIDDLE, x + 0.34, x + 0.47 + (fingers - 1) * step)
    stack(block.cell, x + 0.15, MIDDLE, METAL3)
    stack(block.cell, x + 0.66, MIDDLE, METAL3)
    block.ports = {"A": (x + 0.15, MIDDLE), "Y": (x + 0.66, MIDDLE)}
    return block.finish(x + 0.81 + (fingers - 1) * step + 0.3)


# LATCH
# Six columns, the SB half mirroring the S half: output driver, pass gate and keeper. The
# two keepers share their source diffusion in the middle. S runs in the LOW lane from the
# SB keeper's gate to the QB driver's gate and SB in the HIGH lane, so the cross-coupled
# pair needs no second metal. The pass gates' D inputs join in Metal2 across
# the gap. CK and CKB feed the pass gates from Metal2 lanes below the nMOS and above the pMOS.
def latch():
    block = Cell("lo_divider_latch")
    pitch = 0.81 + 0.21
    driver = 0.81 + 0.51
    x1 = 0.3
    x2 = x1 + driver + 0.21
    x3 = x2 + pitch
    x4 = x3 + 0.38 + KEEPER_N[1]
    x5 = x4 + 0.68 + KEEPER_N[1] + 0.21
    x6 = x5 + pitch
    keeper = KEEPER_N[1]

    # output drivers
    for x in (x1, x6):
        block.nmos(x, DRIVER_N, 2)
        block.pmos(x, DRIVER_P, 2)
        for source in (x + 0.15, x + 1.17):
            block.to_vss(source, finger(DRIVER_N))
            block.to_vdd(source, finger(DRIVER_P))
        for gate in (x, x + 0.51):
            block.shared_gate(gate, 0.13)
        block.join(x + 0.66)
        stack(block.cell, x + 0.66, MIDDLE, METAL3)
    block.contact(x1 + 1.17, HIGH, x1 + 0.34, x1 + 0.98)
    block.contact(x6 + 0.15, LOW, x6 + 0.34, x6 + 0.98)

    # pass gates
    ck_y = N_TOP - PASS_N[0] - 0.35
    ckb_y = P_BOTTOM + PASS_P[0] + 0.35
    for x, data, node in ((x2, x2 + 0.15, x2 + 0.66), (x5, x5 + 0.66, x5 + 0.15)):
        block.nmos(x, PASS_N)
        block.pmos(x, PASS_P)
        block.join(node)
        stack(block.cell, data, N_TOP - 0.2)
        stack(block.cell, data, P_BOTTOM + 0.2)
        box(block.cell, METAL2, data - 0.1, N_TOP - 0.345, data + 0.1, P_BOTTOM + 0.345)
        cut(block.cell, VIA2, data, MIDDLE)
        for y, edge in ((ck_y, N_TOP - PASS_N[0]), (ckb_y, P_BOTTOM + PASS_P[0])):
            box(block.cell, POLY, x + 0.34, edge, x + 0.47, y)
            block.contact(x + 0.405, y, x + 0.34, x + 0.47, metal=(0.155, 0.155))
            cut(block.cell, VIA1, x + 0.405, y)
    centre = x4 + 0.15
    line(block.cell, METAL2, x2 + 0.405, ck_y, x5 + 0.405, ck_y)
    line(block.cell, METAL2, x2 + 0.405, ckb_y, x5 + 0.405, ckb_y)
    for x, y in ((centre - 0.25, ck_y), (centre + 0.25, ckb_y)):
        cut(block.cell, VIA2, x, y)

    # keepers on one source diffusion
    for x in (x3, x4):
        block.nmos(x, KEEPER_N)
        block.pmos(x, KEEPER_P)
        block.shared_gate(x, keeper)
    block.to_vss(centre, KEEPER_N)
    block.to_vdd(centre, KEEPER_P)
    block.join(x3 + 0.15)
    block.join(x4 + 0.53 + keeper)
    block.contact(x3 + 0.34 + keeper / 2, LOW, x3 + 0.34, x3 + 0.34 + keeper)
    block.contact(x4 + 0.34 + keeper / 2, HIGH, x4 + 0.34, x4 + 0.34 + keeper)

    # storage nodes
    block.lane(LOW, x3 + 0.34 + keeper / 2 - 0.13, x6 + 0.28)
    block.lane(HIGH, x1 + 1.04, x4 + 0.34 + keeper / 2 + 0.13)

    block.ports = {"Q": (x1 + 0.66, MIDDLE), "QB": (x6 + 0.66, MIDDLE),
                   "DB": (x2 + 0.15, MIDDLE), "D": (x5 + 0.66, MIDDLE),
                   "CK": (centre - 0.25, ck_y), "CKB": (centre + 0.25, ckb_y),
                   "S": (x5 + 0.15, LOW), "SB": (x2 + 0.66, HIGH)}
    return block.finish(x6 + driver + 0.3)


# PHASE GATE
# The NAND's two nMOS share MID, and its pMOS drains meet the nMOS drain on one line. The
# B gate turns across that line in poly and is contacted above its pMOS. YB reaches the
# inverter's gate in the HIGH lane. The rhigh lies beside the inverter, PULLUP reaching its
# upper head through the gap and Y its lower head from the nMOS drain.
def and2():
    block = Cell("lo_divider_and2")
    xa = 0.3
    xb = xa + 0.51
    xp = xa + 1.02
    b_poly = xp + 0.34

    # NAND
    block.nmos(xa, NAND_N)
    block.nmos(xb, NAND_N)
    block.pmos(xa, NAND_A_P)
    block.pmos(xp, NAND_B_P)
    block.to_vss(xa + 0.15, NAND_N)
    block.to_vdd(xa + 0.15, NAND_A_P)
    block.to_vdd(xp + 0.53 + NAND_B_P[1], NAND_B_P)
    block.shared_gate(xa, 0.13)
    yb = xb + 0.66
    block.join(yb)
    box(block.cell, METAL1, xa + 0.58, P_BOTTOM + 0.05, yb + 0.08, P_BOTTOM + 0.35)
    box(block.cell, POLY, xb + 0.34, N_TOP, xb + 0.47, LOW + 0.065)
    box(block.cell, POLY, xb + 0.34, LOW - 0.065, b_poly + NAND_B_P[1], LOW + 0.065)
    box(block.cell, POLY, b_poly, LOW - 0.065, b_poly + NAND_B_P[1], P_BOTTOM)
    block.contact(xa + 0.15, MIDDLE, xa + 0.34, xa + 0.47)
    stack(block.cell, xa + 0.15, MIDDLE, METAL3)
    b_y = P_BOTTOM + NAND_B_P[0] + 0.35
    b_x = xp + 0.15
    box(block.cell, POLY, b_poly, P_BOTTOM + NAND_B_P[0], b_poly + NAND_B_P[1], b_y)
    block.contact(b_x, b_y, b_poly, b_poly + NAND_B_P[1], metal=(0.155, 0.155))
    cut(block.cell, VIA1, b_x, b_y)
    box(block.cell, METAL2, b_x - 0.145, b_y - 0.25, b_x + 0.145, b_y + 0.25)
    cut(block.cell, VIA2, b_x, b_y)

    # output inverter
    xi = xp + 0.68 + NAND_B_P[1] + 0.21
    step = 0.38 + INVERTER_P[1]
    block.nmos(xi, INVERTER_N)
    block.pmos(xi, INVERTER_P, 2)
    block.to_vss(xi + 0.15, INVERTER_N)
    for source in (xi + 0.15, xi + 0.15 + 2 * step):
        block.to_vdd(source, finger(INVERTER_P))
    block.shared_gate(xi, 0.13)
    block.contact(xi + 0.15, HIGH, xi + 0.34, xi + 0.34 + step + INVERTER_P[1])
    block.lane(HIGH, yb - 0.08, xi + 0.28)

    # pull-up resistor
    w, l = PULLUP
    nwell_right = xi + 0.68 + INVERTER_P[1] + step + 0.31
    xr = nwell_right + 0.5
    yr = MIDDLE - 0.28 - l
    pcell(block.cell, "rhigh", xr, yr, w=f"{w}u", l=f"{l}u", b="0")
    pullup_x = xi + 0.15 + step
    y_x = xi + 0.53 + INVERTER_N[1]
    box(block.cell, METAL1, pullup_x - 0.08, MIDDLE - 0.13, pullup_x + 0.08, P_BOTTOM)
    box(block.cell, METAL1, pullup_x - 0.08, MIDDLE - 0.13, xr + 0.1, MIDDLE + 0.13)
    box(block.cell, METAL1, y_x - 0.08, yr - 0.41, xr + 0.1, yr - 0.15)
    stack(block.cell, y_x, yr - 0.28 - 0.6, METAL3)
    box(block.cell, METAL1, y_x - 0.08, yr - 0.28 - 0.6, y_x + 0.08, yr - 0.28)

    block.ports = {"A": (xa + 0.15, MIDDLE), "B": (b_x, b_y), "Y": (y_x, yr - 0.88)}
    return block.finish(xr + w + 0.6, nwell_right)


CLOCK = inverter("lo_divider_clock_inv", CLOCK_N, CLOCK_P, 2)
BUFFER = inverter("lo_divider_inv", BUFFER_N, BUFFER_P)
LATCH = latch()
GATE = and2()

# TOP
# One row. The four buffers sit together right of the latches, so that their inputs and
# outputs have alike stubs and neighbours. The clocks enter at the bottom edge and the
# phases leave at the top edge.
top = layout.create_cell("lo_divider")
row = [
    ("XCLKN", CLOCK, {"A": "CLKN", "Y": "CK"}),
    ("XCLKP", CLOCK, {"A": "CLKP", "Y": "CKB"}),
    ("XLATCH_Q", LATCH, {"D": "IL", "DB": "ILB", "CK": "CKB", "CKB": "CK", "Q": "QL", "QB": "QLB"}),
    ("XLATCH_I", LATCH, {"D": "QLB", "DB": "QL", "CK": "CK", "CKB": "CKB", "Q": "IL", "QB": "ILB"}),
    ("XBUF_I", BUFFER, {"A": "ILB", "Y": "I"}),
    ("XBUF_IB", BUFFER, {"A": "IL", "Y": "IB"}),
    ("XBUF_Q", BUFFER, {"A": "QLB", "Y": "Q"}),
    ("XBUF_QB", BUFFER, {"A": "QL", "Y": "QB"}),
    ("XAND_PH0", GATE, {"A": "I", "B": "QB", "Y": "PH0"}),
    ("XAND_PH270", GATE, {"A": "QB", "B": "IB", "Y": "PH270"}),
    ("XAND_PH90", GATE, {"A": "Q", "B": "I", "Y": "PH90"}),
    ("XAND_PH180", GATE, {"A": "IB", "B": "Q", "Y": "PH180"}),
]

x = 0.0
taps = {net: [] for net in GLOBAL}
places = {}
for name, block, nets in row:
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DCplxTrans(1, 0, False, x, 0)))
    places[name] = x
    for port, net in nets.items():
        port_x, port_y = block.ports[port]
        if net in GLOBAL:
            taps[net].append(x + port_x)
            line(top, METAL3, x + port_x, port_y, x + port_x, GLOBAL[net][1])
        else:
            edge = ROW + 0.3 if net.startswith("PH") else -0.3
            line(top, METAL3, x + port_x, port_y, x + port_x, edge)
            label(top, METAL3, net, x + port_x, edge)
    x += block.width

# GLOBAL WIRING
# The lines of each group (CK and CKB, the latch outputs, the buffer outputs) are drawn
# equally long, as long as the group's longest, so that every pass gate and every phase
# gate input sees the same wire. A short line is lengthened inside its group's span.
lines = {}
for group in (("CK", "CKB"), ("I", "IB", "Q", "QB"), ("IL", "ILB", "QL", "QLB")):
    length = max(max(taps[net]) - min(taps[net]) for net in group)
    right_end = max(max(taps[net]) for net in group)
    for net in group:
        left = min(min(taps[net]), right_end - length)
        lines[net] = (left, left + length)

for net, extra in TRIM.items():
    left, right = lines[net]
    end = min(right + extra, top.dbbox().right - 0.4)
    lines[net] = (min(left, end - (right - left) - extra), end)

for net, xs in taps.items():
    layer, y = GLOBAL[net]
    left, right = lines[net]
    line(top, layer, left, y, right, y)
    for stub_x in xs:
        cut(top, VIA3, stub_x, y)
        if layer == METAL5:
            pad(top, METAL4, stub_x, y, 0.19)
            cut(top, VIA4, stub_x, y)
for net in ("I", "IB", "Q", "QB"):
    label(top, GLOBAL[net][0], net, lines[net][0] + 0.2, GLOBAL[net][1])

# LABELS
label(top, METAL1, "VSS", 0.5, 0.0)
label(top, METAL1, "VDD", 0.5, ROW)
for name in ("XLATCH_I", "XLATCH_Q"):
    for net in ("S", "SB"):
        node_x, node_y = LATCH.ports[net]
        label(top, METAL1, f"{name}.{net}".lower(), places[name] + node_x, node_y)

# GDS AND PICTURE
frame = top.dbbox().enlarged(2.0, 1.0)
kit.write(layout, GDS, PNG, 1000, int(1000 * frame.height() / frame.width()), frame)
