#!/usr/bin/env python3
# ============================================================================
# savor_mixer.py  Ring mixer layout, cross-quad switches
# ============================================================================

from pathlib import Path

import gdstk

from drawing import Drawing, spread
from layers import (DIFF, POLY, POLYRES, LICON, LI, MCON, MET1, MET1PIN, VIA1,
                    MET2, MET2PIN, VIA2, MET3, MET3PIN, VIA3, MET4, RPM, CAPM, NSDM,
                    PSDM, NPC)

CELL = "savor_mixer"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

FINGER_PITCH = 440
FINGERS      = 4
FINGER_WIDTH = 5000
DEVICE_WIDTH = 290 + FINGER_PITCH * FINGERS
COLUMN_X     = {"a": 0, "b": 6000}
ROW_Y        = {"top": 5600, "bottom": 0}
STRAP_Y      = {"top": 7600, "bottom": 2000}
IF_BUS_Y     = (-1500, -1100)
LOP_X        = (3375, 3875)
LON_X        = (4175, 4675)
TOP_EDGE     = 12600
VSS_BUS_Y    = (11500, 11900)

CAP_SIDE     = 22570
CAP_X        = -7260
CAP_UPPER_Y  = -3000
CAP_LOWER_Y  = -27500

BLEED_X      = {"n2": -12340, "n1": -11510, "p1": -10680, "p2": -9850}
BLEED_Y      = -21000
BLEED_LENGTH = 30000

cell = gdstk.Cell(CELL)
drawing = Drawing(cell)
box = drawing.box
contact_column = drawing.contact_column
tap_strip = drawing.tap_strip
pin = drawing.pin


def resistor(x, y, width, length):
    """Vertical res_high_po with contacted heads, origin at the body's lower-left."""
    box(POLY, x, y - 2080, x + width, y + length + 2080)
    box(POLYRES, x, y, x + width, y + length)
    box(NPC, x - 95, y - 2175, x + width + 95, y + length + 2175)
    for y0 in (y - 2000, y + length):
        box(LICON, x + 80, y0, x + 270, y0 + 2000)
        for step in range(6):
            box(MCON, x + 90, y0 + 10 + 360 * step, x + 260, y0 + 180 + 360 * step)
    box(LI, x, y - 2080, x + width, y + 80)
    box(LI, x, y + length - 80, x + width, y + length + 2080)
    box(MET1, x + 50, y - 2055, x + width - 50, y + 50)
    box(MET1, x + 50, y + length - 50, x + width - 50, y + length + 2055)


def via_rows(layer, x0, x1, y0, count, size, pitch):
    for index in range(count):
        y = y0 + index * pitch
        box(layer, x0, y, x1, y + size)


def capacitor(x, y):
    """cap_mim_m3_1 of CAP_SIDE, via3 grid under a met4 top plate."""
    box(CAPM, x, y, x + CAP_SIDE, y + CAP_SIDE)
    box(MET3, x - 140, y - 140, x + CAP_SIDE + 140, y + CAP_SIDE + 140)
    cuts = spread(x + 140, x + CAP_SIDE - 140, 200, 400)
    rows = spread(y + 140, y + CAP_SIDE - 140, 200, 400)
    for cut_x in cuts:
        for cut_y in rows:
            box(VIA3, cut_x, cut_y, cut_x + 200, cut_y + 200)
    box(MET4, cuts[0] - 65, rows[0] - 65, cuts[-1] + 265, rows[-1] + 265)


# ----------------------------------------------------------------------------
# Switch quad
# ----------------------------------------------------------------------------
# Diagonal pairs share an LO phase. Rows carry the RF nodes and columns the IF
# nodes.

QUAD = {("a", "top"): "lop", ("b", "top"): "lon",
        ("a", "bottom"): "lon", ("b", "bottom"): "lop"}

