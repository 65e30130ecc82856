#!/usr/bin/env python3
# ============================================================================
# savor_buffer.py  Cascoded degenerated RF buffer layout
# ============================================================================

from pathlib import Path

import gdstk

from layers import (NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2,
                    VIA2, MET3, VIA3, MET4, CAPM, RPM, NSDM, PSDM, NPC, LVTN, PIN,
                    TEXT)

CELL = "savor_buffer"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

PAIR_Y        = 0
PAIR_WIDTH    = 10000
TAIL_Y        = -17400
TAIL_WIDTH    = 12000
CASCODE_Y     = 13500
CASCODE_WIDTH = 10000

SOURCEN_BAR   = (-3500, -2300)
SOURCEP_BAR   = (-5000, -3800)
DRAINN_BAR    = (10500, 11700)
DRAINP_BAR    = (12000, 13200)
LOADP_BAR     = (24300, 25300)
LOADN_BAR     = (25900, 26900)

GATEP_LINE    = (-2050, -1550)
GATEN_LINE    = (-1150, -650)

DEGEN_TOP     = -5600
LOAD_Y        = 29500
LOAD_LENGTH   = 2300
GATE_RES_Y    = -22500
MIM_SIDE      = 27400
MIM_IN_Y      = -15000
MIM_OUT_Y     = 40000

CHANNEL_TOP   = -32800
TRACK_PITCH   = 700
ROW_TOP       = -38300
TRACKS        = ["vdd", "gbias", "cbias", "bias", "pbias", "tailref", "drainref"]

BIAS_X        = -7565
CBIAS_X       = -19265
VDD_X         = -20700
RISER_X       = 14285
BAR_REACH     = 18815
LOAD_WIRE     = 1200
TAIL_STRIP    = 400
VSS_STRAP_X   = (6100, 7500)
UP_STRIP      = 260
RISER         = 500
TRACK         = 400
SOURCE_RISER  = (3900, 4500)
RAIL          = 500
VSS_LINK      = 260

track_y = {net: CHANNEL_TOP - TRACK_PITCH * index - 200 for index, net in enumerate(TRACKS)}

cell = gdstk.Cell(CELL)
merged = {NSDM: [], PSDM: [], LVTN: [], NWELL: [], NPC: [], RPM: []}


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if layer in merged:
        merged[layer].append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))
        return
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def label(name, layer, x, y, pin=False):
    spec = PIN[layer] if pin else TEXT[layer]
    if pin:
        box(spec, x - 100, y - 100, x + 100, y + 100)
    cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=spec[0], texttype=spec[1]))


