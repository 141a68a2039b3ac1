import math

import klayout.db as db

import kit

GDS, PNG = kit.paths("lo_driver")

# DEVICE SIZES
# (w um, ng, l um) as in circuits/lo_driver.sp
RANGE_N, RANGE_P = (0.5, 1, 0.13), (0.5, 1, 0.13)
A1_N, A1_P = (1.1, 1, 0.13), (1.8, 1, 0.13)
A2_N, A2_P = (3.8, 1, 0.13), (5.0, 2, 0.18)
A3_N, A3_P = (3.0, 2, 0.13), (6.4, 4, 0.13)
OUT_N, OUT_P = (6.8, 4, 0.13), (16.0, 8, 0.13)     # A4 and B5
B1_N = (3.0, 1, 0.13)                              # both stacked devices
B1_P, B1_HOLD_P = (1.8, 1, 0.13), (0.5, 1, 0.13)
B2_N, B2_P = (3.1, 1, 0.13), (5.0, 2, 0.18)
B3_N = (4.8, 2, 0.13)                              # both stacked devices
B3_P, B3_HOLD_P = (7.0, 4, 0.13), (1.0, 1, 0.13)
B4_N, B4_HOLD_N = (1.5, 1, 0.13), (0.5, 1, 0.13)
B4_P = (7.0, 4, 0.13)                              # both stacked devices

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
VIA4, METAL5 = (66, 0), (67, 0)
NWELL = (31, 0)

# FLOORPLAN (um)
# Segment A is drawn in the upper row and segment B in the lower row, mirrored about
# the shared VSS rail, so that both channels lie close to IN. Each row's frame runs
# from the VSS rail towards its own VDD rail.
NMOS_FLOOR = 1.4         # rail-side edge of the tallest nMOS
NTAP_GAP = 0.35          # from the tallest pMOS to the ntap
WIRE = 0.2               # Metal2 risers and Metal3 tracks
PITCH = {0.13: 0.51, 0.18: 0.56}   # source/drain pitch of the kit's MOS by gate length
ACTIVE_GAP = 0.29        # between the actives of two columns in one group
COLUMN_GAP = 0.5         # from a riser to the next column
FIRST_X = 0.4            # left active edge of both input stages
IN_X = FIRST_X + 0.42    # IN riser, over both input gates
OUT_WIDTH = 1.0
NWELL_EDGE = 1.24        # nwell beyond the lower edge of the ntap

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lo_driver")


def span(size):
    # active width of a device
    w, ng, l = size
    return 0.3 + PITCH[l] * ng


def finger(size):
    # rounded down to the 5 nm grid as in the PCell, so that edges drawn from it stay on grid
    w, ng, l = size
    return math.floor(round(w / ng / 0.005, 6)) * 0.005


