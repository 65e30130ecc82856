#!/usr/bin/env python3
# ============================================================================
# savor_term_switch.py  Termination switch layout
# ============================================================================

from pathlib import Path

import gdstk

from drawing import Drawing, spread
from layers import (NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, MET1PIN, VIA1,
                    MET2, RPM, NSDM, PSDM, NPC)

CELL = "savor_term_switch"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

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
EXIT_WIDTH     = 640
STRAP_WIDTH    = 300
VSS_PAD_Y      = (-3000, -800)

cell = gdstk.Cell(CELL)

# RF paths for the current density table: the on switch carries the port's
# whole RF current, so its paths are sized against the kit's rms limits.
PATHS = []


def path(name, share, widths=None, cuts=None, layer=None):
    PATHS.append({"block": CELL, "path": name, "role": "switch_rms", "share": share,
                  "layer": layer or "+".join(widths), "cuts": cuts, "rms": True,
                  "widths_um": {key: value / 1000 for key, value in (widths or {}).items()}})

drawing = Drawing(cell)
box = drawing.box
contact_column = drawing.contact_column
tap_strip = drawing.tap_strip


def pin(name, x0, y0, x1, y1):
    drawing.pin(name, MET1PIN, x0, y0, x1, y1)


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
    return 6 * len(columns)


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

# Sources run down to the tap, drains up to the resistor heads. An inner
# column carries a quarter of the port current at its outer end, so it is
# doubled there by a met2 strap, and both widen once clear of the other
# kind. Straps stop short of the far end, which keeps mid to vss coupling low.
mid_y = ARRAY_Y - 2055
strap_end = SWITCH_WIDTH * 45 // 100
HANDOVER_TOP = ARRAY_Y - 400


def cuts_in(x0, y0, x1, y1):
    """via1 cuts filling a met1 and met2 overlap, 85 nm inside it."""
    count = 0
    for x in spread(x0 + 85, x1 - 85, 150, 320):
        for y in spread(y0 + 85, y1 - 85, 150, 320):
            box(VIA1, x, y, x + 150, y + 150)
            count += 1
    return count


for column in range(SWITCH_FINGERS + 1):
    x = SWITCH_X + 60 + FINGER_PITCH * column
    centre = x + 85
    share = (1 if column in (0, SWITCH_FINGERS) else 2) / SWITCH_FINGERS
    if column % 2 == 0:
        kind = "source"
        mcons = contact_column(x, 0, SWITCH_WIDTH, -850, SWITCH_WIDTH)
        narrow = (-200, SWITCH_WIDTH - strap_end)
        wide = (VSS_PAD_Y[0] + 200, -200)
        exit_y = (VSS_PAD_Y[0], -200)
        inner = strap_end
    else:
        kind = "drain"
        mcons = contact_column(x, 0, SWITCH_WIDTH, 0, mid_y + 100)
        narrow = (strap_end, SWITCH_WIDTH + 200)
        wide = (SWITCH_WIDTH + 200, HANDOVER_TOP)
        exit_y = (SWITCH_WIDTH + 200, mid_y + 100)
        inner = strap_end
    half = EXIT_WIDTH // 2
    box(MET1, centre - 130, narrow[0], centre + 130, narrow[1])
    box(MET2, centre - STRAP_WIDTH // 2, narrow[0], centre + STRAP_WIDTH // 2, narrow[1])
    box(MET1, centre - half, exit_y[0], centre + half, exit_y[1])
    box(MET2, centre - half, wide[0], centre + half, wide[1])
    for y in spread(narrow[0] + 85, narrow[1] - 85, 150, 320):
        box(VIA1, centre - 75, y, centre + 75, y + 150)
    handover = cuts_in(centre - half, wide[0], centre + half, wide[1])
    path(f"switch {kind} column, inner part", share * inner / SWITCH_WIDTH, widths={"met1": 260})
    path(f"switch {kind} column, outer part", share, widths={"met1": 260, "met2": STRAP_WIDTH})
    path(f"switch {kind} column exit", share, widths={"met1": EXIT_WIDTH})
    path(f"switch {kind} strap end", share, cuts=handover, layer="via1")
    path(f"switch {kind} column contacts", share, cuts=mcons, layer="mcon")

# vss pad under the switch, where the RF return leaves the cell
box(MET1, SWITCH_X - 400, VSS_PAD_Y[0], diff_x1 + 400, VSS_PAD_Y[1])
drawing.pin("vss", MET1PIN, SWITCH_X - 400, VSS_PAD_Y[0], diff_x1 + 400, VSS_PAD_Y[1])
path("switch vss pad", 1, widths={"met1": diff_x1 - SWITCH_X + 800})

# ----------------------------------------------------------------------------
# Series resistor units, port at the top, mid at the bottom
# ----------------------------------------------------------------------------

for unit in range(4):
    head_mcons = resistor(UNIT_PITCH * unit, ARRAY_Y, UNIT_WIDTH, UNIT_LENGTH)

array_x1 = UNIT_PITCH * 3 + UNIT_WIDTH
box(RPM, -200, ARRAY_Y - 2280, array_x1 + 200, ARRAY_Y + UNIT_LENGTH + 2280)
box(PSDM, -200, ARRAY_Y - 2280, array_x1 + 200, ARRAY_Y + UNIT_LENGTH + 2280)
box(MET1, 50, mid_y, array_x1 - 50, ARRAY_Y + 50)

# The units left of the switch reach it along the mid plate.
left_units = sum(UNIT_PITCH * unit < SWITCH_X for unit in range(4))
path("switch resistor heads", 1 / 4, cuts=head_mcons, layer="mcon")
path("switch mid plate", left_units / 4, widths={"met1": ARRAY_Y + 50 - mid_y})
box(MET1, 50, ARRAY_Y + UNIT_LENGTH - 50, array_x1 - 50, ARRAY_Y + UNIT_LENGTH + 2055)
pin("port", 50, ARRAY_Y + UNIT_LENGTH - 50, array_x1 - 50, ARRAY_Y + UNIT_LENGTH + 2055)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
