#!/usr/bin/env python3
# ============================================================================
# savor_bias.py  Constant-gm reference and V_CM_IF dividers layout
# ============================================================================

from pathlib import Path

import gdstk

from drawing import spread
from layers import (NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2,
                    VIA2, MET3, VIA3, MET4, CAPM, RPM, NSDM, PSDM, NPC, LVTN, PIN)

CELL = "savor_bias"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

NFET_Y       = 2600
PFET_Y       = 19400
ISLAND_GAP   = 330
ISLAND_PITCH = 3200

NS_BAR       = (1100, 1700)
BARS         = {"nbn": (13400, 13900), "st": (14300, 14800), "pb": (15200, 15700),
                "nbp": (16100, 16600), "ibuf": (17000, 17500), "iif": (17900, 18400)}
PTAP_Y       = (0, 410)
NTAP_Y       = (30300, 30710)

LEFT_RAIL    = (-1500, -1090)
RIGHT_RAIL   = (107590, 108000)
MIRROR_X     = LEFT_RAIL[0] + RIGHT_RAIL[1]

CORE_RES_X   = 40000
CORE_RES_Y   = -2410
CORE_RES_W   = 1410
CORE_RES_L   = 44780

DIVIDER_X    = -90
DIVIDER_Y    = 35000
DIVIDER_W    = 350
DIVIDER_L    = 59390
UNIT_PITCH   = 1200
INNER_TAP_X  = 12060
TOP_TAP_Y    = 97500

CAP_X        = 14000
CAP_SLOT     = 29400
CAP_ROW_Y    = (33000, 64600, 96200)
TOP_SIDE     = 27400

# pb decoupling rows under the capacitors, 24 units with decap_p
DECAP_ROWS   = [6, 6, 6, 5]
DECAP_Y      = 32200
DECAP_PITCH  = 12800
DECAP_RAIL_X = 21000
SPINE_X      = (MIRROR_X // 2 - 1000, MIRROR_X // 2 + 1000)

# core pair, islands left to right: D diode, S source, both ends dummies
CORE_ORDER = ["S", "S", "D", "S", "S", "S", "S", "D", "S", "S", "S", "S", "D",
              "S", "S", "S", "S", "D", "S", "S", "S", "S", "D", "S", "S"]
# mirror units, two to an island: A core mirror, P pfet diode, B ibuf, C iif
MIRROR_ORDER = [("B", "C"), ("B", "C"), ("A", "P"), ("C", "B"), ("C", "B")]
MIRROR_DRAIN = {"A": "nbp", "P": "pb", "B": "ibuf", "C": "iif"}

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


def label(name, layer, x, y):
    spec = PIN[layer]
    box(spec, x - 100, y - 100, x + 100, y + 100)
    cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=spec[0], texttype=spec[1]))


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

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


def stack(x, y, top):
    """Vias from met1 up to the given metal, centred on a point."""
    box(VIA1, x - 75, y - 75, x + 75, y + 75)
    box(MET1, x - 130, y - 160, x + 130, y + 160)
    box(MET2, x - 200, y - 200, x + 200, y + 200)
    if top >= 3:
        box(VIA2, x - 100, y - 100, x + 100, y + 100)
        box(MET3, x - 250, y - 250, x + 250, y + 250)
    if top >= 4:
        box(VIA3, x - 100, y - 100, x + 100, y + 100)
        box(MET4, x - 250, y - 250, x + 250, y + 250)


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
        for a in spread(along[0] + inset, along[1] - inset, 170, pitch):
            if horizontal:
                box(cut, a, across - 85, a + 170, across + 85)
            else:
                box(cut, across - 85, a, across + 85, a + 170)


# ----------------------------------------------------------------------------
# DC paths for the current density table
# ----------------------------------------------------------------------------

# Each entry names the branch current that the path carries (a role of the
# bias_currents bench), the share of it, and the cuts or the metal width.
PATHS = []


