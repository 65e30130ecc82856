#!/usr/bin/env python3
# ============================================================================
# savor_decap.py  Damped core supply decoupling layout
# ============================================================================

from pathlib import Path

import gdstk

from drawing import Drawing, spread
from layers import (DIFF, POLY, LICON, LI, MCON, MET1, MET2, MET3, MET4, MET4PIN, RPM, NSDM,
                    PSDM, NPC)

CELL = "savor_decap"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

# Capacitor pairs: two rows of fingers on a shared centre bar, vss rails
# between pairs. Magic measures LU.2 from the rails' tap contacts, so the far
# edge of a row stays within 15 um of them: that sets the rail height and the
# gaps on the way out to the outer bar.
FINGERS      = 56
FINGER_W     = 14000
FINGER_L     = 2000
FINGER_PITCH = FINGER_L + 290
PAIRS        = 4
RAIL         = 500
OUTER_BAR    = (600, 1030)
ROW          = (1180, 1180 + FINGER_W)
CENTRE_BAR   = (ROW[1] + 150, ROW[1] + 1110)
PAIR_PITCH   = CENTRE_BAR[0] + CENTRE_BAR[1] - RAIL
ISLAND_HALF  = 800

# vss islands on the rails, with damp met3 bridges between them
RAIL_ISLAND  = 6000
BRIDGE       = 2000

# damping units, two rows with their vdd heads back to back
UNITS        = 16
UNIT_W       = 5730
UNIT_L       = 1000
UNIT_PITCH   = UNIT_W + 480
HEAD         = 2080
VDD_ISLAND   = 3000

# ring and planes
RING         = 600
RING_GAP     = 500
WIDE_GAP     = 400

cell = gdstk.Cell(CELL)
drawing = Drawing(cell)
box = drawing.box
via_array = drawing.via_array
tap_strip = drawing.tap_strip

x0 = 0
x1 = FINGERS * FINGER_PITCH + 290
ring_x = (x0 - RING_GAP - RING, x1 + RING_GAP + RING)
holes = []


def rail(y, islands=True):
    """vss tap rail from ring to ring, stacked to the met4 plane."""
    tap_strip(ring_x[0], y, ring_x[1], y + RAIL)
    via_array(1, ring_x[0], y, ring_x[1], y + RAIL)
    if not islands:
        via_array(2, x0, y, x1, y + RAIL)
        via_array(3, x0, y, x1, y + RAIL)
        return
    for start in spread(x0, x1, RAIL_ISLAND, RAIL_ISLAND + BRIDGE + 2 * WIDE_GAP):
        via_array(2, start, y, start + RAIL_ISLAND, y + RAIL)
        via_array(3, start, y, start + RAIL_ISLAND, y + RAIL)
        holes.append((start, y, start + RAIL_ISLAND, y + RAIL))


def ring_sides(y0, y1):
    """Side taps between two rails, joined to them on met1."""
    for left in (ring_x[0], ring_x[1] - RING):
        tap_strip(left, y0 + 300, left + RING, y1 - 300)
        box(PSDM, left - 125, y0, left + RING + 125, y1)
        box(MET1, left, y0, left + RING, y1)


# ----------------------------------------------------------------------------
# Capacitor pairs
# ----------------------------------------------------------------------------
# Every finger is contacted at both ends, on the centre bar and on an outer
# bar. Contacted at one end only, the 14 um poly fingers would put about
# 0.3 ohm in series with the array instead of about 0.09 ohm.

fingers = [x0 + 290 + index * FINGER_PITCH for index in range(FINGERS)]
columns = [x0 + 145 + index * FINGER_PITCH for index in range(FINGERS + 1)]
licons = spread(x0 + 290, x1 - 290, 170, 340)
mcons = spread(x0 + 290, x1 - 290, 170, 360)


def half(base, upper):
    """One row of a pair and its outer bar, mirrored about the centre bar for the upper."""
    mirror = base + PAIR_PITCH + RAIL

    def span(low, high):
        return (base + low, base + high) if not upper else (mirror - high, mirror - low)

    def rect(layer, xa, low, xb, high):
        ya, yb = span(low, high)
        box(layer, xa, ya, xb, yb)

    # diffusion and the source and drain columns out to the rail
    row = span(*ROW)
    rect(DIFF, x0, ROW[0], x1, ROW[1])
    rect(NSDM, x0 - 125, ROW[0] - 125, x1 + 125, ROW[1] + 125)
    reach = span(0, ROW[1])
    for centre in columns:
        drawing.contact_column(centre - 85, row[0], row[1], reach[0], reach[1])

    # outer bar, contacted along its length
    bar = OUTER_BAR
    rect(POLY, x0 + 190, bar[0], x1 - 190, bar[1])
    contact = (bar[0] + 150, bar[0] + 320)
    for x in licons:
        rect(LICON, x, contact[0], x + 170, contact[1])
    rect(LI, x0 + 210, contact[0] - 80, x1 - 210, contact[1] + 80)
    rect(NPC, x0 + 190, contact[0] - 100, x1 - 190, contact[1] + 100)

    # islands between the vss columns, up to a damp strap on met2
    for finger in fingers:
        centre = finger + FINGER_L // 2
        for x in spread(centre - ISLAND_HALF + 60, centre + ISLAND_HALF - 60, 170, 360):
            rect(MCON, x, contact[0], x + 170, contact[1])
        island = span(bar[0] + 60, bar[0] + 740)
        via_array(1, centre - ISLAND_HALF, island[0], centre + ISLAND_HALF, island[1])
    rect(MET2, x0 + 190, bar[0] + 60, x1 - 190, bar[0] + 1150)
    cuts = span(bar[0] + 350, bar[0] + 1150)
    via_array(2, x0 + 190, cuts[0], x1 - 190, cuts[1])


