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
METAL3, METAL4 = (30, 0), (50, 0)
NWELL = (31, 0)

# LEVELS (um)
# The nMOS row hangs from NMOS_TOP and the pMOS row stands on PMOS_BOTTOM, so every gate
# bar of a row lies at one height and the routing channel between them is straight.
NMOS_TOP = 3.2
PMOS_BOTTOM = 8.76
VDD_RAIL = 11.86         # lower edge of the ntap
EDGE = 13.1              # upper edge of the cell
# The long lines b2, a3 and gate_p lie two tracks apart, with HIGH_RANGE at the foot of
# the channel, to keep their coupling down.
TRACKS = (4.2, 4.8, 5.4, 6.0, 6.6, 7.2, 7.8)  # Metal3 centres in the channel
WIRE = 0.2               # Metal2 risers and Metal3 tracks
WIDTH = 36.2
PITCH = {0.13: 0.51, 0.18: 0.56}   # source/drain pitch of the kit's MOS by gate length

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lo_driver")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
          vt1_columns=2, vt1_rows=2)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, x, y))


def via1(x, y):
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vertical(x, y1, y2):
    box(METAL2, x - WIRE / 2, min(y1, y2) - 0.15, x + WIRE / 2, max(y1, y2) + 0.15)


def track(level, x1, x2, taps):
    y = TRACKS[level]
    box(METAL3, x1 - 0.15, y - WIRE / 2, x2 + 0.15, y + WIRE / 2)
    for x in taps:
        via2(x, y)