def path(name, role, share, layer, cuts=None, width=None):
    PATHS.append({"block": CELL, "path": name, "role": role, "share": share,
                  "layer": layer, "cuts": cuts, "width_um": None if width is None else width / 1000})


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    """Fingers upright on one island, gates reaching down to a poly bar."""

    def __init__(self, x0, y0, width, length, fingers, kind="n", lvt=False):
        pitch = length + 290
        self.x0, self.y0, self.width, self.length = x0, y0, width, length
        self.fingers = fingers
        self.x1 = x0 + fingers * length + (fingers + 1) * 290
        self.top = y0 + width
        self.cols = [x0 + 145 + index * pitch for index in range(fingers + 1)]
        self.gates = [x0 + 290 + index * pitch for index in range(fingers)]

        box(DIFF, x0, y0, self.x1, self.top)
        box(NSDM if kind == "n" else PSDM, x0 - 125, y0 - 125, self.x1 + 125, self.top + 125)
        if lvt:
            box(LVTN, x0 - 180, y0 - 180, self.x1 + 180, self.top + 180)
        self.column_mcons = 0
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
            box(MET1, cx - 115, y0, cx + 115, self.top)
        for gate in self.gates:
            box(POLY, gate, y0 - 530, gate + length, self.top + 130)

    def strip(self, index, y_end, bar=None):
        """Contact strip out to y_end, with a via in its own bar."""
        cx = self.cols[index]
        box(MET1, cx - 115, min(y_end, self.y0), cx + 115, max(y_end, self.top))
        if bar is None:
            return 0
        return via_array(1, cx - 130, bar[0], cx + 130, bar[1], enclosure_x=55)


def gate_pad(pad_x, y0):
    """Contacted poly pad under a row's gate line."""
    box(LICON, pad_x - 85, y0 - 450, pad_x + 85, y0 - 280)
    box(LI, pad_x - 165, y0 - 470, pad_x + 165, y0 - 260)
    box(NPC, pad_x - 185, y0 - 550, pad_x + 185, y0 - 180)
    box(MCON, pad_x - 85, y0 - 450, pad_x + 85, y0 - 280)
    box(MET1, pad_x - 145, y0 - 700, pad_x + 145, y0 - 130)


def gate_bar(y0, x0, x1, pad_x):
    """Poly bar under a row, with a contacted pad; returns the pad's met1 y span."""
    box(POLY, x0, y0 - 530, x1, y0 - 200)
    gate_pad(pad_x, y0)
    return y0 - 700, y0 - 130


def riser(x, y0, y1, bar=None):
    """met1 wire of pad width, with a via in a bar."""
    box(MET1, x - 145, min(y0, y1), x + 145, max(y0, y1))
    if bar is not None:
        via_array(1, x - 145, bar[0], x + 145, bar[1], enclosure_x=55)


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

class Resistor:
    """res_high_po unit with heads; u runs along the current, v across."""

    def __init__(self, x0, y0, width, length, vertical=False):
        self.x0, self.y0, self.vertical = x0, y0, vertical
        self.width, self.length = width, length

        self.rect(POLY, -2080, 0, length + 2080, width)
        self.rect(POLYRES, 0, 0, length, width)
        self.rect(RPM, -2280, -200, length + 2280, width + 200)
        self.rect(PSDM, -2280, -200, length + 2280, width + 200)
        self.rect(NPC, -2175, -95, length + 2175, width + 95)

        count = (width - 160 - 190) // 710 + 1
        first = (width - 190 - (count - 1) * 710) // 2
        first -= first % 5
        columns = [first + 710 * index for index in range(count)]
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


def mim(x0, y0, side):
    """cap_mim_m3_1 with a via3 grid under its met4 top plate."""
    box(CAPM, x0, y0, x0 + side, y0 + side)
    box(MET3, x0 - 140, y0 - 140, x0 + side + 140, y0 + side + 140)
    cuts = spread(x0 + 140, x0 + side - 140, 200, 400)
    rows = spread(y0 + 140, y0 + side - 140, 200, 400)
    for x in cuts:
        for y in rows:
            box(VIA3, x, y, x + 200, y + 200)
    box(MET4, cuts[0] - 65, rows[0] - 65, cuts[-1] + 265, rows[-1] + 265)


