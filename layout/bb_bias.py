import klayout.db as db

import kit

GDS, PNG = kit.paths("bb_bias")

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
NWELL = (31, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)

# PLACES (um)
ROW_X, ROW_Y = 3.0, 3.0      # left edge and body bottom of the termination row
PITCH = 5.0                  # termination pitch, 1 um between bodies
TERMINATION = (4.0, 4.5)     # rhigh width and length, as in the schematic
ROW = (None, "BBIP", "BBIN", "BBQP", "BBQN", None)  # None marks a dummy
DIVIDER_Y = 13.0             # body bottom of both divider resistors
DIVIDER = {"XRDN": (2.0, 6.4), "XRUP": (5.0, 25.6)}  # left edge and length, 1 um wide
TIE_Y = 10.0                 # substrate strip between the row and the divider
INVERTER_X, INVERTER_Y = 3.0, 45.0  # left edge and lower edge of the pmos actives
HEADER_X = INVERTER_X + 3.0
CAP_X, CAP_Y = 36.0, 1.0     # lower left corner of the first MIM
CAP_SIDE = 57.7              # two of these make the schematic's 10 pF
CAP_GAP = 2.0
RAIL = (0.5, 1.3)            # VSS rail on the left edge
VCM_RISER = 30.3             # centre of the Metal2 line from the row to the MIM tab
VCM_TAB_Y = 25.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bb_bias")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def stack(bottom, top_layer, x, y):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, x, y))


def via1(x, y):
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def rhigh(x, y, width, length):
    pcell("rhigh", x, y, w=f"{width}u", l=f"{length}u", b="0")


def tap(x, y, width, height):
    pcell("ptap1", x, y, w=f"{width:.2f}u", l=f"{height:.2f}u")


# TERMINATIONS
# Six equal resistors in one row, bodies upright. The upper contacts all sit on the VCM
# bar, and each dummy's lower contact is taken round its outer side to the same bar, so
# the dummies are shorted and LVS drops them.
width, length = TERMINATION
upper = ROW_Y + length + 0.15
bar_top = upper + 0.75
for index, name in enumerate(ROW):
    x = ROW_X + index * PITCH
    rhigh(x, ROW_Y, width, length)
    via1(x + width / 2, upper + 0.13)
    if name is None:
        outer = x - 0.9 if index == 0 else x + width + 0.4
        box(METAL1, min(outer, x), ROW_Y - 0.41, max(outer + 0.5, x + width), ROW_Y - 0.15)
        box(METAL1, outer, ROW_Y - 0.41, outer + 0.5, bar_top)
        continue

    # baseband pin on the lower edge, the same stub under every termination
    centre = x + width / 2
    box(METAL1, centre - 0.4, ROW_Y - 1.5, centre + 0.4, ROW_Y - 0.15)
    stack("Metal1", "Metal4", centre, ROW_Y - 1.1)
    box(METAL4, centre - 0.4, 0.0, centre + 0.4, ROW_Y - 0.7)
    label(METAL4, name, centre, 0.4)

row_right = ROW_X + (len(ROW) - 1) * PITCH + width
box(METAL1, ROW_X - 0.9, upper, row_right + 0.9, bar_top)
box(METAL2, ROW_X, upper - 0.2, row_right, bar_top)

# SUBSTRATE AND VSS
tap(RAIL[0], TIE_Y, 33.5, 1.0)
box(METAL1, RAIL[0], TIE_Y, RAIL[1], INVERTER_Y - 2.2)
label(METAL1, "VSS", (RAIL[0] + RAIL[1]) / 2, 30.0)

# DIVIDER
# Both lower contacts are VCM. XRDN's upper contact goes to the VSS rail and XRUP's to
# the header drain.
for x, body in DIVIDER.values():
    rhigh(x, DIVIDER_Y, 1.0, body)
    via1(x + 0.5, DIVIDER_Y - 0.28)
divider_bottom = DIVIDER_Y - 0.28
box(METAL2, DIVIDER["XRDN"][0], divider_bottom - 0.3, VCM_RISER + 0.3, divider_bottom + 0.3)
down_top = DIVIDER_Y + DIVIDER["XRDN"][1] + 0.28
box(METAL1, RAIL[0], down_top - 0.2, DIVIDER["XRDN"][0] + 0.98, down_top + 0.2)

# VCM
box(METAL2, VCM_RISER - 0.3, upper - 0.2, VCM_RISER + 0.3, VCM_TAB_Y + 0.3)
stack("Metal2", "TopMetal1", VCM_RISER + 1.5, VCM_TAB_Y)
box(METAL2, VCM_RISER - 0.3, VCM_TAB_Y - 0.3, VCM_RISER + 1.5, VCM_TAB_Y + 0.3)
box(TOPMETAL1, VCM_RISER + 0.45, VCM_TAB_Y - 1.5, CAP_X + 3.0, VCM_TAB_Y + 1.5)
label(METAL2, "VCM", VCM_RISER, 20.0)

