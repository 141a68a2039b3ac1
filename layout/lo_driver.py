import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_driver.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/lo_driver_layout.png"

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
NWELL = (31, 0)

# FLOORPLAN (um)
# Segment B is drawn in the lower pair of rows and segment A in the upper pair, mirrored
# about the shared VDD rail. Each chain then ends beside its own output pair, and the
# output pairs stand one above the other in the right-hand column on OUT.
WIDTH = 24.05
OUTPUT_X = 19.17         # left active edge of the four output devices
NMOS_TOP = 3.2           # channel-side edge of every nMOS, from the pair's VSS rail
WIRE = 0.2               # Metal2 risers and Metal3 tracks
PITCH = {0.13: 0.51, 0.18: 0.56}   # source/drain pitch of the kit's MOS by gate length

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lo_driver")


class Pair:
    # One nMOS row and one pMOS row with the channel between them, drawn in a frame
    # whose y runs from the pair's VSS rail towards VDD.
    def __init__(self, tracks, frame=db.DCplxTrans()):
        self.tracks = tracks
        self.pmos_bottom = tracks[-1] + 0.96
        self.vdd_rail = self.pmos_bottom + 3.1   # lower edge of the ntap
        self.frame = frame

    def box(self, layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(self.frame * db.DBox(x1, y1, x2, y2))

    def pcell(self, name, x, y, **params):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), self.frame * db.DCplxTrans(x, y)))

    def label(self, layer, text, x, y):
        where = self.frame * db.DPoint(x, y)
        top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, where.x, where.y))

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y):
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.via(VIA1, x, y)

    def vertical(self, x, y1, y2):
        self.box(METAL2, x - WIRE / 2, min(y1, y2) - 0.15, x + WIRE / 2, max(y1, y2) + 0.15)

    def track(self, level, x1, x2, taps):
        y = self.tracks[level]
        self.box(METAL3, x1 - 0.15, y - WIRE / 2, x2 + 0.15, y + WIRE / 2)
        for x in taps:
            self.via(VIA2, x, y)

    def rails(self, vdd=True):
        self.pcell("ptap1", 0.3, 0.0, w=f"{WIDTH - 0.6:.2f}u", l="1.0u")
        self.box(METAL1, 0.0, 0.1, WIDTH, 0.9)
        self.box(NWELL, 0.0, self.pmos_bottom - 0.31, WIDTH, self.vdd_rail + 1.24)
        if vdd:
            self.pcell("ntap1", 0.3, self.vdd_rail, w=f"{WIDTH - 0.6:.2f}u", l="1.0u")
            self.box(METAL1, 0.0, self.vdd_rail + 0.1, WIDTH, self.vdd_rail + 0.9)

    def inverter(self, x, n_size, p_size):
        # nmos under pmos, gates on one riser, drains on another at the right
        n = Mos(self, "nmos", x, *n_size)
        p = Mos(self, "pmos", x, *p_size)
        gate = x + 0.42
        n.gate_via(gate)
        p.gate_via(gate)
        self.vertical(gate, n.gate_level(), p.gate_level())
        riser = max(n.right(), p.right()) + 0.45
        n.to_rail(n.sources())
        p.to_rail(p.sources())
        bar([(n, n.drains())], n.level(0.24), riser)
        bar([(p, p.drains())], p.level(0.24), riser)
        self.vertical(riser, n.level(0.24), p.level(0.24))
        return gate, riser

    def output_pair(self, gate_net_n, gate_net_p):
        # 6.8u nMOS and 16u pMOS on OUT, gate taps at the left end; returns the drain levels
        n = Mos(self, "nmos", OUTPUT_X, 6.8, 4)
        p = Mos(self, "pmos", OUTPUT_X, 16.0, 8)
        gate = OUTPUT_X + 0.42
        n.gate_via(gate)
        p.gate_via(gate)
        if gate_net_n == gate_net_p:
            self.vertical(gate, n.gate_level(), p.gate_level())
        else:
            self.vertical(gate, n.gate_level(), self.tracks[gate_net_n])
            self.vertical(gate, p.gate_level(), self.tracks[gate_net_p])
        n.to_rail(n.sources())
        p.to_rail(p.sources())
        bar([(n, n.drains())], n.level(0.85), OUT_X)
        bar([(p, p.drains())], p.level(1.0))
        for y in (n.level(0.85), p.level(1.0)):
            self.pcell("via_stack", OUT_X, y, b_layer="Metal2", t_layer="Metal4", vn_columns=2, vn_rows=2,
                       vt1_columns=2, vt1_rows=2)
        return gate