class Mos:
    # One PCell transistor with its channel-side gate bar. Strip k is source/drain
    # strip k from the left; even strips are sources unless a stack says otherwise.
    def __init__(self, kind, x, w, ng, l=0.13):
        self.kind, self.x, self.ng, self.l = kind, x, ng, l
        self.pitch = PITCH[l]
        self.finger = round(w / ng, 3)
        self.y = NMOS_TOP - self.finger if kind == "nmos" else PMOS_BOTTOM
        pcell(kind, x, self.y, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.gate_bar()

    def strip(self, k):
        return self.x + 0.15 + self.pitch * k

    def right(self):
        return self.x + 0.3 + self.pitch * self.ng

    def gate_level(self):
        return NMOS_TOP + 0.36 if self.kind == "nmos" else PMOS_BOTTOM - 0.36

    def gate_bar(self):
        away = 1 if self.kind == "nmos" else -1
        edge = NMOS_TOP + 0.18 if self.kind == "nmos" else PMOS_BOTTOM - 0.18

        def band(a, b):
            return sorted((edge + away * a, edge + away * b))

        x2 = self.x + 0.34 + self.pitch * (self.ng - 1) + self.l + 0.1
        box(POLY, self.x + 0.24, band(0, 0.36)[0], x2, band(0, 0.36)[1])
        box(METAL1, self.x + 0.24, band(0.05, 0.31)[0], x2, band(0.05, 0.31)[1])
        for finger in range(self.ng):
            centre = self.x + 0.34 + self.l / 2 + self.pitch * finger
            box(CONT, centre - 0.08, band(0.10, 0.26)[0], centre + 0.08, band(0.10, 0.26)[1])

    def gate_via(self, x):
        via1(x, self.gate_level())

    def to_rail(self, strips):
        # Metal1 from each strip into its supply rail
        for k in strips:
            x = self.strip(k)
            if self.kind == "nmos":
                box(METAL1, x - 0.08, 0.5, x + 0.08, self.y + 0.1)
            else:
                box(METAL1, x - 0.08, self.y + self.finger - 0.1, x + 0.08, VDD_RAIL + 0.5)

    def level(self, depth):
        # depth measured into the active from the channel side
        return NMOS_TOP - depth if self.kind == "nmos" else PMOS_BOTTOM + depth

    def sources(self):
        return range(0, self.ng + 1, 2)

    def drains(self):
        return range(1, self.ng + 1, 2)


def bar(devices_strips, y, x_end=None):
    # Metal2 bar through via1 on the listed strips, out to x_end if given
    xs = [device.strip(k) for device, strips in devices_strips for k in strips]
    for x in xs:
        via1(x, y)
    if x_end is not None:
        xs.append(x_end)
    box(METAL2, min(xs) - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)


def inverter(x, n_size, p_size):
    # One stage: nmos under pmos, gates on one riser, drains on another at the right
    n = Mos("nmos", x, *n_size)
    p = Mos("pmos", x, *p_size)
    gate = x + 0.42
    n.gate_via(gate)
    p.gate_via(gate)
    vertical(gate, n.gate_level(), p.gate_level())
    riser = max(n.right(), p.right()) + 0.45
    n.to_rail(n.sources())
    p.to_rail(p.sources())
    bar([(n, n.drains())], n.level(0.24), riser)
    bar([(p, p.drains())], p.level(0.24), riser)
    vertical(riser, n.level(0.24), p.level(0.24))
    return gate, riser


# RAILS
pcell("ptap1", 0.3, 0.0, w=f"{WIDTH - 0.6:.2f}u", l="1.0u")
box(METAL1, 0.0, 0.1, WIDTH, 0.9)
pcell("ntap1", 0.3, VDD_RAIL, w=f"{WIDTH - 0.6:.2f}u", l="1.0u")
box(METAL1, 0.0, VDD_RAIL + 0.1, WIDTH, VDD_RAIL + 0.9)
box(NWELL, 0.0, PMOS_BOTTOM - 0.31, WIDTH, EDGE)
label(METAL1, "VSS", 1.0, 0.5)
label(METAL1, "VDD", 1.0, VDD_RAIL + 0.5)

# HIGH_RANGE along the foot of the channel, edge to edge
box(METAL3, 0.0, TRACKS[0] - WIRE / 2, WIDTH, TRACKS[0] + WIRE / 2)
label(METAL3, "HIGH_RANGE", 0.3, TRACKS[0])

# IN from the lower edge, under HIGH_RANGE on Metal2
box(METAL3, 0.3, 0.0, 0.9, NMOS_TOP)
via2(0.6, NMOS_TOP - 0.3)
vertical(0.6, NMOS_TOP - 0.3, TRACKS[1])
label(METAL3, "IN", 0.6, 0.3)

# SEGMENT A FIRST STAGE
a1_gate, a1 = inverter(1.4, (0.9, 1), (1.8, 1))

# SEGMENT B ENABLE GATE
x = a1 + 0.5
hold_n = Mos("nmos", x, 1.8, 1)            # HIGH_RANGE, to VSS
enable_n = Mos("nmos", x + 1.1, 1.8, 1)    # IN, to b1
hold_p = Mos("pmos", x, 0.5, 1)            # HIGH_RANGE
enable_p = Mos("pmos", x + 1.1, 1.8, 1)    # IN
b1_range, b1_in = x + 0.42, x + 1.52
for device, gate in ((hold_n, b1_range), (hold_p, b1_range), (enable_n, b1_in), (enable_p, b1_in)):
    device.gate_via(gate)
vertical(b1_range, hold_n.gate_level(), hold_p.gate_level())
vertical(b1_in, enable_n.gate_level(), enable_p.gate_level())
b1 = enable_p.right() + 0.45
hold_n.to_rail([0])
bar([(hold_n, [1]), (enable_n, [0])], hold_n.level(0.76))
bar([(enable_n, [1])], enable_n.level(0.24), b1)
hold_p.to_rail([0])
enable_p.to_rail([0])
bar([(hold_p, [1]), (enable_p, [1])], hold_p.level(0.24), b1)
vertical(b1, enable_n.level(0.24), enable_p.level(0.24))

# SEGMENT A SECOND STAGE AND SEGMENT B DELAY STAGE
a2_gate, a2 = inverter(b1 + 0.5, (1.67, 1), (5, 2, 0.18))
b2_gate, b2 = inverter(a2 + 0.5, (1.76, 1), (5, 2, 0.18))

# SEGMENT A THIRD STAGE
a3_gate, a3 = inverter(b2 + 0.5, (2.3, 2), (6.4, 4))

# GATE_P DRIVE
# The enable device sits next to the rail in both stacks, and the b2 devices next to gate_p.
x = a3 + 0.5
stack_n = Mos("nmos", x, 3.2, 2)           # HIGH_RANGE, to VSS
pull_n = Mos("nmos", x + 1.6, 3.2, 2)      # b2, to gate_p
hold_p = Mos("pmos", x, 1.0, 1)            # HIGH_RANGE
pull_p = Mos("pmos", x + 1.6, 4.4, 4)      # b2
gp_range, gp_signal = x + 0.42, x + 2.02
for device, gate in ((stack_n, gp_range), (hold_p, gp_range), (pull_n, gp_signal), (pull_p, gp_signal)):
    device.gate_via(gate)
vertical(gp_range, stack_n.gate_level(), hold_p.gate_level())
vertical(gp_signal, pull_n.gate_level(), pull_p.gate_level())
gate_p = pull_p.right() + 0.45
stack_n.to_rail([0, 2])
bar([(stack_n, [1]), (pull_n, [0, 2])], stack_n.level(0.76))
bar([(pull_n, [1])], pull_n.level(0.24), gate_p)
hold_p.to_rail([0])
pull_p.to_rail(pull_p.sources())
bar([(hold_p, [1]), (pull_p, pull_p.drains())], hold_p.level(0.24), gate_p)
vertical(gate_p, pull_n.level(0.24), pull_p.level(0.24))

# RANGE COMPLEMENT
# Placed beside the gate_n drive, its only load, to keep range_bar short.
range_gate, range_bar = inverter(gate_p + 0.5, (0.5, 1), (0.5, 1))

# GATE_N DRIVE
x = range_bar + 0.5
hold_n = Mos("nmos", x, 0.5, 1)            # range_bar
pull_n = Mos("nmos", x + 2.6, 0.75, 1)     # b2
stack_p = Mos("pmos", x, 4.0, 4)           # range_bar, to VDD
pull_p = Mos("pmos", x + 2.6, 4.0, 4)      # b2, to gate_n
gn_range, gn_signal = x + 0.42, x + 3.02
for device, gate in ((hold_n, gn_range), (stack_p, gn_range), (pull_n, gn_signal), (pull_p, gn_signal)):
    device.gate_via(gate)
vertical(gn_range, hold_n.gate_level(), stack_p.gate_level())
vertical(gn_signal, pull_n.gate_level(), pull_p.gate_level())
gate_n = pull_p.right() + 0.45
hold_n.to_rail([0])
pull_n.to_rail([0])
bar([(hold_n, [1]), (pull_n, [1])], hold_n.level(0.24), gate_n)
stack_p.to_rail(stack_p.sources())
bar([(stack_p, stack_p.drains()), (pull_p, pull_p.sources())], stack_p.level(0.76))
bar([(pull_p, pull_p.drains())], pull_p.level(0.24), gate_n)
vertical(gate_n, pull_n.level(0.24), pull_p.level(0.24))

# OUTPUT PAIRS
# Segment B on the left, next to its drive, and segment A on the right, with OUT
# between them on Metal4.
x = gate_n + 0.5
b_n = Mos("nmos", x, 6.8, 4)
b_p = Mos("pmos", x, 16.0, 8)
a_n = Mos("nmos", x + 4.7, 6.8, 4)
a_p = Mos("pmos", x + 4.7, 16.0, 8)
b5_gate = x + 0.42
b_n.gate_via(b5_gate)
vertical(b5_gate, b_n.gate_level(), TRACKS[1])
b_p.gate_via(b5_gate)
vertical(b5_gate, b_p.gate_level(), TRACKS[6])
a4_gate = x + 5.12
a_n.gate_via(a4_gate)
a_p.gate_via(a4_gate)
vertical(a4_gate, a_n.gate_level(), a_p.gate_level())
for device in (a_n, a_p, b_n, b_p):
    device.to_rail(device.sources())
out_x = x + 4.54
bar([(b_n, b_n.drains()), (a_n, a_n.drains())], a_n.level(0.85))
bar([(b_p, b_p.drains()), (a_p, a_p.drains())], a_p.level(1.0))
stack("Metal2", "Metal4", out_x, a_n.level(0.85))
stack("Metal2", "Metal4", out_x, a_p.level(1.0))
box(METAL4, out_x - 0.6, a_n.level(0.85) - 0.6, out_x + 0.6, EDGE)
label(METAL4, "OUT", out_x, EDGE - 0.5)

# CHANNEL
track(1, 0.6, b1_in, (0.6, a1_gate, b1_in))
track(1, a2, a3_gate, (a2, a3_gate))
track(1, range_bar, gn_range, (range_bar, gn_range))
track(1, gate_n, b5_gate, (gate_n, b5_gate))
track(2, a1, a2_gate, (a1, a2_gate))
track(2, b2, gn_signal, (b2, gp_signal, gn_signal))
track(3, b1, b2_gate, (b1, b2_gate))
track(4, a3, a4_gate, (a3, a4_gate))
track(6, gate_p, b5_gate, (gate_p, b5_gate))
for x in (b1_range, gp_range, range_gate):
    via2(x, TRACKS[0])

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 380)
