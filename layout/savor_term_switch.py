#!/usr/bin/env python3
# ============================================================================
# savor_term_switch.py  Termination switch layout
# ============================================================================

from pathlib import Path

import gdstk

CELL = "savor_term_switch"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
MET1PIN = (68, 16)
RPM     = (86, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

FINGER_PITCH   = 440
INVERTER_STEP  = 1600
SWITCH_X       = 16800
SWITCH_WIDTH   = 4000
SWITCH_FINGERS = 8
GATE_RES_X     = 1900
GATE_RES_Y     = 2900
ARRAY_Y        = 7100
UNIT_PITCH     = 6210
UNIT_WIDTH     = 5730
UNIT_LENGTH    = 550
LEFT_EDGE      = -1500
RIGHT_EDGE     = 20700

cell = gdstk.Cell(CELL)


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def pin(name, x0, y0, x1, y1):
    box(MET1PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                         layer=MET1PIN[0], texttype=MET1PIN[1]))


def spread(start, stop, size, pitch):
    """Cut positions of a given size and pitch, centred in [start, stop]."""
    count = (stop - start - size) // pitch + 1
    used = size + (count - 1) * pitch
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def contact_column(x, y0, y1, met1_y0, met1_y1):
    """Licons, li, mcons and met1 over diffusion from y0 to y1."""
    licons = spread(y0 + 60, y1 - 60, 170, 340)
    for y in licons:
        box(LICON, x, y, x + 170, y + 170)
    li_y0, li_y1 = licons[0] - 100, licons[-1] + 270
    box(LI, x, li_y0, x + 170, li_y1)
    for y in spread(li_y0 + 20, li_y1 - 20, 170, 360):
        box(MCON, x, y, x + 170, y + 170)
    box(MET1, x - 30, met1_y0, x + 200, met1_y1)


