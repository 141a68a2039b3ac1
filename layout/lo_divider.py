import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_divider.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/lo_divider_layout.png"

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
NWELL = (31, 0)

# ROW (um)
# Every cell is one row: VSS rail at y = 0, nMOS tops at N_TOP, a channel of Metal2
# tracks, pMOS bottoms at P_BOTTOM and the VDD rail at ROW. The nMOS side is deep
# enough for the phase gate's rhigh, which stands upright beside its inverter.
N_TOP = 4.5
TRACK_PITCH = 0.6
TRACKS = [N_TOP + 0.5 + TRACK_PITCH * k for k in range(5)]
P_BOTTOM = TRACKS[-1] + 0.5
ROW = P_BOTTOM + 5.8
LINE = 0.2               # Metal2 to Metal4 lines, minimum width to keep the coupling down
# Metal4 lines between the cells, the latch outputs over the nMOS and the clocks and
# buffer outputs over the pMOS. They are spread apart, and no net runs beside its complement.
GLOBAL = [1.0, 2.1, 3.2, 4.3, P_BOTTOM + 0.7, P_BOTTOM + 2.1, P_BOTTOM + 3.5, P_BOTTOM + 4.9]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pcell(cell, name, x, y, rotation=0, **params):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, x, y))


def line(cell, layer, x1, y1, x2, y2):
    # a minimum-width line through cuts at both ends
    half = LINE / 2
    if x1 == x2:
        box(cell, layer, x1 - half, min(y1, y2) - 0.145, x1 + half, max(y1, y2) + 0.145)
    else:
        box(cell, layer, min(x1, x2) - 0.145, y1 - half, max(x1, x2) + 0.145, y1 + half)


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(cell, layer, x, y, half=0.145):
    box(cell, layer, x - half, y - half, x + half, y + half)


