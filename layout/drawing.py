# ============================================================================
# drawing.py  Boxes, pins and contacts for the gdstk layout scripts
# ============================================================================

import gdstk

from layers import (LI, LICON, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, POLY, POLYRES,
                    NPC, PSDM, TAP)

# cut layer, size, pitch, the metals below and above, enclosure of both
CUTS = {0: (MCON, 170, 360, LI, MET1, 60),
        1: (VIA1, 150, 320, MET1, MET2, 85),
        2: (VIA2, 200, 400, MET2, MET3, 85),
        3: (VIA3, 200, 400, MET3, MET4, 90)}


def spread(start, stop, size, pitch):
    """Cut positions of a given size and pitch, centred in [start, stop]."""
    count = (stop - start - size) // pitch + 1
    used = size + (count - 1) * pitch
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


class Drawing:
    """Shapes in integer nanometres added to one gdstk cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                  layer=layer[0], texttype=layer[1]))

    def contact_column(self, x, y0, y1, met1_y0, met1_y1, wide=False):
        """Licons, li, mcons and met1 over diffusion from y0 to y1."""
        licons = spread(y0 + 60, y1 - 60, 170, 340)
        for y in licons:
            self.box(LICON, x, y, x + 170, y + 170)
        li_y0, li_y1 = licons[0] - 100, licons[-1] + 270
        self.box(LI, x, li_y0, x + 170, li_y1)
        mcons = spread(li_y0 + 20, li_y1 - 20, 170, 360)
        for y in mcons:
            self.box(MCON, x, y, x + 170, y + 170)
        if wide:
            self.box(MET1, x - 60, met1_y0, x + 230, met1_y1)
        else:
            self.box(MET1, x - 30, met1_y0, x + 200, met1_y1)
        return len(mcons)

    def tap_strip(self, x0, y0, x1, y1):
        """p-tap with one row of contacts along its longer side."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        along_x = x1 - x0 >= y1 - y0
        start, stop = (x0, x1) if along_x else (y0, y1)
        middle = ((y0 + y1) if along_x else (x0 + x1)) // 2 - 85
        middle -= middle % 5

        def square(layer, position):
            if along_x:
                self.box(layer, position, middle, position + 170, middle + 170)
            else:
                self.box(layer, middle, position, middle + 170, position + 170)

        for position in spread(start + 120, stop - 120, 170, 340):
            square(LICON, position)
        if along_x:
            self.box(LI, x0, middle - 120, x1, middle + 290)
        else:
            self.box(LI, middle - 120, y0, middle + 290, y1)
        for position in spread(start + 120, stop - 120, 170, 360):
            square(MCON, position)
        self.box(MET1, x0, y0, x1, y1)

    def via_array(self, level, x0, y0, x1, y1):
        """Both metals over a rectangle and the cuts of one level filling it."""
        cut, size, pitch, lower, upper, enclosure = CUTS[level]
        self.box(lower, x0, y0, x1, y1)
        self.box(upper, x0, y0, x1, y1)
        columns = spread(x0 + enclosure, x1 - enclosure, size, pitch)
        rows = spread(y0 + enclosure, y1 - enclosure, size, pitch)
        if not columns or not rows:
            raise ValueError(f"no cut of level {level} fits in {x1 - x0} x {y1 - y0} nm")
        for x in columns:
            for y in rows:
                self.box(cut, x, y, x + size, y + size)
        return len(columns) * len(rows)

    def resistor(self, x, y, width, length):
        """Upright res_high_po with contacted heads, origin at the body's lower-left.

        rpm and psdm are left to the caller, to draw once over an array.
        """
        self.box(POLY, x, y - 2080, x + width, y + length + 2080)
        self.box(POLYRES, x, y, x + width, y + length)
        self.box(NPC, x - 95, y - 2175, x + width + 95, y + length + 2175)
        count = (width - 160 - 190) // 710 + 1
        first = (width - 190 - (count - 1) * 710) // 2
        first -= first % 5
        for column in range(count):
            u = x + first + 710 * column
            for head in (y - 2000, y + length):
                self.box(LICON, u, head, u + 190, head + 2000)
                for step in range(6):
                    v = head + 10 + 360 * step
                    self.box(MCON, u + 10, v, u + 180, v + 170)
        self.box(LI, x, y - 2080, x + width, y + 80)
        self.box(LI, x, y + length - 80, x + width, y + length + 2080)
        self.box(MET1, x + 50, y - 2055, x + width - 50, y + 50)
        self.box(MET1, x + 50, y + length - 50, x + width - 50, y + length + 2055)
