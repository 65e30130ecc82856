#!/usr/bin/env python3
# ============================================================================
# savor_coupler.py  Bridge coupler layout, common-centroid res_high_po array
# ============================================================================

import os

import gdstk

from layers import (TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3,
                    VIA3, MET4, RPM, PSDM, NPC, PIN)

# ----------------------------------------------------------------------------
# Geometry, integer nm
# ----------------------------------------------------------------------------
WIDTH      = 5730     # unit body width, the kit's 5p73 model
LENGTH_A   = 5730     # Ra, Rb and ring dummies, 397 ohm
LENGTH_R   = 5870     # Rref and port dummies, 405 ohm
HEAD       = 2080
PITCH_X    = 6210     # the kit generator's pitch
PITCH_Y    = 10560
COLUMNS    = "ABBARDRBAAB"
ROWS       = 4

STRAP      = 1500     # Ra and Rb straps, met3, equal in both arms
STRAP_WIDE = 2595     # Rref straps, with met4 above, and the port dummies'
STRAP_EDGE = 15
SPINE      = 5100     # port and ref spines, met3
RAIL       = 5500     # vss rail, met4
TOP_RAIL   = 1500     # top vss rail, met4, sized for equal port and ref loading
RFIN_SPINE = 3000     # rfin spine, met4
GAP_WIDE   = 400      # met3 and met4 spacing beside wires over 3 um
TAP_GAP    = 600
TAP_WIDTH  = 410
PIN_PAD    = 2000

CENTRE_X = ((len(COLUMNS) - 1) * PITCH_X + WIDTH) // 2
CENTRE_Y = (ROWS - 1) * PITCH_Y // 2