class Block:
    # One row cell: its devices, the x of every tap on each channel track, and its port stubs.
    def __init__(self, name, tracks):
        self.cell = layout.create_cell(name)
        self.tracks = tracks
        self.taps = {net: [] for net in tracks}
        self.stubs = {}
        self.x = 0.3

    def y(self, net):
        return TRACKS[self.tracks[net]]

    def strip(self, x, net, end):
        # source/drain strip from the device edge to its rail or channel track
        if net == "VSS":
            box(self.cell, METAL1, x - 0.08, 0.4, x + 0.08, end)
        elif net == "VDD":
            box(self.cell, METAL1, x - 0.08, end, x + 0.08, ROW - 0.4)
        else:
            y = self.y(net)
            box(self.cell, METAL1, x - 0.08, min(end, y), x + 0.08, max(end, y))
            pad(self.cell, METAL1, x, y)
            # A 0.18 um pMOS puts its strip 50 nm off its nMOS twin's, which has the cut.
            if not any(abs(x - other) < 0.3 for other in self.taps[net]):
                cut(self.cell, VIA1, x, y)
                self.taps[net].append(x)

    def gate(self, x, length, net, y1, y2, contact_x):
        y = self.y(net)
        box(self.cell, POLY, x, min(y1, y2, y - 0.18), x + length, max(y1, y2, y + 0.18))
        box(self.cell, POLY, x, y - 0.18, contact_x + 0.18, y + 0.18)
        pad(self.cell, CONT, contact_x, y, 0.08)
        box(self.cell, METAL1, contact_x - 0.145, y - 0.175, contact_x + 0.145, y + 0.175)
        cut(self.cell, VIA1, contact_x, y)
        self.taps[net].append(contact_x)

    def column(self, nmos=None, pmos=None):
        # nmos and pmos are (w, l, left, gate, right); a shared gate is one poly line.
        x = self.x
        length = max(device[1] for device in (nmos, pmos) if device)
        contact_x = x + 0.74 + (length - 0.13) + 0.36
        if nmos:
            w, l, left, gate, right = nmos
            pcell(self.cell, "nmos", x, N_TOP - w, model="sg13_lv_nmos", w=f"{w}u", l=f"{l}u", ng="1")
            self.strip(x + 0.15, left, N_TOP - w)
            self.strip(x + 0.66 + (l - 0.13), right, N_TOP - w if right == "VSS" else N_TOP)
        if pmos:
            w, l, left, gate, right = pmos
            pcell(self.cell, "pmos", x, P_BOTTOM, model="sg13_lv_pmos", w=f"{w}u", l=f"{l}u", ng="1")
            self.strip(x + 0.15, left, P_BOTTOM + w if left == "VDD" else P_BOTTOM)
            self.strip(x + 0.66 + (l - 0.13), right, P_BOTTOM + w if right == "VDD" else P_BOTTOM)
        if nmos and pmos and nmos[3] == pmos[3]:
            self.gate(x + 0.34, min(nmos[1], pmos[1]), nmos[3], N_TOP, P_BOTTOM, contact_x)
            if nmos[1] != pmos[1]:
                wide = nmos if nmos[1] > pmos[1] else pmos
                edge = N_TOP if wide is nmos else P_BOTTOM
                self.gate(x + 0.34, wide[1], wide[3], edge, edge, contact_x)
        else:
            if nmos:
                self.gate(x + 0.34, nmos[1], nmos[3], N_TOP, N_TOP, contact_x)
            if pmos:
                self.gate(x + 0.34, pmos[1], pmos[3], P_BOTTOM, P_BOTTOM, contact_x)
        self.x = contact_x + 0.4

    def resistor(self, left, right):
        # rhigh turned upright, its heads as two strips
        x = self.x
        pcell(self.cell, "rhigh", x + 1.8, N_TOP - 3.2, rotation=90, w="3.2u", l="1.13u", b="0")
        self.strip(x + 0.39, left, N_TOP - 0.1)
        self.strip(x + 2.08, right, N_TOP - 0.1)
        self.x = x + 2.8

    def finish(self, stubs):
        # Port stubs in Metal3, each from a tap of its net (first or last) to its Metal4
        # line, or to the cell edge for a port of the block. Nets with one tap need no track.
        width = self.x + 0.1
        for net, end, which in stubs:
            x = self.taps[net][which]
            y = self.y(net)
            line(self.cell, METAL3, x, y, x, end)
            cut(self.cell, VIA2, x, y)
            self.taps[net].append(x)
            self.stubs[net] = x
        for net, xs in self.taps.items():
            if xs:
                # at least 0.72 um long for the Metal2 area rule
                y, middle = self.y(net), (min(xs) + max(xs)) / 2
                line(self.cell, METAL2, min(min(xs), middle - 0.215), y, max(max(xs), middle + 0.215), y)

        # rails, substrate and well taps
        box(self.cell, METAL1, 0, -0.45, width, 0.45)
        box(self.cell, METAL1, 0, ROW - 0.45, width, ROW + 0.45)
        pcell(self.cell, "ptap1", 0.2, -0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        pcell(self.cell, "ntap1", 0.2, ROW - 0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        box(self.cell, NWELL, 0, P_BOTTOM - 0.31, width, ROW + 0.74)
        self.width = width
        return self


LOWER, UPPER = GLOBAL[0], GLOBAL[-1]


# INVERTER
# Clock inverter and output buffer
def inverter(name, wn, wp, input_down=False):
    block = Block(name, {"A": 1, "Y": 3})
    block.column(nmos=(wn, 0.13, "VSS", "A", "Y"), pmos=(wp, 0.13, "VDD", "A", "Y"))
    return block.finish([("A", -0.35 if input_down else LOWER, 0), ("Y", UPPER, 0)])


# LATCH
# Output driver, pass gate and keeper of SB, then their mirror image for S, so that S
# and SB each span four columns. CK sits on the lowest track and CKB on the highest, so
# each pass gate's nMOS and pMOS poly reach their own track without crossing.
def latch():
    block = Block("lo_divider_latch", {"CK": 0, "S": 1, "D": 2, "DB": 2, "Q": 2, "QB": 2, "SB": 3, "CKB": 4})
    block.column(nmos=(1.5, 0.13, "Q", "SB", "VSS"), pmos=(3.8, 0.13, "Q", "SB", "VDD"))
    block.column(nmos=(0.9, 0.13, "DB", "CK", "SB"), pmos=(3.0, 0.13, "DB", "CKB", "SB"))
    block.column(nmos=(0.3, 0.4, "SB", "S", "VSS"), pmos=(0.9, 0.4, "SB", "S", "VDD"))
    block.column(nmos=(0.3, 0.4, "S", "SB", "VSS"), pmos=(0.9, 0.4, "S", "SB", "VDD"))
    block.column(nmos=(0.9, 0.13, "D", "CK", "S"), pmos=(3.0, 0.13, "D", "CKB", "S"))
    block.column(nmos=(1.5, 0.13, "QB", "S", "VSS"), pmos=(3.8, 0.13, "QB", "S", "VDD"))
    return block.finish([("Q", LOWER, 0), ("DB", LOWER, 0), ("CK", UPPER, 0), ("D", LOWER, 0),
                         ("CKB", UPPER, -1), ("QB", LOWER, 0)])


# PHASE GATE
# NAND, then the inverter with the rhigh in its pull-up. Y leaves upwards to the drivers.
def and2():
    block = Block("lo_divider_and2", {"MID": 0, "A": 1, "B": 1, "Y": 2, "YB": 3, "PULLUP": 4})
    block.column(nmos=(2.2, 0.13, "VSS", "A", "MID"), pmos=(2.2, 0.13, "VDD", "A", "YB"))
    block.column(nmos=(2.2, 0.13, "MID", "B", "YB"), pmos=(4.2, 0.18, "VDD", "B", "YB"))
    block.column(nmos=(1.6, 0.13, "VSS", "YB", "Y"), pmos=(4.8, 0.18, "VDD", "YB", "PULLUP"))
    block.resistor("PULLUP", "Y")
    return block.finish([("A", UPPER, 0), ("B", UPPER, 0), ("Y", ROW + 0.35, -1)])


CLOCK = inverter("lo_divider_clock_inv", 1.5, 3.0, input_down=True)
BUFFER = inverter("lo_divider_inv", 1.6, 3.2)
LATCH = latch()
GATE = and2()

# TOP
# One row: clock inverters, latches, buffers and phase gates.
top = layout.create_cell("lo_divider")
row = [
    ("XCLKP", CLOCK, {"A": "CLKP", "Y": "CKB"}),
    ("XCLKN", CLOCK, {"A": "CLKN", "Y": "CK"}),
    ("XLATCH_I", LATCH, {"D": "QLB", "DB": "QL", "CK": "CK", "CKB": "CKB", "Q": "IL", "QB": "ILB"}),
    ("XLATCH_Q", LATCH, {"D": "IL", "DB": "ILB", "CK": "CKB", "CKB": "CK", "Q": "QL", "QB": "QLB"}),
    ("XBUF_I", BUFFER, {"A": "ILB", "Y": "I"}),
    ("XBUF_IB", BUFFER, {"A": "IL", "Y": "IB"}),
    ("XBUF_Q", BUFFER, {"A": "QLB", "Y": "Q"}),
    ("XBUF_QB", BUFFER, {"A": "QL", "Y": "QB"}),
    ("XAND_PH0", GATE, {"A": "I", "B": "QB", "Y": "PH0"}),
    ("XAND_PH90", GATE, {"A": "Q", "B": "I", "Y": "PH90"}),
    ("XAND_PH180", GATE, {"A": "IB", "B": "Q", "Y": "PH180"}),
    ("XAND_PH270", GATE, {"A": "QB", "B": "IB", "Y": "PH270"}),
]
GLOBAL_TRACKS = {"QL": 0, "IL": 1, "QLB": 2, "ILB": 3, "CK": 4, "CKB": 6, "I": 4, "Q": 5, "IB": 6, "QB": 7}

x = 0.0
taps = {net: [] for net in GLOBAL_TRACKS}
places = {}
for name, block, nets in row:
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DCplxTrans(1, 0, False, x, 0)))
    places[name] = x
    for port, net in nets.items():
        if net in GLOBAL_TRACKS:
            taps[net].append(x + block.stubs[port])
        elif net.startswith("PH"):
            label(top, METAL3, net, x + block.stubs[port], ROW + 0.3)
        else:
            label(top, METAL3, net, x + block.stubs[port], -0.3)
    x += block.width