for (column, row), phase in QUAD.items():
    x = COLUMN_X[column]
    y = ROW_Y[row]

    # fingers and gate bar
    box(DIFF, x, y, x + DEVICE_WIDTH, y + FINGER_WIDTH)
    if row == "top":
        bar_y = y + FINGER_WIDTH + 190
        poly_y = (y - 130, bar_y + 330)
    else:
        bar_y = y - 520
        poly_y = (bar_y, y + FINGER_WIDTH + 130)
    gates = [x + 290 + FINGER_PITCH * finger for finger in range(FINGERS)]
    for gate in gates:
        box(POLY, gate, poly_y[0], gate + 150, poly_y[1])
        box(LICON, gate - 10, bar_y + 80, gate + 160, bar_y + 250)
    box(POLY, x + 230, bar_y, gates[-1] + 210, bar_y + 330)
    box(NPC, x + 180, bar_y - 20, gates[-1] + 260, bar_y + 350)

    # source columns to the IF bus, drain columns to the RF strap
    for contact in range(FINGERS + 1):
        contact_x = x + 60 + FINGER_PITCH * contact
        if contact % 2 == 0:
            contact_column(contact_x, y, y + FINGER_WIDTH, IF_BUS_Y[0],
                           ROW_Y["top"] + FINGER_WIDTH)
        else:
            contact_column(contact_x, y, y + FINGER_WIDTH, y, y + FINGER_WIDTH, wide=True)
            via_rows(VIA1, contact_x + 10, contact_x + 160, STRAP_Y[row] + 85, 3, 150, 320)

    # gate contact at the inner end of the bar
    pad_x = 2200 if column == "a" else COLUMN_X["b"] - 470
    if column == "a":
        box(LI, x + 200, bar_y, pad_x + 320, bar_y + 330)
    else:
        box(LI, pad_x, bar_y, gates[-1] + 240, bar_y + 330)
    box(MCON, pad_x + 75, bar_y + 80, pad_x + 245, bar_y + 250)

    # LO stub on met2 to its vertical line on met3. The two bottom stubs cross
    # the other phase's line, so they sit at different heights.
    line = LOP_X if phase == "lop" else LON_X
    if row == "top":
        stub_y = (bar_y + 5, bar_y + 325)
        pad_y = stub_y
    elif column == "a":
        stub_y = (-120, 220)
        pad_y = (bar_y + 5, stub_y[1])
    else:
        stub_y = (-840, -520)
        pad_y = (stub_y[0], bar_y + 325)
    box(MET1, pad_x, pad_y[0], pad_x + 320, pad_y[1])
    via_y = (stub_y[0] + stub_y[1]) // 2 - 75
    box(VIA1, pad_x + 85, via_y, pad_x + 235, via_y + 150)
    box(MET2, min(pad_x, line[0]), stub_y[0], max(pad_x + 320, line[1]), stub_y[1])
    via_y = (stub_y[0] + stub_y[1]) // 2 - 100
    box(VIA2, line[0] + 150, via_y, line[0] + 350, via_y + 200)

for column in COLUMN_X.values():
    box(NSDM, column - 125, -125, column + DEVICE_WIDTH + 125,
        ROW_Y["top"] + FINGER_WIDTH + 125)

# LO lines, crossing both RF straps at right angles
box(MET3, LOP_X[0], -845, LOP_X[1], TOP_EDGE)
box(MET3, LON_X[0], -125, LON_X[1], TOP_EDGE)
pin("lop", MET3PIN, LOP_X[0], TOP_EDGE - 500, LOP_X[1], TOP_EDGE)
pin("lon", MET3PIN, LON_X[0], TOP_EDGE - 500, LON_X[1], TOP_EDGE)

# ----------------------------------------------------------------------------
# Bleed resistors
# ----------------------------------------------------------------------------

for name, x in BLEED_X.items():
    resistor(x, BLEED_Y, 350, BLEED_LENGTH)
    box(MET1, x - 20, BLEED_Y + BLEED_LENGTH - 50, x + 370, BLEED_Y + BLEED_LENGTH + 2055)

box(RPM, BLEED_X["n2"] - 460, BLEED_Y - 2280, BLEED_X["p2"] + 810, BLEED_Y + BLEED_LENGTH + 2280)
box(PSDM, BLEED_X["n2"] - 460, BLEED_Y - 2280, BLEED_X["p2"] + 810, BLEED_Y + BLEED_LENGTH + 2280)

# series joints at the bottom heads
for first, second in (("n2", "n1"), ("p1", "p2")):
    box(MET1, BLEED_X[first] + 50, BLEED_Y - 2055, BLEED_X[second] + 300, BLEED_Y + 50)

# RF straps, out to the top heads of the first units
head_via_y = BLEED_Y + BLEED_LENGTH + 800
for name, row in (("p1", "top"), ("n1", "bottom")):
    x = BLEED_X[name]
    box(MET2, x - 40, STRAP_Y[row], COLUMN_X["b"] + 1610, STRAP_Y[row] + 1000)
    box(MET2, x - 40, STRAP_Y[row], x + 390, head_via_y + 1000)
    via_rows(VIA1, x + 100, x + 250, head_via_y, 3, 150, 320)