# ----------------------------------------------------------------------------
# nfet row: decoupling, core pair between dummies, start-up sense and kick
# ----------------------------------------------------------------------------

decap_n = Mos(1000, NFET_Y, 10000, 10000, 1)
x = decap_n.x1 + ISLAND_GAP
dummy_n = [Mos(x, NFET_Y, 10000, 1000, 1)]
x = dummy_n[0].x1 + ISLAND_GAP
core = []
for kind in CORE_ORDER:
    core.append((kind, Mos(x, NFET_Y, 10000, 1000, 2)))
    x += ISLAND_PITCH
dummy_n.append(Mos(x, NFET_Y, 10000, 1000, 1))
sense = Mos(dummy_n[1].x1 + ISLAND_GAP, NFET_Y, 10000, 1000, 4)
kick = Mos(sense.x1 + 1000, NFET_Y, 1000, 500, 1)

# nb gate line along the row, its pad at the left end rising to both nb bars
pad_n = decap_n.x0 - 435
pad_y = gate_bar(NFET_Y, pad_n - 165, sense.gates[-1] + 1100, pad_n)
riser(pad_n, pad_y[0], BARS["nbp"][1], BARS["nbn"])
via_array(1, pad_n - 145, BARS["nbp"][0], pad_n + 145, BARS["nbp"][1], enclosure_x=55)

for mos in (decap_n, *dummy_n):
    for index in range(len(mos.cols)):
        mos.strip(index, PTAP_Y[0])

diode_count = CORE_ORDER.count("D")
for kind, mos in core:
    for index in (0, 2):
        if kind == "D":
            mos.strip(index, PTAP_Y[0])
        else:
            cuts = mos.strip(index, NS_BAR[0], NS_BAR)
            path("core source column at ns", "ibuf", 0.25 / (2 * 20), "via1", cuts=cuts)
        path(f"core {'diode' if kind == 'D' else 'source'} column", "ibuf",
             0.25 / (2 * (diode_count if kind == "D" else 20)), "mcon", cuts=mos.column_mcons)
    if kind == "D":
        cuts = mos.strip(1, BARS["nbn"][1], BARS["nbn"])
    else:
        cuts = mos.strip(1, BARS["pb"][1], BARS["pb"])
    path(f"core {'diode' if kind == 'D' else 'source'} drain", "ibuf",
         0.25 / (diode_count if kind == "D" else 20), "via1", cuts=cuts)
    path(f"core {'diode' if kind == 'D' else 'source'} drain", "ibuf",
         0.25 / (diode_count if kind == "D" else 20), "met1", width=230)

for index in range(len(sense.cols)):
    if index % 2 == 0:
        sense.strip(index, PTAP_Y[0])
    else:
        sense.strip(index, BARS["st"][1], BARS["st"])

# kick: source on nb, drain on pb, its own gate line on st
kick.strip(0, BARS["nbn"][1], BARS["nbn"])
kick.strip(1, BARS["pb"][1], BARS["pb"])
pad_kick = kick.x1 + 435
kick_pad_y = gate_bar(NFET_Y, kick.gates[0] - 100, pad_kick + 165, pad_kick)
riser(pad_kick, kick_pad_y[0], BARS["st"][1], BARS["st"])

# body ties and the vss rails
tap(LEFT_RAIL[0], PTAP_Y[0], RIGHT_RAIL[1], PTAP_Y[1])
path("vss tap strip", "return", 1, "met1", width=PTAP_Y[1] - PTAP_Y[0])

# ns line to the core resistor's head
box(MET2, core[0][1].x0, NS_BAR[0], core[-1][1].x1, NS_BAR[1])
path("ns bar", "ibuf", 0.25, "met2", width=NS_BAR[1] - NS_BAR[0])

# ----------------------------------------------------------------------------
# Bars between the rows
# ----------------------------------------------------------------------------