def tap_strip(x0, y0, x1, y1):
    box(TAP, x0, y0, x1, y1)
    box(PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    row = (y0 + y1) // 2 - 85
    row -= row % 5
    for x in spread(x0 + 120, x1 - 120, 170, 340):
        box(LICON, x, row, x + 170, row + 170)
    box(LI, x0, row - 120, x1, row + 290)
    for x in spread(x0 + 120, x1 - 120, 170, 360):
        box(MCON, x, row, x + 170, row + 170)
    box(MET1, x0, y0, x1, y1)


def resistor(x, y, width, length, horizontal=False):
    """res_high_po with contacted heads, origin at the body's lower-left."""
    def place(layer, u0, v0, u1, v1):
        if horizontal:
            box(layer, x + v0, y + u0, x + v1, y + u1)
        else:
            box(layer, x + u0, y + v0, x + u1, y + v1)

    place(POLY, 0, -2080, width, length + 2080)
    place(POLYRES, 0, 0, width, length)
    place(NPC, -95, -2175, width + 95, length + 2175)
    columns = [80] if width < 1000 else [285 + 710 * index for index in range(8)]
    for v0, v1 in ((-2000, 0), (length, length + 2000)):
        for u in columns:
            place(LICON, u, v0, u + 190, v1)
            for step in range(6):
                place(MCON, u + 10, v0 + 10 + 360 * step, u + 180, v0 + 180 + 360 * step)
    place(LI, 0, -2080, width, 80)
    place(LI, 0, length - 80, width, length + 2080)
    place(MET1, 50, -2055, width - 50, 50)
    place(MET1, 50, length - 50, width - 50, length + 2055)


# ----------------------------------------------------------------------------
# Substrate taps
# ----------------------------------------------------------------------------

tap_strip(LEFT_EDGE, -850, RIGHT_EDGE, -400)
tap_strip(LEFT_EDGE, 3750, 15500, 4200)
box(MET1, LEFT_EDGE, -850, LEFT_EDGE + 300, 4200)
pin("vss", LEFT_EDGE, -850, RIGHT_EDGE, -200)

# ----------------------------------------------------------------------------
# Gate drive inverters
# ----------------------------------------------------------------------------

for stage in range(2):
    x = stage * INVERTER_STEP

    # devices
    box(DIFF, x, 0, x + 730, 420)
    box(DIFF, x, 1015, x + 730, 1855)
    box(POLY, x + 290, -130, x + 440, 1985)

    # gate pad, reached from the left between the two diffusions
    box(POLY, x + 200, 530, x + 530, 860)
    box(LICON, x + 280, 610, x + 450, 780)
    box(NPC, x + 180, 510, x + 550, 880)
    box(LI, x - 600, 610, x + 530, 780)
    box(MCON, x - 580, 610, x - 410, 780)
    box(MET1, x - 640, 550, x - 350, 840)

    # source to the rails, drain joined across
    contact_column(x + 60, 0, 420, -850, 400)
    contact_column(x + 60, 1015, 1855, 1015, 2355)
    contact_column(x + 500, 0, 420, 0, 1855)
    contact_column(x + 500, 1015, 1855, 0, 1855)

box(NSDM, -125, -125, INVERTER_STEP + 855, 545)
box(PSDM, -125, 890, INVERTER_STEP + 855, 1980)

# well tap
box(TAP, -840, 1015, -430, 1855)
box(NSDM, -965, 890, -305, 1980)
contact_column(-720, 1015, 1855, 1015, 2355)
box(NWELL, -1020, 835, INVERTER_STEP + 910, 2035)

# inverter outputs
box(MET1, 470, 550, INVERTER_STEP - 350, 840)
box(MET1, INVERTER_STEP + 470, 1855, INVERTER_STEP + 700, GATE_RES_Y + 300)

box(MET1, -750, 2055, INVERTER_STEP + 260, 2355)
pin("vdd", -750, 2055, INVERTER_STEP + 260, 2355)
pin("en", -640, 550, -350, 840)

# ----------------------------------------------------------------------------
# Gate resistor
# ----------------------------------------------------------------------------

resistor(GATE_RES_X + 2080, GATE_RES_Y, 350, 10000, horizontal=True)
box(RPM, GATE_RES_X - 200, GATE_RES_Y - 460, GATE_RES_X + 14360, GATE_RES_Y + 810)
box(PSDM, GATE_RES_X - 200, GATE_RES_Y - 460, GATE_RES_X + 14360, GATE_RES_Y + 810)

# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

diff_x1 = SWITCH_X + 290 + FINGER_PITCH * SWITCH_FINGERS
gate_top = SWITCH_WIDTH
box(DIFF, SWITCH_X, 0, diff_x1, gate_top)
box(NSDM, SWITCH_X - 125, -125, diff_x1 + 125, gate_top + 125)

for finger in range(SWITCH_FINGERS):
    x = SWITCH_X + 290 + FINGER_PITCH * finger
    box(POLY, x, -130, x + 150, gate_top + 520)
    box(LICON, x - 10, gate_top + 270, x + 160, gate_top + 440)

last_gate = SWITCH_X + 290 + FINGER_PITCH * (SWITCH_FINGERS - 1)
box(POLY, SWITCH_X + 230, gate_top + 190, last_gate + 210, gate_top + 520)
box(NPC, SWITCH_X + 180, gate_top + 170, last_gate + 260, gate_top + 540)
box(LI, SWITCH_X - 700, gate_top + 190, last_gate + 240, gate_top + 520)
box(MCON, SWITCH_X - 640, gate_top + 270, SWITCH_X - 470, gate_top + 440)
box(MET1, SWITCH_X - 700, gate_top + 210, SWITCH_X - 410, gate_top + 500)

# gate resistor to the bar
box(MET1, GATE_RES_X + 13900, GATE_RES_Y + 50, SWITCH_X - 410, GATE_RES_Y + 300)
box(MET1, SWITCH_X - 700, GATE_RES_Y + 50, SWITCH_X - 410, gate_top + 500)

# sources down to the tap, drains up to the resistor heads
mid_y = ARRAY_Y - 2055
for column in range(SWITCH_FINGERS + 1):
    x = SWITCH_X + 60 + FINGER_PITCH * column
    if column % 2 == 0:
        contact_column(x, 0, SWITCH_WIDTH, -850, SWITCH_WIDTH)
    else:
        contact_column(x, 0, SWITCH_WIDTH, 0, mid_y + 100)

# ----------------------------------------------------------------------------
# Series resistor units, port at the top, mid at the bottom
# ----------------------------------------------------------------------------

for unit in range(4):
    resistor(UNIT_PITCH * unit, ARRAY_Y, UNIT_WIDTH, UNIT_LENGTH)

array_x1 = UNIT_PITCH * 3 + UNIT_WIDTH
box(RPM, -200, ARRAY_Y - 2280, array_x1 + 200, ARRAY_Y + UNIT_LENGTH + 2280)
box(PSDM, -200, ARRAY_Y - 2280, array_x1 + 200, ARRAY_Y + UNIT_LENGTH + 2280)
box(MET1, 50, mid_y, array_x1 - 50, ARRAY_Y + 50)
box(MET1, 50, ARRAY_Y + UNIT_LENGTH - 50, array_x1 - 50, ARRAY_Y + UNIT_LENGTH + 2055)
pin("port", 50, ARRAY_Y + UNIT_LENGTH - 50, array_x1 - 50, ARRAY_Y + UNIT_LENGTH + 2055)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