def vwire(layer, x, y0, y1, width):
    box(layer, x - width // 2, y0, x + width // 2, y1)


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

def via1(x, y):
    box(VIA1, x - 75, y - 75, x + 75, y + 75)
    box(MET1, x - 130, y - 160, x + 130, y + 160)
    box(MET2, x - 130, y - 160, x + 130, y + 160)


def via2(x, y):
    box(VIA2, x - 100, y - 100, x + 100, y + 100)
    box(MET2, x - 200, y - 200, x + 200, y + 200)
    box(MET3, x - 250, y - 250, x + 250, y + 250)


def via3(x, y):
    box(VIA3, x - 100, y - 100, x + 100, y + 100)
    box(MET3, x - 250, y - 250, x + 250, y + 250)
    box(MET4, x - 250, y - 250, x + 250, y + 250)


def stack(x, y, top):
    via1(x, y)
    if top >= 3:
        via2(x, y)
    if top >= 4:
        via3(x, y)


# cut layer, size, pitch, the metals below and above, enclosure of both
CUTS = {1: (VIA1, 150, 320, MET1, MET2, 85),
        2: (VIA2, 200, 400, MET2, MET3, 85),
        3: (VIA3, 200, 400, MET3, MET4, 90)}


def positions(start, stop, size, pitch, enclosure):
    count = (stop - start - 2 * enclosure - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no cut fits in {stop - start} nm")
    first = (start + stop - (count - 1) * pitch - size) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def via_array(level, x0, y0, x1, y1, enclosure_x=None):
    """Cuts filling a metal overlap; returns how many were drawn."""
    cut, size, pitch, lower, upper, enclosure = CUTS[level]
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)
    columns = positions(x0, x1, size, pitch, enclosure if enclosure_x is None else enclosure_x)
    rows = positions(y0, y1, size, pitch, enclosure)
    for x in columns:
        for y in rows:
            box(cut, x, y, x + size, y + size)
    return len(columns) * len(rows)


def stack_array(top, x0, y0, x1, y1):
    return [via_array(level, x0, y0, x1, y1) for level in range(1, top)]


# ----------------------------------------------------------------------------
# DC paths for the current density table
# ----------------------------------------------------------------------------

# Each entry names the branch current that the path carries (a role of the
# buffer_currents bench), the share of it, and the cuts or the metal width.
PATHS = []
BIAS_ROW = "divider+pfet_diode+pfet_gate+pfet_cascode"
BIAS_RETURN = BIAS_ROW + "+reference"


def path(name, role, share, layer, cuts=None, width=None):
    PATHS.append({"block": CELL, "path": name, "role": role, "share": share,
                  "layer": layer, "cuts": cuts, "width_um": None if width is None else width / 1000})


def tap(x0, y0, x1, y1, kind="p"):
    box(TAP, x0, y0, x1, y1)
    box(PSDM if kind == "p" else NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if kind == "n":
        box(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    box(LI, x0, y0, x1, y1)
    box(MET1, x0, y0, x1, y1)
    horizontal = (x1 - x0) >= (y1 - y0)
    along = (x0, x1) if horizontal else (y0, y1)
    across = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    for pitch, cut, inset in ((340, LICON, 120), (360, MCON, 130)):
        count = (along[1] - along[0] - 2 * inset - 170) // pitch + 1
        start = (along[0] + along[1]) // 2 - ((count - 1) * pitch + 170) // 2
        start -= start % 5
        for index in range(count):
            a = start + index * pitch
            if horizontal:
                box(cut, a, across - 85, a + 170, across + 85)
            else:
                box(cut, across - 85, a, across + 85, a + 170)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    """Fingers upright, gates joined by a poly bar below the diffusion."""

    def __init__(self, x0, y0, width, length, fingers, kind="n", lvt=False,
                 pads=("right",), strip=230):
        pitch = length + 290
        self.x0, self.y0, self.width = x0, y0, width
        self.fingers, self.half = fingers, strip // 2
        self.x1 = x0 + fingers * length + (fingers + 1) * 290
        self.top = y0 + width
        self.cols = [x0 + 145 + index * pitch for index in range(fingers + 1)]
        gates = [x0 + 290 + index * pitch for index in range(fingers)]
        self.pad_y = y0 - 415
        self.pads = {}

        box(DIFF, x0, y0, self.x1, self.top)
        implant = NSDM if kind == "n" else PSDM
        box(implant, x0 - 125, y0 - 125, self.x1 + 125, self.top + 125)
        if kind == "p":
            box(NWELL, x0 - 180, y0 - 180, self.x1 + 180, self.top + 180)
        if lvt:
            box(LVTN, x0 - 180, y0 - 180, self.x1 + 180, self.top + 180)

        # source and drain columns
        for cx in self.cols:
            y = y0 + 80
            while y + 170 <= self.top - 80:
                box(LICON, cx - 85, y, cx + 85, y + 170)
                y += 340
            y = y0 + 100
            self.column_mcons = 0
            while y + 170 <= self.top - 100:
                box(MCON, cx - 85, y, cx + 85, y + 170)
                self.column_mcons += 1
                y += 360
            box(LI, cx - 85, y0, cx + 85, self.top)
            box(MET1, cx - self.half, y0, cx + self.half, self.top)

        # gate fingers and bar
        bar_x0, bar_x1 = gates[0] - 100, gates[-1] + length + 100
        if "left" in pads:
            bar_x0 = x0 - 700
        if "right" in pads:
            bar_x1 = self.x1 + 700
        for gate in gates:
            box(POLY, gate, y0 - 530, gate + length, self.top + 130)
        box(POLY, bar_x0, y0 - 530, bar_x1, y0 - 200)
        licons = [gate + length // 2 - 85 for gate in gates]
        for side in pads:
            if side == "left":
                licons.append(x0 - 520)
                self.pads["left"] = x0 - 435
            else:
                licons.append(self.x1 + 350)
                self.pads["right"] = self.x1 + 435
        for lx in licons:
            box(LICON, lx, y0 - 450, lx + 170, y0 - 280)
        box(LI, min(licons) - 80, y0 - 450, max(licons) + 250, y0 - 280)
        box(NPC, min(licons) - 100, y0 - 550, max(licons) + 270, y0 - 180)
        for px in self.pads.values():
            box(MCON, px - 85, y0 - 450, px + 85, y0 - 280)
            box(MET1, px - 145, y0 - 700, px + 145, y0 - 130)

    def strip(self, index, y_end):
        cx = self.cols[index]
        box(MET1, cx - self.half, min(y_end, self.y0), cx + self.half, max(y_end, self.top))

    def served(self, index):
        """Fingers whose current a contact column carries."""
        return 1 if index in (0, self.fingers) else 2

    def pad_strip(self, side, y_end):
        px = self.pads[side]
        box(MET1, px - 145, min(y_end, self.pad_y), px + 145, max(y_end, self.pad_y))

    def body_tap(self, kind="p", extra_left=0, extra_right=0):
        tap(self.x0 - extra_left, self.y0 - 1500, self.x1 + extra_right, self.y0 - 1090, kind)
        return self.y0 - 1295


def middle(bar):
    return sum(bar) // 2


def column(mos, index, y_end, bar):
    """Contact strip out to the far bar, cuts in its own bar."""
    mos.strip(index, y_end)
    cx = mos.cols[index]
    return via_array(1, cx - 130, bar[0], cx + 130, bar[1], enclosure_x=55)


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

class Resistor:
    """res_high_po unit with heads; u runs along the current, v across."""

    def __init__(self, x0, y0, width, length, vertical=False):
        self.x0, self.y0, self.vertical = x0, y0, vertical
        self.width, self.length = width, length
        spread = max(200, -(-(1270 - width) // 2 // 5) * 5)

        self.rect(POLY, -2080, 0, length + 2080, width)
        self.rect(POLYRES, 0, 0, length, width)
        self.rect(RPM, -2280, -spread, length + 2280, width + spread)
        self.rect(PSDM, -2280, -spread, length + 2280, width + spread)
        self.rect(NPC, -2175, -95, length + 2175, width + 95)

        if width < 1000:
            columns = [(width - 190) // 2]
        else:
            columns = [285 + 710 * index for index in range(8)]
        self.head_mcons = 6 * len(columns)
        for v in columns:
            self.rect(LICON, -2000, v, 0, v + 190)
            self.rect(LICON, length, v, length + 2000, v + 190)
            for index in range(6):
                u = -1990 + 360 * index
                self.rect(MCON, u, v + 10, u + 170, v + 180)
                u = length + 20 + 360 * index
                self.rect(MCON, u, v + 10, u + 170, v + 180)
        self.rect(LI, -2080, 0, 80, width)
        self.rect(LI, length - 80, 0, length + 2080, width)
        self.rect(MET1, -2055, 50, 50, width - 50)
        self.rect(MET1, length - 50, 50, length + 2055, width - 50)

    def point(self, u, v):
        if self.vertical:
            return self.x0 + v, self.y0 + u
        return self.x0 + u, self.y0 + v

    def rect(self, layer, u0, v0, u1, v1):
        xa, ya = self.point(u0, v0)
        xb, yb = self.point(u1, v1)
        box(layer, xa, ya, xb, yb)

    def head(self, end):
        u = -1000 if end == 0 else self.length + 1000
        return self.point(u, self.width // 2)


def mim(x0, y0):
    box(CAPM, x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
    box(MET3, x0 - 140, y0 - 140, x0 + MIM_SIDE + 140, y0 + MIM_SIDE + 140)
    count = (MIM_SIDE - 280 - 200) // 400 + 1
    start = (MIM_SIDE - (count - 1) * 400 - 200) // 2
    for row in range(count):
        for col in range(count):
            x, y = x0 + start + col * 400, y0 + start + row * 400
            box(VIA3, x, y, x + 200, y + 200)
    box(MET4, x0 + start - 65, y0 + start - 65,
        x0 + MIM_SIDE - start + 65, y0 + MIM_SIDE - start + 65)


# ----------------------------------------------------------------------------
# Differential pair, common centroid A B B A
# ----------------------------------------------------------------------------

# B is split like A, since one 12-finger B island gave sourcen 2.9 um2 less
# junction than sourcep and cost 11 dB of common-mode rejection. Drains take
# the island ends, which keeps the source junction at the schematic's 17.4 um2.
# Every strip crosses both bars of its kind and only its via differs. All drain
# columns sit on one 880 nm grid, so the cascode source strips fall between them.
pair_a = [Mos(-7830, PAIR_Y, PAIR_WIDTH, 150, 6, lvt=True, pads=("left",)),
          Mos(4900, PAIR_Y, PAIR_WIDTH, 150, 6, lvt=True, pads=("right",))]
pair_b = [Mos(-3430, PAIR_Y, PAIR_WIDTH, 150, 6, lvt=True, pads=("left",)),
          Mos(500, PAIR_Y, PAIR_WIDTH, 150, 6, lvt=True, pads=("right",))]

pair_fingers = sum(mos.fingers for mos in pair_a)
for mos in pair_a + pair_b:
    side = "p" if mos in pair_a else "n"
    source_bar = SOURCEP_BAR if side == "p" else SOURCEN_BAR
    drain_bar = DRAINP_BAR if side == "p" else DRAINN_BAR
    for index in range(len(mos.cols)):
        if index % 2 == 1:
            cuts = column(mos, index, SOURCEP_BAR[0], source_bar)
            kind = "source"
        else:
            cuts = column(mos, index, DRAINP_BAR[1], drain_bar)
            kind = "drain"
        share = mos.served(index) / pair_fingers
        path(f"pair{side} {kind} column", f"pair{side}", share, "via1", cuts=cuts)
        path(f"pair{side} {kind} column", f"pair{side}", share, "met1", width=2 * mos.half)
        path(f"pair{side} column contacts", f"pair{side}", share, "mcon", cuts=mos.column_mcons)

for x in (-10100, 9690):
    tap(x, PAIR_Y, x + 410, PAIR_Y + PAIR_WIDTH)

# gate lines on met3, gaten drawn across the pair as far as gatep
for mos, line in ((pair_a[0], GATEP_LINE), (pair_a[1], GATEP_LINE),
                  (pair_b[0], GATEN_LINE), (pair_b[1], GATEN_LINE)):
    side = "left" if mos.x0 < 0 else "right"
    px = mos.pads[side]
    via1(px, mos.pad_y)
    box(MET2, px - 200, sum(line) // 2 - 200, px + 200, mos.pad_y + 160)
    via2(px, sum(line) // 2)
reach = pair_a[1].pads["right"] + 250
box(MET3, -24460, GATEP_LINE[0], reach, GATEP_LINE[1])
box(MET3, -reach, GATEN_LINE[0], 24460, GATEN_LINE[1])

# ----------------------------------------------------------------------------
# Tails and degeneration
# ----------------------------------------------------------------------------

# A tail strip carries its column's whole current only at its outer end, so it
# is widened to 0.4 um over the outer half alone. Drain strips widen to 0.8 um
# once clear of the source strips. Both keep the source node light.
tail_p = Mos(-11530, TAIL_Y, TAIL_WIDTH, 250, 6, lvt=True, pads=("right",))
tail_n = Mos(8000, TAIL_Y, TAIL_WIDTH, 250, 6, lvt=True, pads=("left",))
rise_end = SOURCEN_BAR[1]
tail_middle = TAIL_Y + TAIL_WIDTH // 2
narrow_share = (TAIL_WIDTH // 2 + 100) / TAIL_WIDTH
for side, mos, bar in (("p", tail_p, SOURCEP_BAR), ("n", tail_n, SOURCEN_BAR)):
    tap_y = mos.body_tap()
    for index in range(len(mos.cols)):
        share = mos.served(index) / mos.fingers
        cx = mos.cols[index]
        kind = "source" if index % 2 == 0 else "drain"
        path(f"tail{side} {kind} strip, inner half", f"tail{side}", share * narrow_share,
             "met1", width=2 * mos.half)
        path(f"tail{side} {kind} strip, outer half", f"tail{side}", share, "met1",
             width=TAIL_STRIP)
        if kind == "source":
            mos.strip(index, tap_y)
            box(MET1, cx - TAIL_STRIP // 2, tap_y, cx + TAIL_STRIP // 2, tail_middle - 100)
            continue
        mos.strip(index, rise_end)
        box(MET1, cx - TAIL_STRIP // 2, tail_middle + 100, cx + TAIL_STRIP // 2, mos.top + 200)
        box(MET1, cx - 400, mos.top + 200, cx + 400, rise_end)
        cuts = via_array(1, cx - 400, bar[0], cx + 400, bar[1])
        path(f"tail{side} drain column", f"tail{side}", share, "via1", cuts=cuts)
    path(f"tail{side} column contacts", f"tail{side}", 2 / mos.fingers, "mcon",
         cuts=mos.column_mcons)

degeneration = []
for row in range(4):
    y = DEGEN_TOP - 5730 - row * 6210
    degeneration.append((Resistor(-3780, y, 5730, 1200), Resistor(2580, y, 5730, 1200)))
bottom = degeneration[-1][0].y0

# sourcep and sourcen strips rise through the head plates into their bars
for side, sign, bar in (("p", -1, SOURCEP_BAR), ("n", 1, SOURCEN_BAR)):
    x0, x1 = sorted((sign * SOURCE_RISER[0], sign * SOURCE_RISER[1]))
    box(MET1, x0, bottom + 50, x1, rise_end)
    cuts = via_array(1, x0, bar[0], x1, bar[1])
    path(f"degeneration{side} riser", f"degeneration{side}", 1, "via1", cuts=cuts)
    path(f"degeneration{side} riser", f"degeneration{side}", 1, "met1", width=x1 - x0)

# centre heads meet in the gap between the columns
for left, right in degeneration:
    box(MET1, -600, left.y0 + 2715, 600, left.y0 + 3015)
box(MET1, -150, bottom + 2715, 150, DEGEN_TOP - 2715)

# Each bar is sized for its side's whole current, which it carries between
# the tail and the nearest pair island.
source_reach = tail_n.cols[-2] + 400
box(MET2, -source_reach, SOURCEP_BAR[0], source_reach, SOURCEP_BAR[1])
box(MET2, -source_reach, SOURCEN_BAR[0], source_reach, SOURCEN_BAR[1])
drain_reach = pair_a[1].cols[-1] + 130
box(MET2, -drain_reach, DRAINN_BAR[0], BAR_REACH, DRAINN_BAR[1])
box(MET2, -BAR_REACH, DRAINP_BAR[0], drain_reach, DRAINP_BAR[1])
for side, source_bar, drain_bar in (("p", SOURCEP_BAR, DRAINP_BAR), ("n", SOURCEN_BAR, DRAINN_BAR)):
    path(f"source{side} bar", f"tail{side}", 1, "met2", width=source_bar[1] - source_bar[0])
    path(f"drain{side} bar", f"cascode{side}", 1, "met2", width=drain_bar[1] - drain_bar[0])

# vss taps around the degeneration and tails
tap(-7000, bottom - 200, -6590, DEGEN_TOP)
tap(6590, bottom - 200, 7000, DEGEN_TOP)
tap(-7000, bottom - 1310, 7000, bottom - 900)
box(MET1, -7000, bottom - 1310, -6590, bottom - 200)
box(MET1, 6590, bottom - 1310, 7000, bottom - 200)
tail_tap_y = TAIL_Y - 1500
box(MET1, tail_p.x1, tail_tap_y, -6590, tail_tap_y + 410)
box(MET1, 6590, tail_tap_y, tail_n.x0, tail_tap_y + 410)

# Tail current returns to the vss pin on met2, through a via field under each
# tail tap and a strap beside the degeneration.
strap_y = (bottom - 2440, bottom - 800)
field_y = (tail_tap_y - 1100, tail_tap_y + 410)
for side, sign, tail in (("p", -1, tail_p), ("n", 1, tail_n)):
    x0, x1 = sorted((sign * VSS_STRAP_X[0], sign * VSS_STRAP_X[1]))
    cuts = via_array(1, tail.x0, field_y[0], tail.x1, field_y[1])
    box(MET2, min(x0, tail.x0), field_y[0], max(x1, tail.x1), field_y[1])
    box(MET2, x0, strap_y[1], x1, field_y[1])
    for y in range(bottom - 100, tail_tap_y - 1100, 500):
        via1(sign * 6795, y)
    path(f"tail{side} vss field", f"tail{side}", 1, "via1", cuts=cuts)
    path(f"tail{side} vss field", f"tail{side}", 1, "met2", width=field_y[1] - field_y[0])
    path(f"tail{side} vss strap", f"tail{side}", 1, "met2", width=VSS_STRAP_X[1] - VSS_STRAP_X[0])
    # the bias row returns on the left half
    role = f"tail{side}" + (f"+{BIAS_RETURN}" if side == "p" else "")
    path(f"vss rail, {side} half", role, 1, "met2", width=strap_y[1] - strap_y[0])
box(MET2, -VSS_STRAP_X[1], strap_y[0], VSS_STRAP_X[1], strap_y[1])
for x in range(-6500, 6600, 500):
    via1(x, bottom - 1105)

# ----------------------------------------------------------------------------
# Cascodes and loads
# ----------------------------------------------------------------------------

cascode_p = Mos(-18830, CASCODE_Y, CASCODE_WIDTH, 150, 36, lvt=True, pads=("left",))
cascode_n = Mos(2700, CASCODE_Y, CASCODE_WIDTH, 150, 36, lvt=True, pads=("right",))
box(POLY, cascode_p.x1 - 290, CASCODE_Y - 530, cascode_n.x0 + 290, CASCODE_Y - 200)
tap(-205, CASCODE_Y, 205, CASCODE_Y + CASCODE_WIDTH)
tap(-20300, CASCODE_Y, -19890, CASCODE_Y + CASCODE_WIDTH)
tap(19890, CASCODE_Y, 20300, CASCODE_Y + CASCODE_WIDTH)

loadp_y, loadn_y = middle(LOADP_BAR), middle(LOADN_BAR)
for side, mos, drain_bar, load_y in (("p", cascode_p, DRAINP_BAR, loadp_y),
                                     ("n", cascode_n, DRAINN_BAR, loadn_y)):
    for index in range(len(mos.cols)):
        share = mos.served(index) / mos.fingers
        if index % 2 == 0:
            cuts = column(mos, index, DRAINN_BAR[0], drain_bar)
            path(f"cascode{side} source column", f"cascode{side}", share, "via1", cuts=cuts)
        else:
            mos.strip(index, loadn_y + 160)
            stack(mos.cols[index], load_y, 3)
            path(f"cascode{side} drain column", f"cascode{side}", share, "via1", cuts=1)
            path(f"cascode{side} drain column", f"cascode{side}", share, "via2", cuts=1)
        path(f"cascode{side} column", f"cascode{side}", share, "met1", width=2 * mos.half)

load_reach = 9005 + LOAD_WIRE // 2 + 50
box(MET3, -BAR_REACH, LOADP_BAR[0], load_reach, LOADP_BAR[1])
box(MET3, -load_reach, LOADN_BAR[0], BAR_REACH, LOADN_BAR[1])
for side, bar in (("p", LOADP_BAR), ("n", LOADN_BAR)):
    path(f"load{side} bar", f"cascode{side}", 1, "met3", width=bar[1] - bar[0])

# Each load head reaches its bar through via fields and a wide met4 wire, sized
# for the ff_hot head current.
head = LOAD_WIRE // 2
for x0, x, side in ((-12180, -9005, "p"), (-5970, -3725, "n"), (240, 3725, "n"),
                    (6450, 9005, "p")):
    unit = Resistor(x0, LOAD_Y, 5730, LOAD_LENGTH, vertical=True)
    bar = LOADP_BAR if side == "p" else LOADN_BAR
    head_cuts = stack_array(4, x - head, LOAD_Y - 1900, x + head, LOAD_Y - 700)
    box(MET4, x - head, bar[0], x + head, LOAD_Y - 700)
    bar_cuts = via_array(3, x - head, bar[0], x + head, bar[1])
    for level, cuts in enumerate(head_cuts, start=1):
        path(f"load{side} head", f"load{side}_unit", 1, f"via{level}", cuts=cuts)
    path(f"load{side} head at bar", f"load{side}_unit", 1, "via3", cuts=bar_cuts)
    path(f"load{side} head contacts", f"load{side}_unit", 1, "mcon", cuts=unit.head_mcons)
    path(f"load{side} head wire", f"load{side}_unit", 1, "met4", width=LOAD_WIRE)

# vdd enters on the load heads, which carry nearly all of the current
top_y = LOAD_Y + LOAD_LENGTH + 1000
plate_y = (LOAD_Y + LOAD_LENGTH - 50, LOAD_Y + 9000)
box(MET1, -12130, plate_y[0], 12130, plate_y[1])
path("vdd plate", "supply", 1, "met1", width=plate_y[1] - plate_y[0])
feed_cuts = stack_array(3, -11600, top_y - 600, -10400, top_y + 600)
box(MET3, VDD_X - 600, top_y - 250, -10400, top_y + 250)
feed_cuts.append(via_array(3, VDD_X - 600, top_y - 600, VDD_X + 600, top_y + 600))
for level, cuts in enumerate(feed_cuts, start=1):
    path("vdd feed to the bias row", BIAS_ROW, 1, f"via{level}", cuts=cuts)
tap(-13400, LOAD_Y - 2080, -12990, LOAD_Y + LOAD_LENGTH + 2080)
tap(12990, LOAD_Y - 2080, 13400, LOAD_Y + LOAD_LENGTH + 2080)

# ----------------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------------

# output units two a side, top plates on load, bottom plates on the outputs
for sign in (-1, 1):
    near = 1800 if sign > 0 else -1800 - MIM_SIDE
    far = 32200 if sign > 0 else -32200 - MIM_SIDE
    mim(near, MIM_OUT_Y)
    mim(far, MIM_OUT_Y)
    gap0, gap1 = sorted((sign * 29340, sign * 32060))
    box(MET3, gap0, MIM_OUT_Y + 10000, gap1, MIM_OUT_Y + 17400)
    box(MET4, gap0 - 400, MIM_OUT_Y + 10000, gap1 + 400, MIM_OUT_Y + 17400)
    riser_y = middle(LOADP_BAR if sign < 0 else LOADN_BAR)
    via3(sign * RISER_X, riser_y)
    vwire(MET4, sign * RISER_X, riser_y, MIM_OUT_Y + 300, 500)
    label("outp" if sign < 0 else "outn", MET3, (gap0 + gap1) // 2, MIM_OUT_Y + 13700, pin=True)

# input units beside the pair, bottom plates on the gates
mim(-24600 - MIM_SIDE, MIM_IN_Y)
mim(24600, MIM_IN_Y)
label("inp", MET4, -24600 - MIM_SIDE // 2, MIM_IN_Y + MIM_SIDE // 2, pin=True)
label("inn", MET4, 24600 + MIM_SIDE // 2, MIM_IN_Y + MIM_SIDE // 2, pin=True)

# ----------------------------------------------------------------------------
# Gate resistors
# ----------------------------------------------------------------------------

gate_p = Resistor(-21000, GATE_RES_Y, 350, 10000)
gate_n = Resistor(11000, GATE_RES_Y, 350, 10000)
for unit, gate_end, bias_end, line in ((gate_p, 0, 1, GATEP_LINE), (gate_n, 1, 0, GATEN_LINE)):
    x, y = unit.head(gate_end)
    stack(x, y, 3)
    vwire(MET3, x, y - 250, line[1], 500)
    x, y = unit.head(bias_end)
    stack(x, y, 3)
    vwire(MET3, x, track_y["gbias"] - 250, y + 250, 500)
    via2(x, track_y["gbias"])
    tap(unit.x0 - 2080, GATE_RES_Y - 1500, unit.x0 + 12080, GATE_RES_Y - 1090)

# ----------------------------------------------------------------------------
# Bias row and its channel
# ----------------------------------------------------------------------------

for y in track_y.values():
    box(MET2, -56500, y - TRACK // 2, 62800, y + TRACK // 2)


def up(mos, index, net):
    y = track_y[net]
    if index in ("left", "right"):
        mos.pad_strip(index, y + 160)
        via1(mos.pads[index], y)
    else:
        mos.strip(index, y + 160)
        via1(mos.cols[index], y)


def up_from(x, y, net):
    box(MET1, x - UP_STRIP // 2, y, x + UP_STRIP // 2, track_y[net] + 160)
    via1(x, track_y[net])


# divider string
resistor_y = ROW_TOP - 2000
divider = []
x = -56000
for length in (11000, 11500, 4900):
    divider.append(Resistor(x + 2080, resistor_y, 690, length))
    x += length + 4160 + 600
for left, right in zip(divider, divider[1:]):
    box(MET1, left.x0 + left.length + 1000, resistor_y + 50,
        right.x0 - 1000, resistor_y + 640)
for unit_index, end, net in ((0, 0, "vdd"), (0, 1, "drainref"), (1, 1, "tailref")):
    up_from(*divider[unit_index].head(end), net)
path("divider taps", "divider", 1, "via1", cuts=1)
path("divider taps", "divider", 1, "met1", width=UP_STRIP)
path("divider heads", "divider", 1, "mcon", cuts=divider[0].head_mcons)
hx, hy = divider[2].head(1)
tap(-56000, resistor_y - 2000, x - 600, resistor_y - 1590)
box(MET1, hx - 130, resistor_y - 2000, hx + 130, hy)

# reference, mirror and replicas, low Vt
reference = Mos(-13500, ROW_TOP - 1000, 1000, 250, 1, lvt=True)
mirror = Mos(-11500, ROW_TOP - 1000, 1000, 250, 1, lvt=True)
replica_pair = Mos(-9500, ROW_TOP - 2000, 2000, 150, 1, lvt=True)
replica_cascode = Mos(-7500, ROW_TOP - 8000, 8000, 150, 1, lvt=True)
for mos, source, drain, gate in ((reference, None, "bias", "bias"),
                                 (mirror, None, "pbias", "bias"),
                                 (replica_pair, "tailref", "gbias", "gbias"),
                                 (replica_cascode, "drainref", "cbias", "cbias")):
    tap_y = mos.body_tap(extra_right=700)
    if source:
        up(mos, 0, source)
    else:
        mos.strip(0, tap_y)
    up(mos, 1, drain)
    up(mos, "right", gate)

# MOS decoupling, regular Vt
decaps = []
x = -5000
for width, net in ((10000, "gbias"), (20000, "cbias"), (10000, "tailref"), (10000, "drainref")):
    mos = Mos(x, ROW_TOP - width, width, 10000, 1)
    tap_y = mos.body_tap(extra_left=0 if decaps else 900, extra_right=700)
    mos.strip(0, tap_y)
    mos.strip(1, tap_y)
    up(mos, "right", net)
    # the tall unit is out of latch-up reach of its bottom tap
    if width > 12000:
        tap(x - 1000, mos.y0, x - 590, mos.top)
    decaps.append(mos)
    x += 13000

# vss rail under the row, joined to the core
rail_y = decaps[1].y0 - 2500
box(MET1, -56000, rail_y, decaps[-1].x1 + 700, rail_y + RAIL)
for mos in (reference, mirror, replica_pair, replica_cascode, *decaps):
    x = (mos.x0 + mos.x1) // 2
    box(MET1, x - 200, rail_y, x + 200, mos.y0 - 1300)
box(MET1, -56000, rail_y, -55600, resistor_y - 1800)
box(MET1, -5700 - VSS_LINK // 2, decaps[0].y0 - 1500, -5700 + VSS_LINK // 2, bottom - 900)
path("bias row vss rail", BIAS_RETURN, 1, "met1", width=RAIL)
path("bias row vss link", BIAS_RETURN, 1, "met1", width=VSS_LINK)

# pfet mirrors in one well
pfets = []
for x0, width, length, fingers, drain in ((47000, 16000, 500, 2, "pbias"),
                                         (51500, 12000, 500, 4, "gbias"),
                                         (57500, 12000, 500, 4, "cbias")):
    mos = Mos(x0, ROW_TOP - width, width, length, fingers, kind="p", lvt=True)
    tap_y = mos.body_tap("n", extra_right=1410)
    tap(mos.x1 + 1000, mos.y0 - 1090, mos.x1 + 1410, mos.top, "n")
    up_from(mos.x1 + 1205, mos.top, "vdd")
    for index in range(len(mos.cols)):
        if index % 2 == 0:
            mos.strip(index, tap_y)
        else:
            up(mos, index, drain)
    up(mos, "right", "pbias")
    pfets.append(mos)
box(NWELL, pfets[0].x0 - 180, pfets[0].y0 - 1680, pfets[-1].x1 + 1590, ROW_TOP + 180)

# ----------------------------------------------------------------------------
# Core bias lines
# ----------------------------------------------------------------------------

for mos, side, x in ((tail_p, "right", BIAS_X), (tail_n, "left", -BIAS_X)):
    stack(mos.pads[side], mos.pad_y, 3)
    vwire(MET3, x, track_y["bias"] - 250, mos.pad_y + 250, 500)
    via2(x, track_y["bias"])

stack(cascode_p.pads["left"], CASCODE_Y - 250, 4)
box(MET1, CBIAS_X - 145, CASCODE_Y - 700, CBIAS_X + 145, CASCODE_Y - 90)
vwire(MET4, CBIAS_X, track_y["cbias"] - 250, CASCODE_Y, 500)
via3(CBIAS_X, track_y["cbias"])
via2(CBIAS_X, track_y["cbias"])

vwire(MET4, VDD_X, track_y["vdd"] - 250, top_y + 250, RISER)
path("vdd riser", BIAS_ROW, 1, "met4", width=RISER)
box(MET3, VDD_X - 500, track_y["vdd"] - 200, VDD_X + 500, track_y["vdd"] + 200)
for level in (2, 3):
    cuts = via_array(level, VDD_X - 500, track_y["vdd"] - 200, VDD_X + 500, track_y["vdd"] + 200)
    path("vdd riser at its track", BIAS_ROW, 1, f"via{level}", cuts=cuts)
path("vdd track", BIAS_ROW, 1, "met2", width=TRACK)

# The vdd and cbias risers cross the gatep line. Stubs of both nets mirror them
# across gaten so that the two gates carry the same coupling.
vwire(MET4, -VDD_X, track_y["vdd"] - 250, GATEN_LINE[1] + 1500, 500)
box(MET3, -VDD_X - 500, track_y["vdd"] - 200, -VDD_X + 500, track_y["vdd"] + 200)
for level in (2, 3):
    via_array(level, -VDD_X - 500, track_y["vdd"] - 200, -VDD_X + 500, track_y["vdd"] + 200)
vwire(MET4, -CBIAS_X, track_y["cbias"] - 250, GATEN_LINE[1] + 1500, 500)
via3(-CBIAS_X, track_y["cbias"])
via2(-CBIAS_X, track_y["cbias"])

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

label("vdd", MET1, 0, top_y, pin=True)
label("bias", MET2, 0, track_y["bias"], pin=True)
label("vss", MET2, 0, sum(strap_y) // 2, pin=True)
for net in ("gbias", "cbias", "pbias", "tailref", "drainref"):
    label(net, MET2, 0, track_y[net])
label("sourcep", MET1, -4200, bottom + 2865)
label("sourcen", MET1, 4200, bottom + 2865)
label("centre", MET1, 0, bottom + 2865)
label("gatep", MET3, -15000, sum(GATEP_LINE) // 2)
label("gaten", MET3, 15000, sum(GATEN_LINE) // 2)
label("drainp", MET2, -15000, sum(DRAINP_BAR) // 2)
label("drainn", MET2, 15000, sum(DRAINN_BAR) // 2)
label("loadp", MET3, -15000, sum(LOADP_BAR) // 2)
label("loadn", MET3, 15000, sum(LOADN_BAR) // 2)

# ----------------------------------------------------------------------------
# Implants and wells, merged so that no gap is under the spacing rule
# ----------------------------------------------------------------------------

for layer, gap in ((NSDM, 380), (PSDM, 380), (LVTN, 380), (NWELL, 1270), (NPC, 270), (RPM, 840)):
    shapes = gdstk.boolean(merged[layer], [], "or")
    grown = gdstk.offset(shapes, gap / 2000, join="miter", use_union=True)
    for polygon in gdstk.offset(grown, -gap / 2000, join="miter", use_union=True):
        polygon.layer, polygon.datatype = layer
        cell.add(polygon)

if __name__ == "__main__":
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUTPUT)