class Mos:
    # One PCell transistor with its channel-side gate bar. Strip k is source/drain
    # strip k from the left.
    def __init__(self, pair, kind, x, w, ng, l=0.13):
        self.pair, self.kind, self.x, self.ng, self.l = pair, kind, x, ng, l
        self.pitch = PITCH[l]
        self.finger = round(w / ng, 3)
        self.y = NMOS_TOP - self.finger if kind == "nmos" else pair.pmos_bottom
        pair.pcell(kind, x, self.y, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.gate_bar()

    def strip(self, k):
        return self.x + 0.15 + self.pitch * k

    def right(self):
        return self.x + 0.3 + self.pitch * self.ng

    def gate_level(self):
        return NMOS_TOP + 0.36 if self.kind == "nmos" else self.pair.pmos_bottom - 0.36

    def gate_bar(self):
        away = 1 if self.kind == "nmos" else -1
        edge = NMOS_TOP + 0.18 if self.kind == "nmos" else self.pair.pmos_bottom - 0.18

        def band(a, b):
            return sorted((edge + away * a, edge + away * b))

        x2 = self.x + 0.34 + self.pitch * (self.ng - 1) + self.l + 0.1
        self.pair.box(POLY, self.x + 0.24, band(0, 0.36)[0], x2, band(0, 0.36)[1])
        self.pair.box(METAL1, self.x + 0.24, band(0.05, 0.31)[0], x2, band(0.05, 0.31)[1])
        for finger in range(self.ng):
            centre = self.x + 0.34 + self.l / 2 + self.pitch * finger
            self.pair.box(CONT, centre - 0.08, band(0.10, 0.26)[0], centre + 0.08, band(0.10, 0.26)[1])

    def gate_via(self, x):
        self.pair.via1(x, self.gate_level())

    def to_rail(self, strips):
        # Metal1 from each strip into its supply rail
        for k in strips:
            x = self.strip(k)
            if self.kind == "nmos":
                self.pair.box(METAL1, x - 0.08, 0.5, x + 0.08, self.y + 0.1)
            else:
                self.pair.box(METAL1, x - 0.08, self.y + self.finger - 0.1, x + 0.08, self.pair.vdd_rail + 0.5)

    def level(self, depth):
        # depth measured into the active from the channel side
        return NMOS_TOP - depth if self.kind == "nmos" else self.pair.pmos_bottom + depth

    def sources(self):
        return range(0, self.ng + 1, 2)

    def drains(self):
        return range(1, self.ng + 1, 2)


def bar(devices_strips, y, x_end=None):
    # Metal2 bar through via1 on the listed strips, out to x_end if given
    pair = devices_strips[0][0].pair
    xs = [device.strip(k) for device, strips in devices_strips for k in strips]
    for x in xs:
        pair.via1(x, y)
    if x_end is not None:
        xs.append(x_end)
    pair.box(METAL2, min(xs) - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)


# PAIRS
# The upper pair needs one track and the lower six. HIGH_RANGE lies at the foot of the
# lower channel, then the short lines. IN, b2 and gate_p each have a free track below
# them to keep their coupling down.
LOWER = Pair((4.2, 4.8, 5.4, 6.0, 6.6, 7.2))
UPPER = Pair((4.2,))
EDGE = LOWER.vdd_rail + UPPER.vdd_rail + 1.0   # upper edge, where the ntaps of both pairs coincide
UPPER.frame = db.DCplxTrans(1, 0, True, 0, EDGE)
OUT_X = OUTPUT_X + 2.19
IN_X = 0.6

# RAILS AND SHARED LINES
LOWER.rails()
UPPER.rails(vdd=False)
LOWER.label(METAL1, "VSS", 1.0, 0.5)
LOWER.label(METAL1, "VDD", 1.0, LOWER.vdd_rail + 0.5)
LOWER.box(METAL3, 0.0, LOWER.tracks[0] - WIRE / 2, WIDTH, LOWER.tracks[0] + WIRE / 2)
LOWER.label(METAL3, "HIGH_RANGE", 0.3, LOWER.tracks[0])

# IN on Metal4 from the lower edge up to both channels
in_upper = EDGE - UPPER.tracks[0]
LOWER.box(METAL4, IN_X - 0.2, 0.0, IN_X + 0.2, in_upper + 0.2)
LOWER.via(VIA3, IN_X, LOWER.tracks[2])
LOWER.via(VIA3, IN_X, in_upper)
LOWER.label(METAL4, "IN", IN_X, 0.3)

# The upper VSS rail is joined to the lower one in metal at the right edge, so that it
# does not rely on the substrate.
for y in (0.5, EDGE - 0.5):
    LOWER.pcell("via_stack", WIDTH - 0.45, y, b_layer="Metal1", t_layer="Metal4", vn_columns=2, vn_rows=2,
                vt1_columns=2, vt1_rows=2)
LOWER.box(METAL4, WIDTH - 0.8, 0.15, WIDTH - 0.1, EDGE - 0.15)

# OUT on Metal4 through both output pairs to the upper edge
LOWER.box(METAL4, OUT_X - 0.6, NMOS_TOP - 1.45, OUT_X + 0.6, EDGE)
LOWER.label(METAL4, "OUT", OUT_X, EDGE - 0.5)

# SEGMENT B ENABLE GATE
pair = LOWER
x = 1.4
hold_n = Mos(pair, "nmos", x, 1.8, 1)            # HIGH_RANGE, to VSS
enable_n = Mos(pair, "nmos", x + 1.1, 1.8, 1)    # IN, to b1
hold_p = Mos(pair, "pmos", x, 0.5, 1)            # HIGH_RANGE
enable_p = Mos(pair, "pmos", x + 1.1, 1.8, 1)    # IN
b1_range, b1_in = x + 0.42, x + 1.52
for device, gate in ((hold_n, b1_range), (hold_p, b1_range), (enable_n, b1_in), (enable_p, b1_in)):
    device.gate_via(gate)
pair.vertical(b1_range, hold_n.gate_level(), hold_p.gate_level())
pair.vertical(b1_in, enable_n.gate_level(), enable_p.gate_level())
b1 = enable_p.right() + 0.45
hold_n.to_rail([0])
bar([(hold_n, [1]), (enable_n, [0])], hold_n.level(0.76))
bar([(enable_n, [1])], enable_n.level(0.24), b1)
hold_p.to_rail([0])
enable_p.to_rail([0])
bar([(hold_p, [1]), (enable_p, [1])], hold_p.level(0.24), b1)
pair.vertical(b1, enable_n.level(0.24), enable_p.level(0.24))

# SEGMENT B DELAY STAGE
b2_gate, b2 = pair.inverter(b1 + 0.5, (1.76, 1), (5, 2, 0.18))

# RANGE COMPLEMENT
range_gate, range_bar = pair.inverter(b2 + 0.5, (0.5, 1), (0.5, 1))

# GATE_P DRIVE
# The HIGH_RANGE device sits next to the rail in the stack, and the b2 device next to gate_p.
x = range_bar + 0.5
stack_n = Mos(pair, "nmos", x, 3.2, 2)           # HIGH_RANGE, to VSS
pull_n = Mos(pair, "nmos", x + 1.6, 3.2, 2)      # b2, to gate_p
hold_p = Mos(pair, "pmos", x, 1.0, 1)            # HIGH_RANGE
pull_p = Mos(pair, "pmos", x + 1.6, 4.4, 4)      # b2
gp_range, gp_signal = x + 0.42, x + 2.02
for device, gate in ((stack_n, gp_range), (hold_p, gp_range), (pull_n, gp_signal), (pull_p, gp_signal)):
    device.gate_via(gate)
pair.vertical(gp_range, stack_n.gate_level(), hold_p.gate_level())
pair.vertical(gp_signal, pull_n.gate_level(), pull_p.gate_level())
gate_p = pull_p.right() + 0.45
stack_n.to_rail([0, 2])
bar([(stack_n, [1]), (pull_n, [0, 2])], stack_n.level(0.76))
bar([(pull_n, [1])], pull_n.level(0.24), gate_p)
hold_p.to_rail([0])
pull_p.to_rail(pull_p.sources())
bar([(hold_p, [1]), (pull_p, pull_p.drains())], hold_p.level(0.24), gate_p)
pair.vertical(gate_p, pull_n.level(0.24), pull_p.level(0.24))

# GATE_N DRIVE
x = gate_p + 0.5
hold_n = Mos(pair, "nmos", x, 0.5, 1)            # range_bar
pull_n = Mos(pair, "nmos", x + 2.6, 0.75, 1)     # b2
stack_p = Mos(pair, "pmos", x, 4.0, 4)           # range_bar, to VDD
pull_p = Mos(pair, "pmos", x + 2.6, 4.0, 4)      # b2, to gate_n
gn_range, gn_signal = x + 0.42, x + 3.02
for device, gate in ((hold_n, gn_range), (stack_p, gn_range), (pull_n, gn_signal), (pull_p, gn_signal)):
    device.gate_via(gate)
pair.vertical(gn_range, hold_n.gate_level(), stack_p.gate_level())
pair.vertical(gn_signal, pull_n.gate_level(), pull_p.gate_level())
gate_n = pull_p.right() + 0.45
hold_n.to_rail([0])
pull_n.to_rail([0])
bar([(hold_n, [1]), (pull_n, [1])], hold_n.level(0.24), gate_n)
stack_p.to_rail(stack_p.sources())
bar([(stack_p, stack_p.drains()), (pull_p, pull_p.sources())], stack_p.level(0.76))
bar([(pull_p, pull_p.drains())], pull_p.level(0.24), gate_n)
pair.vertical(gate_n, pull_n.level(0.24), pull_p.level(0.24))

# SEGMENT B OUTPUT
b5_gate = pair.output_pair(1, 5)

# SEGMENT B CHANNEL
pair.track(2, IN_X, b1_in, (b1_in,))
pair.track(1, b1, b2_gate, (b1, b2_gate))
pair.track(1, range_bar, gn_range, (range_bar, gn_range))
pair.track(1, gate_n, b5_gate, (gate_n, b5_gate))
pair.track(3, b2, gn_signal, (b2, gp_signal, gn_signal))
pair.track(5, gate_p, b5_gate, (gate_p, b5_gate))
for x in (b1_range, range_gate, gp_range):
    pair.via(VIA2, x, pair.tracks[0])

# SEGMENT A
# A1 stands over the enable gate, next to the IN riser, because the gap between the
# phases follows the load on IN more closely than the load on a3.
pair = UPPER
a1_gate, a1 = pair.inverter(1.4, (0.9, 1), (1.8, 1))
a2_gate, a2 = pair.inverter(a1 + 0.5, (1.67, 1), (5, 2, 0.18))
a3_gate, a3 = pair.inverter(a2 + 0.5, (2.3, 2), (6.4, 4))
a4_gate = pair.output_pair(0, 0)
pair.track(0, IN_X, a1_gate, (a1_gate,))
pair.track(0, a1, a2_gate, (a1, a2_gate))
pair.track(0, a2, a3_gate, (a2, a3_gate))
pair.track(0, a3, a4_gate, (a3, a4_gate))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 680)