pin("rfp", MET2PIN, BLEED_X["p1"] - 40, STRAP_Y["top"], BLEED_X["p1"] + 390, STRAP_Y["top"] + 1000)
pin("rfn", MET2PIN, BLEED_X["n1"] - 40, STRAP_Y["bottom"], BLEED_X["n1"] + 390,
    STRAP_Y["bottom"] + 1000)

# common-mode ends joined above the heads
vcm_y = (11300, 11700)
for name in ("n2", "p2"):
    x = BLEED_X[name]
    box(MET2, x - 40, head_via_y - 100, x + 390, vcm_y[1])
    via_rows(VIA1, x + 100, x + 250, head_via_y, 3, 150, 320)
box(MET2, BLEED_X["n2"] - 40, vcm_y[0], BLEED_X["p2"] + 390, vcm_y[1])
pin("vcm", MET2PIN, BLEED_X["n2"] - 40, vcm_y[0], BLEED_X["p2"] + 390, vcm_y[1])

# ----------------------------------------------------------------------------
# Substrate taps
# ----------------------------------------------------------------------------

tap_strip(-900, -520, -450, VSS_BUS_Y[1])
tap_strip(COLUMN_X["b"] + DEVICE_WIDTH + 450, -520, COLUMN_X["b"] + DEVICE_WIDTH + 900,
          VSS_BUS_Y[1])
tap_strip(-13800, BLEED_Y - 2000, -13350, VSS_BUS_Y[1])
pin("vss", MET1PIN, -13800, VSS_BUS_Y[0], COLUMN_X["b"] + DEVICE_WIDTH + 900, VSS_BUS_Y[1])
box(MET1, -13800, VSS_BUS_Y[0], COLUMN_X["b"] + DEVICE_WIDTH + 900, VSS_BUS_Y[1])

# ----------------------------------------------------------------------------
# IF capacitor
# ----------------------------------------------------------------------------
# The upper unit has ifp on top and the lower unit ifn, so each IF node carries
# one bottom plate. ifp comes down the left side and ifn down the right, both
# on met4.

capacitor(CAP_X, CAP_UPPER_Y - CAP_SIDE)
capacitor(CAP_X, CAP_LOWER_Y - CAP_SIDE)

ifp_bus = (COLUMN_X["a"] + 30, COLUMN_X["a"] + DEVICE_WIDTH - 30)
ifn_bus = (COLUMN_X["b"] + 30, COLUMN_X["b"] + DEVICE_WIDTH - 30)
box(MET1, ifp_bus[0], IF_BUS_Y[0], ifp_bus[1], IF_BUS_Y[1])
box(MET1, ifn_bus[0], IF_BUS_Y[0], ifn_bus[1], IF_BUS_Y[1])
pin("ifp", MET1PIN, ifp_bus[0], IF_BUS_Y[0], ifp_bus[1], IF_BUS_Y[1])
pin("ifn", MET1PIN, ifn_bus[0], IF_BUS_Y[0], ifn_bus[1], IF_BUS_Y[1])

# ifp stack to met4, then the upper top plate and the lower bottom plate
box(VIA1, 925, -1375, 1075, -1225)
box(MET2, 700, IF_BUS_Y[0], 1300, IF_BUS_Y[1])
box(VIA2, 900, -1400, 1100, -1200)
box(MET3, 650, IF_BUS_Y[0], 1350, IF_BUS_Y[1])
box(VIA3, 900, -1400, 1100, -1200)
box(MET4, -8400, IF_BUS_Y[0], 1300, IF_BUS_Y[1])
box(MET4, 700, CAP_UPPER_Y - 200, 1300, IF_BUS_Y[1])
box(MET4, -8400, CAP_LOWER_Y - 1200, -7900, IF_BUS_Y[1])
box(MET3, -8500, CAP_LOWER_Y - 1300, CAP_X, CAP_LOWER_Y + 100)
box(VIA3, -8250, CAP_LOWER_Y - 900, -8050, CAP_LOWER_Y - 700)

# ifn to the upper bottom plate, then down to the lower top plate
box(MET3, 6000, CAP_UPPER_Y, 7100, IF_BUS_Y[1])
box(VIA1, 6275, -1375, 6425, -1225)
box(MET2, 6200, IF_BUS_Y[0], 6900, IF_BUS_Y[1])
box(VIA2, 6450, -1400, 6650, -1200)
box(VIA3, 6750, -1400, 6950, -1200)
box(MET4, 6685, IF_BUS_Y[0], 16500, IF_BUS_Y[1])
box(MET4, 16000, CAP_LOWER_Y - 1000, 16500, IF_BUS_Y[1])
box(MET4, CAP_X + CAP_SIDE - 300, CAP_LOWER_Y - 1000, 16500, CAP_LOWER_Y - 500)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