# rail and spines, the ref spine being the port spine turned about the centre
RAIL_BOTTOM  = (-9500, -9500 + RAIL)
SPINE_BOTTOM = (RAIL_BOTTOM[0] - GAP_WIDE - SPINE, RAIL_BOTTOM[0] - GAP_WIDE)
RFIN_BAND    = (CENTRE_Y - RFIN_SPINE // 2, CENTRE_Y + RFIN_SPINE // 2)

# head nets by column type, bottom then top
HEAD_NETS = {"A": ("port", "rfin"), "B": ("rfin", "ref"),
             "R": ("vss", "ref"), "D": ("port", "port")}


def rotate_y(y):
    return 2 * CENTRE_Y - y


def rotate_x(x):
    return 2 * CENTRE_X - x


def column_x(column):
    return column * PITCH_X


def row_y(row):
    return row * PITCH_Y


def length_of(kind):
    return LENGTH_R if kind in "RD" else LENGTH_A


def straps_of(column):
    """Left and right strap x spans of a column, with their nets."""
    x0 = column_x(column)
    kind = COLUMNS[column]
    width = STRAP if kind in "AB" else STRAP_WIDE
    left = (x0 + STRAP_EDGE, x0 + STRAP_EDGE + width)
    right = (x0 + WIDTH - STRAP_EDGE - width, x0 + WIDTH - STRAP_EDGE)
    nets = {"A": ("port", "rfin"), "B": ("rfin", "ref"), "D": ("port", "port"),
            "R": ("vss", "ref") if column < len(COLUMNS) // 2 else ("ref", "vss")}[kind]
    return [(left, nets[0]), (right, nets[1])]


def head_spans(kind, row):
    """Met1 y spans of the bottom and top heads of a unit."""
    half = length_of(kind) // 2
    bottom = row_y(row) - half
    top = row_y(row) + half
    return (bottom - HEAD + 25, bottom + 50), (top - 50, top + HEAD - 25)


def strap_span(kind, net):
    """Vertical extent of a strap, from its spine or rail to its last head."""
    low_head = head_spans(kind, 0)
    high_head = head_spans(kind, ROWS - 1)
    if net == "port" and kind == "A":
        return SPINE_BOTTOM[0], high_head[0][1]
    if net == "port":
        return SPINE_BOTTOM[0], high_head[1][1]
    if net == "ref":
        return low_head[1][0], rotate_y(SPINE_BOTTOM[0])
    if net == "vss":
        return RAIL_BOTTOM[0], high_head[0][1]
    if kind == "A":
        return low_head[1][0], high_head[1][1]
    return low_head[0][0], high_head[0][1]


def top_rail():
    """Met4 boxes of the top vss rail, the bottom rail turned about the centre.

    It stops short of the Rref columns' ref met4, so every Rb strap passes
    under vss as every Ra strap does at the bottom.
    """
    x0 = column_x(-1) + 50
    y0 = rotate_y(sum(RAIL_BOTTOM) // 2) - TOP_RAIL // 2
    y1 = y0 + TOP_RAIL
    ref_met4 = [span for column in range(len(COLUMNS)) for span in doubled_spans(column, "ref")]
    left = min(span[0] for span in ref_met4) - GAP_WIDE
    right = max(span[2] for span in ref_met4) + GAP_WIDE
    return [(x0, y0, left, y1), (right, y0, rotate_x(x0), y1)]


def pin_pads():
    """Connection point of each pin, its net, layer and centre."""
    port_y = sum(SPINE_BOTTOM) // 2
    return [("rfin", MET4, CENTRE_X, CENTRE_Y),
            ("port", MET3, CENTRE_X, port_y),
            ("ref", MET3, CENTRE_X, rotate_y(port_y)),
            ("vss", MET4, CENTRE_X, sum(RAIL_BOTTOM) // 2)]


def rail_plate():
    """Met4 joining the vss rail to both Rref columns' vss met4 across the port dummies."""
    left = doubled_spans(len(COLUMNS) // 2 - 1, "vss")[0]
    right = doubled_spans(len(COLUMNS) // 2 + 1, "vss")[0]
    ref_bottom = strap_span("R", "ref")[0]
    return left[2], RAIL_BOTTOM[1], right[0], ref_bottom - GAP_WIDE


def cut_count(span, size, pitch, margin):
    return (span - 2 * margin - size) // pitch + 1


def doubled_spans(column, net):
    """Met4 boxes over an Rref strap, clear of the rfin spine.

    The vss met4 spreads over the neighbouring column's rfin strap, which needs
    no met4 there, to lower the Rref arm's return.
    """
    kind = COLUMNS[column]
    if kind != "R":
        return []
    (x0, x1), = [span for span, strap_net in straps_of(column) if strap_net == net]
    if net == "vss" and column < len(COLUMNS) // 2:
        x0 = column_x(column - 1) + 3000
    elif net == "vss":
        x1 = column_x(column + 1) + WIDTH - 3000
    y0, y1 = strap_span(kind, net)
    spans = [(y0, RFIN_BAND[0] - GAP_WIDE), (RFIN_BAND[1] + GAP_WIDE, y1)]
    return [(x0, low, x1, high) for low, high in spans if high > low]


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("savor_coupler")

    def box(layer, x0, y0, x1, y1):
        assert all(value % 5 == 0 for value in (x0, y0, x1, y1))
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))

    def label(net, layer, x, y):
        pin = PIN[layer]
        cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=pin[0], texttype=pin[1]))

    def cuts(layer, size, pitch, x0, y0, x1, y1, margin):
        """Centred array of square cuts inside a box, kept margin from its edges."""
        count_x = cut_count(x1 - x0, size, pitch, margin)
        count_y = cut_count(y1 - y0, size, pitch, margin)
        start_x = x0 + (x1 - x0 - (count_x - 1) * pitch - size) // 2 // 5 * 5
        start_y = y0 + (y1 - y0 - (count_y - 1) * pitch - size) // 2 // 5 * 5
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch
                box(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------------------
    # Resistor units
    # ------------------------------------------------------------------------
    def unit(x0, yc, length, dummy, shielded=True):
        bottom = yc - length // 2
        top = yc + length // 2
        box(POLY, x0, bottom - HEAD, x0 + WIDTH, top + HEAD)
        box(POLYRES, x0, bottom, x0 + WIDTH, top)
        box(NPC, x0 - 95, bottom - HEAD - 95, x0 + WIDTH + 95, top + HEAD + 95)
        for head_low in (bottom - 2000, top):
            for k in range(8):
                lx = x0 + 285 + k * 710
                box(LICON, lx, head_low, lx + 190, head_low + 2000)
                for m in range(6):
                    my = head_low + 10 + m * 360
                    box(MCON, lx + 10, my, lx + 180, my + 170)
        box(LI, x0, bottom - HEAD, x0 + WIDTH, bottom + 80)
        box(LI, x0, top - 80, x0 + WIDTH, top + HEAD)
        if dummy and shielded:
            box(MET1, x0 + 50, bottom - HEAD + 25, x0 + WIDTH - 50, top + HEAD - 25)
            return
        if dummy:
            box(MET1, x0 + 50, bottom - HEAD + 25, x0 + 650, top + HEAD - 25)
        for y0, y1 in ((bottom - HEAD + 25, bottom + 50), (top - 50, top + HEAD - 25)):
            box(MET1, x0 + 50, y0, x0 + WIDTH - 50, y1)

    for column, kind in enumerate(COLUMNS):
        for row in range(ROWS):
            unit(column_x(column), row_y(row), length_of(kind), False)

    ring = [(c, r) for c in range(-1, len(COLUMNS) + 1) for r in (-1, ROWS)]
    ring += [(c, r) for c in (-1, len(COLUMNS)) for r in range(ROWS)]
    # The ring rows under the spines keep met1 on their heads and one edge
    # only, so the spines see the dummies' poly rather than a vss plate.
    for column, row in ring:
        under_spine = 0 <= column < len(COLUMNS)
        unit(column_x(column), row_y(row), LENGTH_A, True, not under_spine)

    # one rpm over every unit
    poly_x0 = column_x(-1)
    poly_x1 = column_x(len(COLUMNS)) + WIDTH
    poly_y0 = row_y(-1) - LENGTH_A // 2 - HEAD
    poly_y1 = row_y(ROWS) + LENGTH_A // 2 + HEAD
    box(RPM, poly_x0 - 200, poly_y0 - 200, poly_x1 + 200, poly_y1 + 200)

    # ------------------------------------------------------------------------
    # Straps, met3, with vias onto their own heads
    # ------------------------------------------------------------------------
    # Each head carries met2 only under its own strap, to keep the other net's
    # strap off it.
    for column, kind in enumerate(COLUMNS):
        for (x0, x1), net in straps_of(column):
            y0, y1 = strap_span(kind, net)
            box(MET3, x0, y0, x1, y1)
            for row in range(ROWS):
                for head, head_net in zip(head_spans(kind, row), HEAD_NETS[kind]):
                    if head_net == net:
                        left = max(x0, column_x(column) + 50)
                        right = min(x1, column_x(column) + WIDTH - 50)
                        box(MET2, left, head[0], right, head[1])
                        cuts(VIA1, 150, 320, left, head[0], right, head[1], 85)
                        cuts(VIA2, 200, 400, left, head[0], right, head[1], 85)
            if net == "rfin":
                cuts(VIA3, 200, 400, x0, RFIN_BAND[0], x1, RFIN_BAND[1], 90)
            if net == "vss":
                cuts(VIA3, 200, 400, x0, RAIL_BOTTOM[0], x1, RAIL_BOTTOM[1], 90)
            for left, y0, right, y1 in doubled_spans(column, net):
                box(MET4, left, y0, right, y1)
                if net == "vss":
                    y0 = max(y0, RAIL_BOTTOM[1] + 100)
                cuts(VIA3, 200, 400, x0, y0, x1, y1, 90)

    # ------------------------------------------------------------------------
    # Spines and vss rail
    # ------------------------------------------------------------------------
    port_x = [x for column, kind in enumerate(COLUMNS)
              for (x, net) in straps_of(column) if net == "port"]
    port_x0 = min(x[0] for x in port_x)
    port_x1 = max(x[1] for x in port_x)
    box(MET3, port_x0, SPINE_BOTTOM[0], port_x1, SPINE_BOTTOM[1])
    box(MET3, rotate_x(port_x1), rotate_y(SPINE_BOTTOM[1]),
        rotate_x(port_x0), rotate_y(SPINE_BOTTOM[0]))

    rfin_x0 = straps_of(0)[1][0][0]
    box(MET4, rfin_x0, RFIN_BAND[0], rotate_x(rfin_x0), RFIN_BAND[1])

    # side columns stacked down to the ring dummies' met1
    ring_x0 = column_x(-1) + 50
    ring_x1 = column_x(-1) + WIDTH - 50
    ring_y0 = RAIL_BOTTOM[0]
    box(MET4, ring_x0, ring_y0, rotate_x(ring_x0), RAIL_BOTTOM[1])
    for rail in top_rail():
        box(MET4, *rail)
    box(MET4, *rail_plate())
    for x0, x1 in ((ring_x0, ring_x1), (rotate_x(ring_x1), rotate_x(ring_x0))):
        box(MET4, x0, ring_y0, x1, rotate_y(ring_y0))
        for row in range(ROWS):
            y0 = row_y(row) - 2500
            y1 = row_y(row) + 2500
            box(MET2, x0, y0, x1, y1)
            box(MET3, x0, y0, x1, y1)
            cuts(VIA1, 150, 320, x0, y0, x1, y1, 85)
            cuts(VIA2, 200, 400, x0, y0, x1, y1, 85)
            cuts(VIA3, 200, 400, x0, y0, x1, y1, 90)

    # ------------------------------------------------------------------------
    # Substrate tap ring
    # ------------------------------------------------------------------------
    inner = (poly_x0 - TAP_GAP, poly_y0 - TAP_GAP, poly_x1 + TAP_GAP, poly_y1 + TAP_GAP)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]
    for x0, y0, x1, y1 in sides:
        for layer in (TAP, LI, MET1):
            box(layer, x0, y0, x1, y1)
        along_x = x1 - x0 > y1 - y0
        span = (x1 - x0) if along_x else (y1 - y0)
        for k in range((span - 2 * TAP_WIDTH) // 510):
            offset = TAP_WIDTH + 170 + k * 510
            cx = x0 + offset if along_x else x0 + 120
            cy = y0 + 120 if along_x else y0 + offset
            box(LICON, cx, cy, cx + 170, cy + 170)
            box(MCON, cx, cy, cx + 170, cy + 170)

    # The resistors' psdm is widened over the tap ring, because two separate
    # implants would sit closer than their 0.38 um spacing.
    box(PSDM, outer[0] - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125)

    # ring dummies strapped to the tap ring
    for column, row in ring:
        x0 = column_x(column)
        y_low = row_y(row) - LENGTH_A // 2 - HEAD + 25
        y_high = row_y(row) + LENGTH_A // 2 + HEAD - 25
        if row == -1:
            box(MET1, x0 + 1000, inner[1] - 100, x0 + WIDTH - 1000, y_low)
        if row == ROWS:
            box(MET1, x0 + 1000, y_high, x0 + WIDTH - 1000, inner[3] + 100)
        if column == -1:
            box(MET1, inner[0] - 100, y_low + 1000, x0 + 50, y_high - 1000)
        if column == len(COLUMNS):
            box(MET1, x0 + WIDTH - 50, y_low + 1000, inner[2] + 100, y_high - 1000)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    # The level above connects only on these pads. The balance holds for
    # rfin at the centre of its spine and for port and ref at points turned
    # about the array centre.
    for net, layer, x, y in pin_pads():
        pin = PIN[layer]
        cell.add(gdstk.rectangle(((x - PIN_PAD // 2) / 1000, (y - PIN_PAD // 2) / 1000),
                                 ((x + PIN_PAD // 2) / 1000, (y + PIN_PAD // 2) / 1000),
                                 layer=pin[0], datatype=pin[1]))
        label(net, layer, x, y)

    os.makedirs("build/gds", exist_ok=True)
    library.write_gds("build/gds/savor_coupler.gds")


if __name__ == "__main__":
    main()