# ENABLE INVERTER
# pmos over nmos with one poly gate between them, input on Metal2 from the left edge
x, y = INVERTER_X, INVERTER_Y
nmos_y = y - 1.6
pcell("nmos", x, nmos_y, model="sg13_lv_nmos", w="0.5u", l="0.13u", ng="1")
pcell("pmos", x, y, model="sg13_lv_pmos", w="1u", l="0.13u", ng="1")
tap(RAIL[0], nmos_y - 1.6, x + 1.0 - RAIL[0], 1.0)

box(POLY, x + 0.24, y - 0.92, x + 0.57, y - 0.18)
box(CONT, x + 0.325, y - 0.63, x + 0.485, y - 0.47)
box(METAL1, x + 0.24, y - 0.70, x + 0.57, y - 0.40)
box(VIA1, x + 0.31, y - 0.645, x + 0.5, y - 0.455)
box(METAL2, 0.0, y - 0.75, x + 0.605, y - 0.35)
label(METAL2, "EN", 0.4, y - 0.55)

box(METAL1, x + 0.58, nmos_y, x + 1.25, nmos_y + 0.5)
box(METAL1, x + 0.58, y, x + 1.25, y + 1.0)
box(METAL1, x + 0.9, nmos_y, x + 1.25, y + 1.0)
box(METAL1, x + 0.07, nmos_y - 0.8, x + 0.23, nmos_y)

# HEADER
# Two fingers, sources outside, drain in the middle up to XRUP on Metal2
pcell("pmos", HEADER_X, y, model="sg13_lv_pmos", w="4u", l="0.13u", ng="2")
box(POLY, HEADER_X + 0.24, y - 0.54, HEADER_X + 1.08, y - 0.18)
for finger in range(2):
    centre = HEADER_X + 0.405 + 0.51 * finger
    box(CONT, centre - 0.08, y - 0.44, centre + 0.08, y - 0.28)
box(METAL1, x + 0.9, y - 0.49, HEADER_X + 1.08, y - 0.23)
via1(HEADER_X + 0.66, y + 1.0)
rup_x, rup_length = DIVIDER["XRUP"]
rup_top = DIVIDER_Y + rup_length + 0.28
via1(rup_x + 0.5, rup_top)
box(METAL2, rup_x + 0.3, rup_top - 0.2, HEADER_X + 0.86, rup_top + 0.2)
box(METAL2, HEADER_X + 0.46, rup_top - 0.2, HEADER_X + 0.86, y + 1.2)

# well and VDD rail over both pmos
# The well tap stands beside the header, because a well over 3 um tall gets a generated
# nBuLay, which the tap's own nBuLay leaves too narrow (NBL.a).
pcell("ntap1", HEADER_X + 2.0, y + 0.5, w="1.0u", l="1.0u")
box(NWELL, x - 0.31, y - 0.31, HEADER_X + 3.24, y + 2.31)
rail = y + 2.8
for strip in (x + 0.07, HEADER_X + 0.07, HEADER_X + 1.09):
    box(METAL1, strip, y + 0.5, strip + 0.16, rail)
box(METAL1, HEADER_X + 2.08, y + 1.3, HEADER_X + 2.92, rail)
box(METAL1, RAIL[0], rail, HEADER_X + 3.0, rail + 0.6)
label(METAL1, "VDD", RAIL[0] + 0.4, rail + 0.3)

# VCM CAPACITOR
# Two equal MIMs on one Metal5 bottom plate (VSS), top plates joined on TopMetal1.
for index in range(2):
    pcell("cmim", CAP_X + index * (CAP_SIDE + CAP_GAP), CAP_Y, model="cap_cmim",
          w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
cap_right = CAP_X + 2 * CAP_SIDE + CAP_GAP
box(METAL5, CAP_X - 0.6, CAP_Y - 0.6, cap_right + 0.6, CAP_Y + CAP_SIDE + 0.6)
box(TOPMETAL1, CAP_X + CAP_SIDE - 3.0, VCM_TAB_Y - 1.5, CAP_X + CAP_SIDE + CAP_GAP + 3.0, VCM_TAB_Y + 1.5)

# bottom plate down to the substrate strip
box(METAL5, CAP_X - 2.5, TIE_Y - 0.2, CAP_X, TIE_Y + 1.2)
stack("Metal1", "Metal5", CAP_X - 1.6, TIE_Y + 0.5)
box(METAL1, RAIL[0], TIE_Y + 0.17, CAP_X - 1.2, TIE_Y + 0.83)

# GDS AND PICTURE
kit.write(layout, GDS, PNG, 1000, 400)