WIDTH = x

# GLOBAL WIRING
# CK and CKB span the same length, and so do I, IB, Q and QB, so that every pass gate
# and every phase gate input sees the same wire.
spans = {}
for group in (("CK", "CKB"), ("I", "IB", "Q", "QB"), ("IL", "ILB", "QL", "QLB")):
    left = min(min(taps[net]) for net in group)
    right = max(max(taps[net]) for net in group)
    for net in group:
        spans[net] = (left, right)
for net, xs in taps.items():
    y = GLOBAL[GLOBAL_TRACKS[net]]
    left, right = spans[net]
    line(top, METAL4, left, y, right, y)
    for stub_x in xs:
        cut(top, VIA3, stub_x, y)
for net in ("I", "IB", "Q", "QB"):
    label(top, METAL4, net, spans[net][0] + 0.2, GLOBAL[GLOBAL_TRACKS[net]])

# LABELS
label(top, METAL1, "VSS", 0.5, 0.0)
label(top, METAL1, "VDD", 0.5, ROW)
for name in ("XLATCH_I", "XLATCH_Q"):
    for net in ("S", "SB"):
        y = LATCH.y(net)
        label(top, METAL2, f"{name}.{net}".lower(), places[name] + min(LATCH.taps[net]), y)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, int(1000 * (ROW + 1.5) / WIDTH) + 40)
