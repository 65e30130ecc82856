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
TAIL_Y        = -15800
TAIL_WIDTH    = 12000
CASCODE_Y     = 13500
CASCODE_WIDTH = 10000

SOURCEN_BAR   = (-2900, -2500)
SOURCEP_BAR   = (-3600, -3200)
DRAINN_BAR    = (10600, 11000)
DRAINP_BAR    = (11300, 11700)
LOADP_BAR     = (24300, 25300)
LOADN_BAR     = (25900, 26900)

GATEP_LINE    = (-2050, -1550)
GATEN_LINE    = (-1150, -650)

DEGEN_TOP     = -4000
LOAD_Y        = 29500
GATE_RES_Y    = -20000
MIM_SIDE      = 27400
MIM_IN_Y      = -15000
MIM_OUT_Y     = 40000

CHANNEL_TOP   = -31000
TRACK_PITCH   = 700
ROW_TOP       = -36500
TRACKS        = ["vdd", "gbias", "cbias", "bias", "pbias", "tailref", "drainref"]

BIAS_X        = -7565
CBIAS_X       = -19265
VDD_X         = -20700
RISER_X       = 14285
BAR_REACH     = 18815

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
                 pads=("right",)):
        pitch = length + 290
        self.x0, self.y0, self.width = x0, y0, width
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
            while y + 170 <= self.top - 100:
                box(MCON, cx - 85, y, cx + 85, y + 170)
                y += 360
            box(LI, cx - 85, y0, cx + 85, self.top)
            box(MET1, cx - 115, y0, cx + 115, self.top)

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
        box(MET1, cx - 115, min(y_end, self.y0), cx + 115, max(y_end, self.top))

    def pad_strip(self, side, y_end):
        px = self.pads[side]
        box(MET1, px - 145, min(y_end, self.pad_y), px + 145, max(y_end, self.pad_y))

    def body_tap(self, kind="p", extra_left=0, extra_right=0):
        tap(self.x0 - extra_left, self.y0 - 1500, self.x1 + extra_right, self.y0 - 1090, kind)
        return self.y0 - 1295


def middle(bar):
    return sum(bar) // 2


def column(mos, index, y_end, y_via):
    mos.strip(index, y_end)
    via1(mos.cols[index], y_via)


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

source_end = middle(SOURCEP_BAR) - 160
drain_end = middle(DRAINP_BAR) + 160
for mos in pair_a + pair_b:
    source_via = middle(SOURCEP_BAR) if mos in pair_a else middle(SOURCEN_BAR)
    drain_via = middle(DRAINP_BAR) if mos in pair_a else middle(DRAINN_BAR)
    for index in range(len(mos.cols)):
        if index % 2 == 1:
            column(mos, index, source_end, source_via)
        else:
            column(mos, index, drain_end, drain_via)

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

tail_p = Mos(-11530, TAIL_Y, TAIL_WIDTH, 250, 6, lvt=True, pads=("right",))
tail_n = Mos(8000, TAIL_Y, TAIL_WIDTH, 250, 6, lvt=True, pads=("left",))
rise_end = middle(SOURCEN_BAR) + 160
for mos, via_y in ((tail_p, middle(SOURCEP_BAR)), (tail_n, middle(SOURCEN_BAR))):
    tap_y = mos.body_tap()
    for index in range(len(mos.cols)):
        if index % 2 == 0:
            mos.strip(index, tap_y)
        else:
            column(mos, index, rise_end, via_y)

degeneration = []
for row in range(4):
    y = DEGEN_TOP - 5730 - row * 6210
    degeneration.append((Resistor(-3780, y, 5730, 1200), Resistor(2580, y, 5730, 1200)))
bottom = degeneration[-1][0].y0

# sourcep and sourcen strips rise through the head plates into their bars
box(MET1, -4500, bottom + 50, -3900, rise_end)
box(MET1, 3900, bottom + 50, 4500, rise_end)
for x in (-4350, -4010):
    via1(x + 75, middle(SOURCEP_BAR))
    via1(-x - 75, middle(SOURCEN_BAR))

# centre heads meet in the gap between the columns
for left, right in degeneration:
    box(MET1, -600, left.y0 + 2715, 600, left.y0 + 3015)
box(MET1, -150, bottom + 2715, 150, DEGEN_TOP - 2715)

source_reach = tail_n.cols[-2] + 130
box(MET2, -source_reach, SOURCEP_BAR[0], source_reach, SOURCEP_BAR[1])
box(MET2, -source_reach, SOURCEN_BAR[0], source_reach, SOURCEN_BAR[1])
drain_reach = pair_a[1].cols[-1] + 130
box(MET2, -drain_reach, DRAINN_BAR[0], BAR_REACH, DRAINN_BAR[1])
box(MET2, -BAR_REACH, DRAINP_BAR[0], drain_reach, DRAINP_BAR[1])