bar_reach = {"nbn": (pad_n - 145, kick.cols[0] + 130),
             "st": (sense.cols[1] - 130, pad_kick + 145),
             "pb": (pad_n + 1055, kick.cols[1] + 130),
             "nbp": (pad_n - 145, 40000),
             "ibuf": (13000, RIGHT_RAIL[0] - 1000),
             "iif": (13000, RIGHT_RAIL[0] - 1000)}
for net, (x0, x1) in bar_reach.items():
    box(MET2, x0, BARS[net][0], x1, BARS[net][1])
for net, role in (("ibuf", "ibuf"), ("iif", "iif"), ("pb", "ibuf"), ("nbp", "ibuf")):
    share = 1 if net in ("ibuf", "iif") else 0.25
    path(f"{net} bar", role, share, "met2", width=BARS[net][1] - BARS[net][0])

# ----------------------------------------------------------------------------
# pfet row: decoupling, mirror units between dummies, start-up pull-up
# ----------------------------------------------------------------------------

decap_p = Mos(3800, PFET_Y, 10000, 10000, 1, kind="p")
x = decap_p.x1 + 1000
dummy_p = [Mos(x, PFET_Y, 4000, 1000, 1, kind="p", lvt=True)]
x = dummy_p[0].x1 + ISLAND_GAP
mirrors = []
for units in MIRROR_ORDER:
    mirrors.append((units, Mos(x, PFET_Y, 4000, 1000, 2, kind="p", lvt=True)))
    x += ISLAND_PITCH
dummy_p.append(Mos(x, PFET_Y, 4000, 1000, 1, kind="p", lvt=True))

# The pull-up's drain column sits over a drain column of the sense device,
# which is the same st net, so its strip drops to the st bar past no other.
pull = Mos(sense.cols[1] - 145 - 8290, PFET_Y, 420, 8000, 1, kind="p")

# pb gate line with its pad at the left end, down to the pb bar
pad_p = decap_p.x0 - 435
pad_y = gate_bar(PFET_Y, pad_p - 165, dummy_p[1].gates[-1] + 1100, pad_p)
riser(pad_p, BARS["pb"][0], pad_y[1], BARS["pb"])

for mos in (decap_p, *dummy_p):
    for index in range(len(mos.cols)):
        mos.strip(index, NTAP_Y[1])
for units, mos in mirrors:
    mos.strip(1, NTAP_Y[1])
    path("mirror source column", "ibuf+iif", 0.25, "mcon", cuts=mos.column_mcons)
    for index, unit in ((0, units[0]), (2, units[1])):
        bar = BARS[MIRROR_DRAIN[unit]]
        cuts = mos.strip(index, bar[0], bar)
        role = "iif" if unit == "C" else "ibuf"
        path(f"mirror {unit} drain", role, 0.25, "via1", cuts=cuts)
        path(f"mirror {unit} drain", role, 0.25, "mcon", cuts=mos.column_mcons)
        path(f"mirror {unit} drain", role, 0.25, "met1", width=230)

pull.strip(0, NTAP_Y[1])
pull.strip(1, BARS["st"][0], BARS["st"])
pad_pull = pull.x1 + 435
pull_pad_y = gate_bar(PFET_Y, pull.gates[0] - 100, pad_pull + 165, pad_pull)
box(MET1, pad_pull - 145, pull_pad_y[0], RIGHT_RAIL[1], pull_pad_y[1])

# n-well and its tap on vdd
tap(decap_p.x0, NTAP_Y[0], pad_pull + 1000, NTAP_Y[1], kind="n")
box(NWELL, decap_p.x0 - 180, PFET_Y - 180, pad_pull + 1180, NTAP_Y[1] + 180)
path("vdd tap strip", "supply", 1, "met1", width=NTAP_Y[1] - NTAP_Y[0])

# ----------------------------------------------------------------------------
# pb decoupling rows under the capacitors
# ----------------------------------------------------------------------------

# Each gate has its own contact to a met1 pb line under the row, so that no
# poly line sits in series with the capacitance. A met3 spine between the
# capacitor columns joins the lines to the pb bar, and a met1 rail at each
# side joins the rows' n-taps to the pfet row's.
rails = [(DECAP_RAIL_X, DECAP_RAIL_X + 500),
         (MIRROR_X - DECAP_RAIL_X - 500, MIRROR_X - DECAP_RAIL_X)]
