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
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
NWELL = (31, 0)

# ROW (um)
# Every cell is one row: VSS rail at y = 0, nMOS tops at N_TOP, a channel of Metal2
# tracks, the pMOS above it and the VDD rail at ROW. P_BOTTOM is the pMOS edge of the
# phase gate, whose channel is the deepest. The nMOS side is deep enough for the phase
# gate's rhigh, which stands upright beside its inverter.
N_TOP = 4.5
TRACK_PITCH = 0.5
TRACKS = [N_TOP + 0.45 + TRACK_PITCH * k for k in range(5)]
P_BOTTOM = TRACKS[-1] + 0.45
ROW = P_BOTTOM + 5.8
LINE = 0.2               # Metal2 to Metal5 lines, minimum width to keep the coupling down
# Lines between the cells: the latch outputs in Metal5, the clocks and buffer outputs in
# Metal4, the two layers interleaved 1.2 um apart and no net beside its complement.
# Neighbours on one layer 0.9 um apart gave 1.7 fF of coupling on 27 um.
GLOBAL = {"QL": (METAL5, 2.5), "IL": (METAL5, 4.9), "QLB": (METAL5, 7.3), "ILB": (METAL5, 9.7),
          "I": (METAL4, 3.7), "Q": (METAL4, 6.1), "IB": (METAL4, 8.5), "QB": (METAL4, 10.9),
          "CK": (METAL4, 3.7), "CKB": (METAL4, 8.5)}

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


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(cell, layer, x, y, half=0.145):
    box(cell, layer, x - half, y - half, x + half, y + half)