class Row:
    # One nMOS row and one pMOS row with the channel between them. The tallest finger
    # on each side sets the height of that side.
    def __init__(self, nmos, pmos, track, channel):
        self.nmos_top = NMOS_FLOOR + max(finger(size) for size in nmos)   # channel-side edge of every nMOS
        self.tracks = (self.nmos_top + track,)
        self.pmos_bottom = self.nmos_top + channel
        self.vdd_rail = self.pmos_bottom + max(finger(size) for size in pmos) + NTAP_GAP   # lower edge of the ntap
        self.frame = db.DCplxTrans()

    def world_y(self, y):
        return (self.frame * db.DPoint(0, y)).y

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
        self.box(METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.via(VIA1, x, y)

    def vertical(self, x, y1, y2):
        self.box(METAL2, x - WIRE / 2, min(y1, y2) - 0.15, x + WIRE / 2, max(y1, y2) + 0.15)

    def track(self, level, x1, x2, taps):
        y = self.tracks[level]
        self.box(METAL3, x1 - 0.15, y - WIRE / 2, x2 + 0.15, y + WIRE / 2)
        for x in taps:
            self.via(VIA2, x, y)

    def rails(self, width, ptap=True):
        if ptap:
            self.pcell("ptap1", 0.3, 0.0, w=f"{width - 0.6:.2f}u", l="1.0u")
            self.box(METAL1, 0.0, 0.1, width, 0.9)
        self.box(NWELL, 0.0, self.pmos_bottom - 0.31, width, self.vdd_rail + NWELL_EDGE)
        self.pcell("ntap1", 0.3, self.vdd_rail, w=f"{width - 0.6:.2f}u", l="1.0u")
        self.box(METAL1, 0.0, self.vdd_rail + 0.1, width, self.vdd_rail + 0.9)

    def column(self, x, n_size, p_size):
        # nMOS under pMOS on one gate riser; returns the devices and the gate x
        n = Mos(self, "nmos", x, n_size)
        p = Mos(self, "pmos", x, p_size)
        gate = x + 0.42
        n.gate_via(gate)
        p.gate_via(gate)
        self.vertical(gate, n.gate_level(), p.gate_level())
        return n, p, gate

    def inverter(self, x, n_size, p_size):
        # drains on a riser at the right; returns the gate and riser x
        n, p, gate = self.column(x, n_size, p_size)
        riser = max(n.right(), p.right()) + 0.45
        n.to_rail(n.sources())
        p.to_rail(p.sources())
        bar([(n, n.drains())], n.level(0.24), riser)
        bar([(p, p.drains())], p.level(0.24), riser)
        self.vertical(riser, n.level(0.24), p.level(0.24))
        return gate, riser

    def output_drains(self, n, p, out_low, out_high):
        # drains of an output pair on the Metal4 OUT riser; returns its x
        n.to_rail(n.sources())
        p.to_rail(p.sources())
        out_x = n.strip(n.ng)
        bar([(n, n.drains())], n.level(0.85), out_x)
        bar([(p, p.drains())], p.level(1.0))
        for y in (n.level(0.85), p.level(1.0)):
            self.pcell("via_stack", out_x, y, b_layer="Metal2", t_layer="Metal4", vn_columns=2, vn_rows=2,
                       vt1_columns=2, vt1_rows=2)
        self.box(METAL4, out_x - OUT_WIDTH / 2, out_low, out_x + OUT_WIDTH / 2, out_high)
        return out_x


class Mos:
    # One PCell transistor with its channel-side gate bar. Strip k is source/drain
    # strip k from the left.
    def __init__(self, row, kind, x, size):
        w, ng, l = size
        self.row, self.kind, self.x, self.ng, self.l = row, kind, x, ng, l
        self.pitch = PITCH[l]
        self.finger = finger(size)
        self.y = row.nmos_top - self.finger if kind == "nmos" else row.pmos_bottom
        row.pcell(kind, x, self.y, model=f"sg13_lv_{kind}", w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.gate_bar()

    def strip(self, k):
        return self.x + 0.15 + self.pitch * k

    def right(self):
        return self.x + 0.3 + self.pitch * self.ng

    def gate_level(self):
        return self.row.nmos_top + 0.36 if self.kind == "nmos" else self.row.pmos_bottom - 0.36

    def gate_bar(self):
        # Poly only, contacted at each tap, because a Metal1 strap along the bar added
        # about 80 aF/um to every gate line. The extraction is capacitance only, so the
        # poly resistance of the long output gates is not simulated.
        x2 = self.x + 0.34 + self.pitch * (self.ng - 1) + self.l + 0.1
        y = self.gate_level()
        self.row.box(POLY, self.x + 0.24, y - 0.18, x2, y + 0.18)

    def gate_via(self, x):
        finger = min(range(self.ng), key=lambda k: abs(self.x + 0.34 + self.l / 2 + self.pitch * k - x))
        centre = self.x + 0.34 + self.l / 2 + self.pitch * finger
        y = self.gate_level()
        self.row.box(CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        self.row.via1(x, y)

    def to_rail(self, strips):
        # Metal1 from each strip into its supply rail
        for k in strips:
            x = self.strip(k)
            if self.kind == "nmos":
                self.row.box(METAL1, x - 0.08, 0.5, x + 0.08, self.y + 0.1)
            else:
                self.row.box(METAL1, x - 0.08, self.y + self.finger - 0.1, x + 0.08, self.row.vdd_rail + 0.5)

    def level(self, depth):
        # depth measured into the active from the channel side
        return self.row.nmos_top - depth if self.kind == "nmos" else self.row.pmos_bottom + depth

    def sources(self):
        return range(0, self.ng + 1, 2)

    def drains(self):
        return range(1, self.ng + 1, 2)


def bar(devices_strips, y, x_end=None):
    # Metal2 bar through via1 on the listed strips, out to x_end if given
    row = devices_strips[0][0].row
    xs = [device.strip(k) for device, strips in devices_strips for k in strips]
    for x in xs:
        row.via1(x, y)
    if x_end is not None:
        xs.append(x_end)
    row.box(METAL2, min(xs) - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)


def pitch_after(*sizes):
    # offset of the next column of a group
    return max(span(size) for size in sizes) + ACTIVE_GAP


# ROWS
# Each channel holds one Metal3 level. The split gates of B5 are reached in Metal2 at
# the gate levels, and HIGH_RANGE and range_bar come in from outside the channel,
# because a quiet line beside a switching one at the minimum space loads it with
# about 0.2 fF/um. The lower channel is the wider one, because its Metal3 track must
# clear the Metal3 ends of those two lines.
LOWER = Row((B1_N, B2_N, B3_N, B4_N, B4_HOLD_N, OUT_N, RANGE_N),
            (B1_P, B1_HOLD_P, B2_P, B3_P, B3_HOLD_P, B4_P, OUT_P, RANGE_P), 0.83, 1.67)
UPPER = Row((A1_N, A2_N, A3_N, OUT_N), (A1_P, A2_P, A3_P, OUT_P), 0.63, 1.3)
MIDDLE = LOWER.vdd_rail + NWELL_EDGE   # upper edge of the shared VSS rail
LOWER.frame = db.DCplxTrans(1, 0, True, 0, MIDDLE)
UPPER.frame = db.DCplxTrans(1, 0, False, 0, MIDDLE - 1.0)
HEIGHT = UPPER.world_y(UPPER.vdd_rail + NWELL_EDGE)
RANGE_Y = LOWER.pmos_bottom + finger(B4_P) + 0.3   # range_bar just beyond the B4 pMOS


def high_range_tap(x):
    # Metal3 from the HIGH_RANGE line over the VSS rail to a gate riser at the nMOS gate level
    LOWER.box(METAL3, x - WIRE / 2, 0.35, x + WIRE / 2, LOWER.nmos_top + 0.36 + 0.15)
    LOWER.via(VIA2, x, LOWER.nmos_top + 0.36)
    LOWER.via(VIA3, x, 0.5)
    LOWER.box(METAL4, x - 0.2, 0.3, x + 0.2, 0.7)
    LOWER.via(VIA4, x, 0.5)


def stub(row, y, x1, x2):
    # Metal2 between two risers
    row.box(METAL2, x1 - 0.15, y - WIRE / 2, x2 + 0.15, y + WIRE / 2)


# SEGMENT B ENABLE GATE
# The IN column comes first, under the IN riser. Its nMOS sits at the b1 end of the stack.
row = LOWER
enable_n, enable_p, b1_in = row.column(FIRST_X, B1_N, B1_P)
stack_n, hold_p, b1_range = row.column(FIRST_X + pitch_after(B1_N, B1_P), B1_N, B1_HOLD_P)
b1 = max(stack_n.right(), hold_p.right()) + 0.45
stack_n.to_rail([1])
bar([(enable_n, [1]), (stack_n, [0])], enable_n.level(0.76))
bar([(enable_n, [0])], enable_n.level(0.24), b1)
enable_p.to_rail([0])
hold_p.to_rail([1])
bar([(enable_p, [1]), (hold_p, [0])], enable_p.level(0.24), b1)
row.vertical(b1, enable_n.level(0.24), enable_p.level(0.24))

# SEGMENT B DELAY STAGE
b2_gate, b2 = row.inverter(b1 + COLUMN_GAP, B2_N, B2_P)

# GATE_P DRIVE
# The HIGH_RANGE device sits next to the rail in the stack, and the b2 device next to gate_p.
x = b2 + COLUMN_GAP
stack_n, hold_p, gp_range = row.column(x, B3_N, B3_HOLD_P)
x += pitch_after(B3_N, B3_HOLD_P)
pull_n, pull_p, gp_signal = row.column(x, B3_N, B3_P)
gate_p = pull_p.right() + 0.45
stack_n.to_rail([0, 2])
bar([(stack_n, [1]), (pull_n, [0, 2])], stack_n.level(0.76))
bar([(pull_n, [1])], pull_n.level(0.24), gate_p)
hold_p.to_rail([0])
pull_p.to_rail(pull_p.sources())
bar([(hold_p, [1]), (pull_p, pull_p.drains())], hold_p.level(0.24), gate_p)
row.vertical(gate_p, pull_n.level(0.24), pull_p.level(0.24))

# SEGMENT B OUTPUT
# B5 stands between its two gate drives. gate_p takes the pMOS gate at its left end and
# gate_n the nMOS gate at its right end.
b5_x = gate_p + COLUMN_GAP
b5_n = Mos(row, "nmos", b5_x, OUT_N)
b5_p = Mos(row, "pmos", b5_x, OUT_P)
b5_p_tap = b5_x + 0.42
b5_n_tap = b5_x + 0.42 + b5_n.pitch * (b5_n.ng - 1)
b5_p.gate_via(b5_p_tap)
b5_n.gate_via(b5_n_tap)
stub(row, b5_p.gate_level(), gate_p, b5_p_tap)
b5_out = row.output_drains(b5_n, b5_p, 0.0, row.pmos_bottom + 1.6)
gate_n = max(b5_n.right(), b5_p.right()) + 0.45
stub(row, b5_n.gate_level(), b5_n_tap, gate_n)

# GATE_N DRIVE
x = gate_n + COLUMN_GAP
pull_n, pull_p, gn_signal = row.column(x, B4_N, B4_P)
x += pitch_after(B4_N, B4_P)
hold_n, stack_p, gn_range = row.column(x, B4_HOLD_N, B4_P)
pull_n.to_rail([1])
hold_n.to_rail([1])
bar([(pull_n, [0]), (hold_n, [0])], pull_n.level(0.24), gate_n)
stack_p.to_rail(stack_p.sources())
bar([(pull_p, pull_p.sources()), (stack_p, stack_p.drains())], pull_p.level(0.76))
bar([(pull_p, pull_p.drains())], pull_p.level(0.24), gate_n)
row.vertical(gate_n, pull_n.level(0.24), pull_p.level(0.24))

# RANGE COMPLEMENT
range_gate, range_bar = row.inverter(max(hold_n.right(), stack_p.right()) + ACTIVE_GAP, RANGE_N, RANGE_P)
WIDTH = range_bar + 1.6

# SEGMENT B CHANNEL
row.track(0, b1, b2_gate, (b1, b2_gate))
row.track(0, b2, gn_signal, (b2, gp_signal, gn_signal))

# STATIC LINES
# range_bar leaves its riser over the pMOS row and drops onto the gate riser of the
# range_bar column at the pMOS gate level.
for x in (b1_range, gp_range, range_gate):
    high_range_tap(x)
row.vertical(range_bar, RANGE_Y, row.pmos_bottom)
row.via(VIA2, range_bar, RANGE_Y)
row.box(METAL3, gn_range - WIRE / 2, RANGE_Y - WIRE / 2, range_bar + 0.15, RANGE_Y + WIRE / 2)
row.box(METAL3, gn_range - WIRE / 2, row.pmos_bottom - 0.36 - 0.15, gn_range + WIRE / 2, RANGE_Y + WIRE / 2)
row.via(VIA2, gn_range, row.pmos_bottom - 0.36)

# SEGMENT A
# The last gap takes up the difference, so that A4 stands over B5 on one OUT riser.
row = UPPER
a1_gate, a1 = row.inverter(FIRST_X, A1_N, A1_P)
a2_gate, a2 = row.inverter(a1 + COLUMN_GAP, A2_N, A2_P)
a3_gate, a3 = row.inverter(a2 + COLUMN_GAP, A3_N, A3_P)
a4_n, a4_p, a4_gate = row.column(max(a3 + COLUMN_GAP, b5_x), OUT_N, OUT_P)
a4_out = row.output_drains(a4_n, a4_p, 0.0, row.vdd_rail + NWELL_EDGE)
row.track(0, a1, a2_gate, (a1, a2_gate))
row.track(0, a2, a3_gate, (a2, a3_gate))
row.track(0, a3, a4_gate, (a3, a4_gate))

# RAILS
LOWER.rails(WIDTH)
UPPER.rails(WIDTH, ptap=False)
LOWER.label(METAL1, "VSS", 1.0, 0.5)
UPPER.label(METAL1, "VDD", 1.0, UPPER.vdd_rail + 0.5)
# HIGH_RANGE in Metal5 over the VSS rail
LOWER.box(METAL5, 0.0, 0.35, WIDTH, 0.65)
LOWER.label(METAL5, "HIGH_RANGE", 0.3, 0.5)

# The two VDD rails are joined in metal at the right edge, because their wells are apart.
strap = WIDTH - 0.45
for row in (LOWER, UPPER):
    row.pcell("via_stack", strap, row.vdd_rail + 0.5, b_layer="Metal1", t_layer="Metal4", vn_columns=2,
              vn_rows=2, vt1_columns=2, vt1_rows=2)
top.shapes(layout.layer(*METAL4)).insert(db.DBox(strap - 0.35, 0.15, strap + 0.35, HEIGHT - 0.15))

# IN AND OUT
# IN rises on Metal4 from the lower edge over the gate risers of both input stages.
# OUT joins the two output pairs across the VSS rail and leaves at the upper edge.
in_lower = LOWER.world_y(LOWER.tracks[0])
in_upper = UPPER.world_y(UPPER.tracks[0])
top.shapes(layout.layer(*METAL4)).insert(db.DBox(IN_X - 0.1, 0.0, IN_X + 0.1, in_upper + 0.15))
for y in (in_lower, in_upper):
    top.shapes(layout.layer(*METAL3)).insert(db.DBox(IN_X - 0.2, y - 0.2, IN_X + 0.2, y + 0.2))
    top.shapes(layout.layer(*VIA3)).insert(db.DBox(IN_X - 0.095, y - 0.095, IN_X + 0.095, y + 0.095))
    top.shapes(layout.layer(*VIA2)).insert(db.DBox(IN_X - 0.095, y - 0.095, IN_X + 0.095, y + 0.095))
top.shapes(layout.layer(METAL4[0], 25)).insert(db.DText("IN", IN_X, 0.3))
top.shapes(layout.layer(METAL4[0], 25)).insert(db.DText("OUT", a4_out, HEIGHT - 0.5))

# GDS AND PICTURE
kit.write(layout, GDS, PNG, 900, round(900 * HEIGHT / WIDTH))