def pair(base):
    half(base, False)
    half(base, True)
    for finger in fingers:
        box(POLY, finger, base + OUTER_BAR[0], finger + FINGER_L,
            base + PAIR_PITCH + RAIL - OUTER_BAR[0])

    # centre bar, two contact rows
    bar0, bar1 = base + CENTRE_BAR[0], base + CENTRE_BAR[1]
    box(POLY, x0 + 190, bar0, x1 - 190, bar1)
    rows = (bar0 + 150, bar1 - 320)
    for y in rows:
        for x in licons:
            box(LICON, x, y, x + 170, y + 170)
        for x in mcons:
            box(MCON, x, y, x + 170, y + 170)
    box(LI, x0 + 210, rows[0] - 80, x1 - 210, rows[1] + 250)
    box(NPC, x0 + 190, rows[0] - 100, x1 - 190, rows[1] + 270)
    via_array(1, x0 + 190, bar0 + 20, x1 - 190, bar1 - 20)
    via_array(2, x0 + 190, bar0 + 20, x1 - 190, bar1 - 20)


for index in range(PAIRS):
    base = index * PAIR_PITCH
    pair(base)
    rail(base, islands=index > 0)
    ring_sides(base + RAIL, base + PAIR_PITCH)
cap_top = PAIRS * PAIR_PITCH
rail(cap_top)

# ----------------------------------------------------------------------------
# Damping units
# ----------------------------------------------------------------------------
# The lower row has its damp heads on the capacitors' top rail and the upper
# row faces it with its vdd heads, so both rows share one vdd band. The upper
# row's damp heads reach the met3 plane through bridges between vdd islands.

units_x = [x0 + (x1 - x0 - UNITS * UNIT_PITCH + 480) // 2 + index * UNIT_PITCH
           for index in range(UNITS)]
band_x = (units_x[0] + 50, units_x[-1] + UNIT_W - 50)
lower_body = cap_top + RAIL + 480 + HEAD
upper_body = lower_body + UNIT_L + 2 * HEAD + 480
for x in units_x:
    drawing.resistor(x, lower_body, UNIT_W, UNIT_L)
    drawing.resistor(x, upper_body, UNIT_W, UNIT_L)
array_y = (lower_body - HEAD - 200, upper_body + UNIT_L + HEAD + 200)
box(RPM, units_x[0] - 200, array_y[0], units_x[-1] + UNIT_W + 200, array_y[1])
top_rail = array_y[1] - 200 + 480
box(PSDM, units_x[0] - 200, cap_top + RAIL, units_x[-1] + UNIT_W + 200, top_rail)

# heads joined into bands
damp_bands = [(lower_body - HEAD + 25, lower_body + 50),
              (upper_body + UNIT_L - 50, upper_body + UNIT_L + HEAD - 25)]
vdd_band = (lower_body + UNIT_L - 50, upper_body + 50)
for low, high in damp_bands:
    via_array(1, band_x[0], low, band_x[1], high)
    via_array(2, band_x[0], low, band_x[1], high)
via_array(1, band_x[0], vdd_band[0], band_x[1], vdd_band[1])
for x in units_x:
    left = x + (UNIT_W - VDD_ISLAND) // 2
    via_array(2, left, vdd_band[0], left + VDD_ISLAND, vdd_band[1])
    via_array(3, left, vdd_band[0], left + VDD_ISLAND, vdd_band[1])
    holes.append((left, vdd_band[0], left + VDD_ISLAND, vdd_band[1]))

# ring above and beside the units
tap_strip(ring_x[0], top_rail, ring_x[1], top_rail + RAIL)
ring_sides(cap_top + RAIL, top_rail)

# ----------------------------------------------------------------------------
# Planes
# ----------------------------------------------------------------------------
# The ripple current spreads in planes rather than along straps: damp on met3
# over both arrays, vss on met4 over the capacitors and vdd on met4 over the
# units. A long strap fed from one end would add tenths of an ohm.

# damp, round the vss and vdd islands

plane = gdstk.rectangle((x0 / 1000, (RAIL + WIDE_GAP) / 1000), (x1 / 1000, damp_bands[1][1] / 1000))
cutouts = [gdstk.rectangle(((xa - WIDE_GAP) / 1000, (ya - WIDE_GAP) / 1000),
                           ((xb + WIDE_GAP) / 1000, (yb + WIDE_GAP) / 1000))
           for xa, ya, xb, yb in holes]
for polygon in gdstk.boolean(plane, cutouts, "not", layer=MET3[0], datatype=MET3[1]):
    cell.add(polygon)

# vss and vdd, split between the capacitors' top rail and the vdd band
split = (vdd_band[0] + cap_top + RAIL) // 2
split -= split % 5
box(MET4, x0, 0, x1, split - WIDE_GAP // 2)
box(MET4, x0, split + WIDE_GAP // 2, x1, top_rail + RAIL)
drawing.pin("vss", MET4PIN, x0, 0, x1, split - WIDE_GAP // 2)
drawing.pin("vdd", MET4PIN, x0, split + WIDE_GAP // 2, x1, top_rail + RAIL)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