decaps = []
for row, fingers in enumerate(DECAP_ROWS):
    y0 = DECAP_Y + row * DECAP_PITCH
    x0 = MIRROR_X // 2 - (fingers * 10290 + 290) // 2
    mos = Mos(x0, y0, 10000, 10000, fingers, kind="p")
    decaps.append(mos)
    tap_y = (mos.top + 900, mos.top + 1310)
    tap(mos.x0, tap_y[0], mos.x1, tap_y[1], kind="n")
    box(MET1, rails[0][0], tap_y[0], rails[1][1], tap_y[1])
    for index in range(len(mos.cols)):
        mos.strip(index, tap_y[1])
    for gate in mos.gates:
        gate_pad(gate + 5000, y0)
    box(MET1, mos.x0, y0 - 1100, mos.x1, y0 - 500)
    via_array(1, SPINE_X[0], y0 - 1100, SPINE_X[1], y0 - 500)
    via_array(2, SPINE_X[0], y0 - 1100, SPINE_X[1], y0 - 500)
via_array(2, SPINE_X[0], BARS["pb"][0], SPINE_X[1], BARS["pb"][1])
box(MET3, SPINE_X[0], BARS["pb"][0], SPINE_X[1], decaps[-1].y0 - 500)
for x0, x1 in rails:
    box(MET1, x0, NTAP_Y[0], x1, decaps[-1].top + 1310)
box(NWELL, min(mos.x0 for mos in decaps) - 180, NTAP_Y[0],
    max(mos.x1 for mos in decaps) + 180, decaps[-1].top + 1490)

# ----------------------------------------------------------------------------
# Core resistor under the nfet row
# ----------------------------------------------------------------------------

core_res = Resistor(CORE_RES_X, CORE_RES_Y, CORE_RES_W, CORE_RES_L)
hx, hy = core_res.head(0)
box(MET1, hx - 500, hy - 300, hx + 500, PTAP_Y[1])
hx, hy = core_res.head(1)
box(VIA1, hx - 75, hy - 75, hx + 75, hy + 75)
box(MET1, hx - 250, hy - 300, hx + 250, hy + 300)
box(MET2, hx - 200, hy - 200, hx + 200, NS_BAR[1])
path("core resistor heads", "ibuf", 0.25, "mcon", cuts=core_res.head_mcons)
path("core resistor to ns", "ibuf", 0.25, "via1", cuts=1)

ring = (CORE_RES_X - 4000, CORE_RES_X + CORE_RES_L + 4000)
tap(ring[0], CORE_RES_Y - 1410, ring[1], CORE_RES_Y - 1000)
tap(ring[0], CORE_RES_Y - 1000, ring[0] + 410, PTAP_Y[0])
tap(ring[1] - 410, CORE_RES_Y - 1000, ring[1], PTAP_Y[0])

# ----------------------------------------------------------------------------
# Dividers and their filter capacitors, vcm on the left and vmix mirrored
# ----------------------------------------------------------------------------