# vss taps around the degeneration and tails
tap(-7000, bottom - 200, -6590, DEGEN_TOP)
tap(6590, bottom - 200, 7000, DEGEN_TOP)
tap(-7000, bottom - 1310, 7000, bottom - 900)
box(MET1, -7000, bottom - 1310, -6590, bottom - 200)
box(MET1, 6590, bottom - 1310, 7000, bottom - 200)
tail_tap_y = TAIL_Y - 1500
box(MET1, tail_p.x1, tail_tap_y, -6590, tail_tap_y + 410)
box(MET1, 6590, tail_tap_y, tail_n.x0, tail_tap_y + 410)

# Tail current returns to the vss pin on met2 straps over the taps, since the
# 0.41 um tap metal alone is about 6 ohm and would lift the tail sources 11 mV.
strap_y = (bottom - 2440, bottom - 800)
for sign, tail in ((-1, tail_p), (1, tail_n)):
    x0, x1 = sorted((sign * 7400, sign * 6200))
    box(MET2, min(x0, tail.x0), tail_tap_y, max(x1, tail.x1), tail_tap_y + 410)
    box(MET2, x0, strap_y[1], x1, tail_tap_y + 410)
    for x in range(tail.x0 + 300, tail.x1 - 200, 500):
        via1(x, tail_tap_y + 205)
    for y in range(bottom - 100, tail_tap_y, 500):
        via1(sign * 6795, y)
box(MET2, -7400, strap_y[0], 7400, strap_y[1])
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
for mos, source_via, load_y in ((cascode_p, middle(DRAINP_BAR), loadp_y),
                                (cascode_n, middle(DRAINN_BAR), loadn_y)):
    for index in range(len(mos.cols)):
        if index % 2 == 0:
            column(mos, index, middle(DRAINN_BAR) - 160, source_via)
        else:
            mos.strip(index, loadn_y + 160)
            stack(mos.cols[index], load_y, 3)

box(MET3, -BAR_REACH, LOADP_BAR[0], 9255, LOADP_BAR[1])
box(MET3, -9255, LOADN_BAR[0], BAR_REACH, LOADN_BAR[1])

for x0, x, y_bar in ((-12180, -9005, loadp_y), (-5970, -3725, loadn_y),
                     (240, 3725, loadn_y), (6450, 9005, loadp_y)):
    unit = Resistor(x0, LOAD_Y, 5730, 5570, vertical=True)
    y = unit.head(0)[1]
    stack(x, y, 4)
    vwire(MET4, x, y_bar - 250, y + 250, 500)
    via3(x, y_bar)

# vdd enters on the load heads, which carry nearly all of the current
top_y = LOAD_Y + 5570 + 1000
box(MET1, -12130, LOAD_Y + 5520, 12130, LOAD_Y + 7625)
stack(-11000, top_y, 3)
box(MET3, VDD_X - 250, top_y - 250, -11000, top_y + 250)
via3(VDD_X, top_y)
tap(-13400, LOAD_Y - 2080, -12990, LOAD_Y + 5570 + 2080)
tap(12990, LOAD_Y - 2080, 13400, LOAD_Y + 5570 + 2080)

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
    box(MET2, -56500, y - 200, 62800, y + 200)


def up(mos, index, net):
    y = track_y[net]
    if index in ("left", "right"):
        mos.pad_strip(index, y + 160)
        via1(mos.pads[index], y)
    else:
        mos.strip(index, y + 160)
        via1(mos.cols[index], y)


def up_from(x, y, net):
    box(MET1, x - 130, y, x + 130, track_y[net] + 160)
    via1(x, track_y[net])


# divider string
resistor_y = ROW_TOP - 2000
divider = []
x = -56000
for length in (13000, 9000, 5400):
    divider.append(Resistor(x + 2080, resistor_y, 690, length))
    x += length + 4160 + 600
for left, right in zip(divider, divider[1:]):
    box(MET1, left.x0 + left.length + 1000, resistor_y + 50,
        right.x0 - 1000, resistor_y + 640)
for unit_index, end, net in ((0, 0, "vdd"), (0, 1, "drainref"), (1, 1, "tailref")):
    up_from(*divider[unit_index].head(end), net)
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
box(MET1, -56000, rail_y, decaps[-1].x1 + 700, rail_y + 500)
for mos in (reference, mirror, replica_pair, replica_cascode, *decaps):
    x = (mos.x0 + mos.x1) // 2
    box(MET1, x - 200, rail_y, x + 200, mos.y0 - 1300)
box(MET1, -56000, rail_y, -55600, resistor_y - 1800)
box(MET1, -5830, decaps[0].y0 - 1500, -5570, bottom - 900)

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

vwire(MET4, VDD_X, track_y["vdd"] - 250, top_y + 250, 500)
via3(VDD_X, track_y["vdd"])
via2(VDD_X, track_y["vdd"])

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

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(OUTPUT)