class Block:
    # One row cell: its devices, the x of every tap on each channel track, and its port
    # stubs. The channel has as many tracks as the cell uses. A riser net has no track: its
    # nMOS and pMOS strips are joined in Metal3, away from the strips beside them.
    def __init__(self, name, tracks, risers=()):
        self.cell = layout.create_cell(name)
        self.tracks = tracks
        self.risers = risers
        self.taps = {net: [] for net in (*tracks, *risers)}
        self.ends = {net: [] for net in risers}
        self.stubs = {}
        self.x = 0.3
        self.p_bottom = TRACKS[max(tracks.values())] + 0.45

    def y(self, net):
        if net in self.risers:
            return (N_TOP + self.p_bottom) / 2
        return TRACKS[self.tracks[net]]

    def strip(self, x, net, end):
        # source/drain strip from the device's channel-side end to its rail or track
        if net == "VSS":
            box(self.cell, METAL1, x - 0.08, 0.4, x + 0.08, end)
        elif net == "VDD":
            box(self.cell, METAL1, x - 0.08, end, x + 0.08, ROW - 0.4)
        elif net in self.risers:
            y = end - 0.25 if end == N_TOP else end + 0.25
            pad(self.cell, METAL1, x, y)
            cut(self.cell, VIA1, x, y)
            box(self.cell, METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            cut(self.cell, VIA2, x, y)
            self.ends[net].append(y)
            if x not in self.taps[net]:
                self.taps[net].append(x)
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
            self.strip(x + 0.15, left, N_TOP - w if left == "VSS" else N_TOP)
            self.strip(x + 0.66 + (l - 0.13), right, N_TOP - w if right == "VSS" else N_TOP)
        if pmos:
            w, l, left, gate, right = pmos
            bottom = self.p_bottom
            pcell(self.cell, "pmos", x, bottom, model="sg13_lv_pmos", w=f"{w}u", l=f"{l}u", ng="1")
            self.strip(x + 0.15, left, bottom + w if left == "VDD" else bottom)
            self.strip(x + 0.66 + (l - 0.13), right, bottom + w if right == "VDD" else bottom)
        if nmos and pmos and nmos[3] == pmos[3]:
            self.gate(x + 0.34, min(nmos[1], pmos[1]), nmos[3], N_TOP, self.p_bottom, contact_x)
            if nmos[1] != pmos[1]:
                wide = nmos if nmos[1] > pmos[1] else pmos
                edge = N_TOP if wide is nmos else self.p_bottom
                self.gate(x + 0.34, wide[1], wide[3], edge, edge, contact_x)
        else:
            if nmos:
                self.gate(x + 0.34, nmos[1], nmos[3], N_TOP, N_TOP, contact_x)
            if pmos:
                self.gate(x + 0.34, pmos[1], pmos[3], self.p_bottom, self.p_bottom, contact_x)
        self.x = contact_x + 0.4

    def resistor(self, left, right):
        # rhigh turned upright, its heads as two strips
        x = self.x
        pcell(self.cell, "rhigh", x + 1.8, N_TOP - 3.2, rotation=90, w="3.2u", l="1.13u", b="0")
        self.strip(x + 0.39, left, N_TOP - 0.1)
        self.strip(x + 2.08, right, N_TOP - 0.1)
        self.x = x + 2.8

    def finish(self, stubs):
        # Each port's Via2 on a tap of its net (first or last), and a Metal3 stub to the
        # cell edge for a port of the block. Nets with one tap need no track.
        width = self.x + 0.1
        for net, end, which in stubs:
            x = self.taps[net][which]
            y = self.y(net)
            if end is not None:
                line(self.cell, METAL3, x, y, x, end)
            if net not in self.risers:
                cut(self.cell, VIA2, x, y)
                self.taps[net].append(x)
            self.stubs[net] = x
        for net, xs in self.taps.items():
            if net in self.risers:
                line(self.cell, METAL3, xs[0], min(self.ends[net]), xs[0], max(self.ends[net]))
            elif xs:
                line(self.cell, METAL2, min(xs), self.y(net), max(xs), self.y(net))

        # rails, substrate and well taps
        box(self.cell, METAL1, 0, -0.45, width, 0.45)
        box(self.cell, METAL1, 0, ROW - 0.45, width, ROW + 0.45)
        pcell(self.cell, "ptap1", 0.2, -0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        pcell(self.cell, "ntap1", 0.2, ROW - 0.5, w=f"{width - 0.4:.2f}u", l="1.0u")
        box(self.cell, NWELL, 0, self.p_bottom - 0.31, width, ROW + 0.74)
        self.width = width
        return self


# INVERTER
# Clock inverter and output buffer
def inverter(name, wn, wp, input_down=False):
    block = Block(name, {"A": 0}, risers=("Y",))
    block.column(nmos=(wn, 0.13, "VSS", "A", "Y"), pmos=(wp, 0.13, "VDD", "A", "Y"))
    return block.finish([("A", -0.35 if input_down else None, 0), ("Y", None, 0)])


# LATCH
# Output driver, pass gate and keeper of SB, then their mirror image for S, so that S
# and SB each span four columns. CK sits on the lowest track and CKB on the highest, so
# each pass gate's nMOS and pMOS poly reach their own track without crossing.
def latch():
    block = Block("lo_divider_latch", {"CK": 0, "S": 1, "SB": 2, "CKB": 3}, risers=("D", "DB", "Q", "QB"))
    block.column(nmos=(1.5, 0.13, "Q", "SB", "VSS"), pmos=(3.8, 0.13, "Q", "SB", "VDD"))
    block.column(nmos=(0.9, 0.13, "DB", "CK", "SB"), pmos=(3.0, 0.13, "DB", "CKB", "SB"))
    block.column(nmos=(0.3, 0.4, "SB", "S", "VSS"), pmos=(0.9, 0.4, "SB", "S", "VDD"))
    block.column(nmos=(0.3, 0.4, "S", "SB", "VSS"), pmos=(0.9, 0.4, "S", "SB", "VDD"))
    block.column(nmos=(0.9, 0.13, "D", "CK", "S"), pmos=(3.0, 0.13, "D", "CKB", "S"))
    block.column(nmos=(1.5, 0.13, "QB", "S", "VSS"), pmos=(3.8, 0.13, "QB", "S", "VDD"))
    return block.finish([("Q", None, 0), ("DB", None, 0), ("CK", None, 0), ("D", None, 0),
                         ("CKB", None, -1), ("QB", None, 0)])


# PHASE GATE
# NAND, then the inverter with the rhigh in its pull-up. Y leaves upwards to the drivers.
def and2():
    block = Block("lo_divider_and2", {"MID": 0, "A": 1, "B": 1, "Y": 2, "YB": 3, "PULLUP": 4})
    block.column(nmos=(2.2, 0.13, "VSS", "A", "MID"), pmos=(2.2, 0.13, "VDD", "A", "YB"))
    block.column(nmos=(2.2, 0.13, "MID", "B", "YB"), pmos=(4.2, 0.18, "VDD", "B", "YB"))
    block.column(nmos=(1.6, 0.13, "VSS", "YB", "Y"), pmos=(4.8, 0.18, "VDD", "YB", "PULLUP"))
    block.resistor("PULLUP", "Y")
    return block.finish([("A", None, 0), ("B", None, 0), ("Y", ROW + 0.35, -1)])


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

x = 0.0
taps = {net: [] for net in GLOBAL}
places = {}
for name, block, nets in row:
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DCplxTrans(1, 0, False, x, 0)))
    places[name] = x
    for port, net in nets.items():
        if net in GLOBAL:
            stub_x = x + block.stubs[port]
            taps[net].append(stub_x)
            line(top, METAL3, stub_x, block.y(port), stub_x, GLOBAL[net][1])
        elif net.startswith("PH"):
            label(top, METAL3, net, x + block.stubs[port], ROW + 0.3)
        else:
            label(top, METAL3, net, x + block.stubs[port], -0.3)
    x += block.width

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
    layer, y = GLOBAL[net]
    left, right = spans[net]
    line(top, layer, left, y, right, y)
    for stub_x in xs:
        cut(top, VIA3, stub_x, y)
        if layer == METAL5:
            line(top, METAL4, stub_x, y, stub_x, y)
            cut(top, VIA4, stub_x, y)
for net in ("I", "IB", "Q", "QB"):
    label(top, METAL4, net, spans[net][0] + 0.2, GLOBAL[net][1])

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
frame = top.dbbox().enlarged(2.0, 1.0)
view.zoom_box(frame)
view.save_image(PNG, 1000, int(1000 * frame.height() / frame.width()))