def divider_half(net, mirror):
    def mx(a, b):
        return (MIRROR_X - b, MIRROR_X - a) if mirror else (a, b)

    def rect(layer, x0, y0, x1, y1):
        xa, xb = mx(x0, x1)
        box(layer, xa, y0, xb, y1)

    # unit n sits at position 10 - n, so the vdd end is innermost
    units = {}
    for number in range(1, 11):
        ux = DIVIDER_X + UNIT_PITCH * (10 - number)
        x0 = mx(ux, ux + DIVIDER_W)[0]
        units[number] = Resistor(x0, DIVIDER_Y, DIVIDER_W, DIVIDER_L, vertical=True)
    head_top = (DIVIDER_Y + DIVIDER_L + 1450, DIVIDER_Y + DIVIDER_L + 1950)
    head_bottom = (DIVIDER_Y - 1950, DIVIDER_Y - 1450)
    for number in range(1, 10):
        span = head_top if number % 2 == 1 else head_bottom
        left = DIVIDER_X + UNIT_PITCH * (9 - number) + 50
        rect(MET1, left, span[0], left + UNIT_PITCH + 250, span[1])

    # vdd end down to the n-tap, vss end out to the rail
    vdd_x = DIVIDER_X + UNIT_PITCH * 9
    rect(MET1, vdd_x + 50, NTAP_Y[0], vdd_x + 300, head_bottom[1])
    rect(MET1, LEFT_RAIL[0], head_bottom[0], DIVIDER_X + 300, head_bottom[1])

    # taps around the units
    for x0, x1 in (LEFT_RAIL, (INNER_TAP_X, INNER_TAP_X + 410)):
        xa, xb = mx(x0, x1)
        tap(xa, 31500, xb, CAP_ROW_Y[2] + CAP_SLOT)
    xa, xb = mx(LEFT_RAIL[1], INNER_TAP_X)
    tap(xa, TOP_TAP_Y, xb, TOP_TAP_Y + 410)

    # capacitors, the vdd unit nearest the n-tap
    for row, y in enumerate(CAP_ROW_Y):
        side = TOP_SIDE if row == 0 else CAP_SLOT
        offset = (CAP_SLOT - side) // 2
        x0 = mx(CAP_X + offset, CAP_X + offset + side)[0]
        mim(x0, y + offset, side)
        if row == 0:
            xa, xb = mx(CAP_X + offset + 2000, CAP_X + offset + 4000)
            box(MET3, xa, NTAP_Y[0], xb, y + offset)
            via_array(2, xa, NTAP_Y[0], xb, NTAP_Y[1])
            via_array(1, xa, NTAP_Y[0], xb, NTAP_Y[1])
        else:
            middle = y + CAP_SLOT // 2
            xa, xb = mx(INNER_TAP_X, CAP_X)
            box(MET3, xa, middle - 1000, xb, middle + 1000)
            xa, xb = mx(INNER_TAP_X, INNER_TAP_X + 410)
            via_array(2, xa, middle - 1000, xb, middle + 1000)
            via_array(1, xa, middle - 1000, xb, middle + 1000)

    # top plates joined on met4, and the divider's middle tap up to them
    spine = mx(CAP_X + CAP_SLOT // 2 - 1000, CAP_X + CAP_SLOT // 2 + 1000)
    box(MET4, spine[0], CAP_ROW_Y[0] + 2000, spine[1], CAP_ROW_Y[2] + CAP_SLOT - 2000)
    link_x = DIVIDER_X + UNIT_PITCH * 2 + 775
    link_y = sum(head_top) // 2
    sx = mx(link_x, link_x)[0]
    stack(sx, link_y, 4)
    xa, xb = mx(link_x - 250, CAP_X + CAP_SLOT // 2)
    box(MET4, xa, link_y - 250, xb, link_y + 250)
    label(net, MET4, (spine[0] + spine[1]) // 2, CAP_ROW_Y[1] + CAP_SLOT // 2)


divider_half("vcm", False)
divider_half("vmix", True)
box(MET1, LEFT_RAIL[0], PTAP_Y[0], LEFT_RAIL[1], 31500)
box(MET1, RIGHT_RAIL[0], PTAP_Y[0], RIGHT_RAIL[1], 31500)
# The bench does not separate the divider current, so an eighth of the supply
# stands in for it, about three times the 3.3 uA that a string draws at 1.98 V.
path("divider heads", "supply", 1 / 8, "mcon", cuts=6)
path("vss rails", "return", 1, "met1", width=LEFT_RAIL[1] - LEFT_RAIL[0])

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

label("vdd", MET1, 20000, sum(NTAP_Y) // 2)
label("vss", MET1, 20000, sum(PTAP_Y) // 2)
label("ibuf", MET2, RIGHT_RAIL[0] - 1500, sum(BARS["ibuf"]) // 2)
label("iif", MET2, RIGHT_RAIL[0] - 1500, sum(BARS["iif"]) // 2)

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
