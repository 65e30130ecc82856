#!/usr/bin/env python3
# ============================================================================
# savor_if_amp.py  IF amplifier layout, rows around a routing channel
# ============================================================================

from pathlib import Path

import gdstk

from layers import (NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2,
                    VIA2, MET3, VIA3, MET4, CAPM, RPM, NSDM, PSDM, NPC, LVTN, PIN)

CELL = "savor_if_amp"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Floorplan, in nm
# ----------------------------------------------------------------------------
# pfets sit in a row above a channel of met4 tracks, one for each net, and
# nfets in a row below it. Each device gathers its drain and source columns
# on met2 bars, and met3 risers join bars, gate pads, resistor heads and
# capacitor plates to their tracks. Resistors lie below the nfet row and the
# capacitors above the pfet row, with their risers crossing the rows.

DEVICE_GAP    = 3000
PFET_GAP      = 3200
BAR_START     = 1000
BAR_HEIGHT    = 700
BAR_PITCH     = 900
BAR_REACH     = 1100
TAP_OFFSET    = 1090
TAP_HEIGHT    = 410
RAIL_HEIGHT   = 2400
TRACK_WIDTH   = 500
HEAVY_WIDTH   = 1700
TRACK_SPACE   = 400
RISER_SPACE   = 300
CHANNEL_GAP   = 1500
RES_GAP       = 4000
MIM_GAP       = 4000

HEAVY = {"outp", "outn", "xcore_tail", "vss", "vdd"}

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


def label(name, layer, x0, y0, x1, y1):
    spec = PIN[layer]
    box(spec, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                         layer=spec[0], texttype=spec[1]))


# ----------------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------------

# cut layer, size, pitch, metal below, metal above, enclosure below and above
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
    """Cuts filling an overlap of two metals, both drawn; returns the count."""
    cut, size, pitch, lower, upper, enclosure = CUTS[level]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)
    columns = positions(x0, x1, size, pitch, enclosure if enclosure_x is None else enclosure_x)
    rows = positions(y0, y1, size, pitch, enclosure)
    for x in columns:
        for y in rows:
            box(cut, x, y, x + size, y + size)
    return len(columns) * len(rows)


def snap(value):
    return value - value % 5


def stack(x, y, low, high, half=250):
    """Vias from metal low to metal high centred on (x, y)."""
    x, y = snap(x), snap(y)
    counts = {}
    for level in range(low, high):
        counts[level] = via_array(level, x - half, y - half, x + half, y + half)
    return counts


# ----------------------------------------------------------------------------
# DC paths for the current density table
# ----------------------------------------------------------------------------

# Each entry names the branch current that the path carries (a role of the
# if_amp_cm bench), the share of it, and the cuts or the metal width.
PATHS = []


def path(name, role, share, layer, cuts=None, width=None):
    PATHS.append({"block": CELL, "path": name, "role": role, "share": share,
                  "layer": layer, "cuts": cuts, "width_um": None if width is None else width / 1000})


# ----------------------------------------------------------------------------
# Riser allocation
# ----------------------------------------------------------------------------

risers = []
track_users = {}


def riser_width(net):
    return HEAVY_WIDTH if net in HEAVY else TRACK_WIDTH


def claim(net, low, high, y0, y1, prefer=None):
    """A free riser position between low and high for a met3 line from y0 to y1."""
    half = riser_width(net) // 2
    y0, y1 = sorted((y0, y1))
    centre = (low + high) // 2 if prefer is None else prefer
    for offset in range(0, high - low + abs(centre - low) + 100, 100):
        for x in (centre - offset, centre + offset):
            x -= x % 5
            if x < low or x > high:
                continue
            if all(x + half + RISER_SPACE <= other[0] or x - half - RISER_SPACE >= other[1]
                   or y1 + RISER_SPACE <= other[2] or y0 - RISER_SPACE >= other[3]
                   for other in risers):
                risers.append((x - half, x + half, y0, y1, net))
                return x
    raise ValueError(f"no riser room for {net} between {low} and {high}")


def far(net, y):
    """Far edge of the net's track as seen from y."""
    low, high = track_y[net]
    return high if y < low else low


def riser(net, x, y):
    """Record a riser from (x, y) to the net's track; drawn once tracks are placed."""
    track_users.setdefault(net, []).append((x, y))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    """Fingers across a row; v runs from the tap side towards the channel.

    columns holds the net of each diffusion column and gates the net of each
    finger. The first gate net joins on a poly bar on the channel side, a
    second one on a bar on the tap side.
    """

    def __init__(self, name, kind, length, width, columns, gates, lvt=False, body=None):
        self.name, self.kind, self.length, self.width = name, kind, length, width
        self.columns, self.gates, self.lvt = columns, gates, lvt
        self.body = body or ("vss" if kind == "n" else "vdd")
        self.rail = "vss" if kind == "n" else "vdd"
        self.fingers = len(gates)
        self.pitch = length + 290
        self.span = self.fingers * length + (self.fingers + 1) * 290
        self.gate_nets = list(dict.fromkeys(gates))
        self.inner = [net for net in dict.fromkeys(columns) if net != self.rail]
        self.reach = BAR_START + len(self.inner) * BAR_PITCH
        needed = sum(riser_width(net) + RISER_SPACE for net in self.inner) + 2000
        self.bar_reach = max(BAR_REACH, -(-(needed - self.span) // 2 // 5) * 5 + 1000)

    def place(self, x0, y0, sign):
        self.x0, self.y0, self.sign = x0, y0, sign

    def xy(self, u, v):
        return self.x0 + u, self.y0 + self.sign * v

    def rect(self, layer, u0, v0, u1, v1):
        xa, ya = self.xy(u0, v0)
        xb, yb = self.xy(u1, v1)
        box(layer, xa, ya, xb, yb)

    def bar_v(self, index):
        v0 = self.width + BAR_START + index * BAR_PITCH
        return v0, v0 + BAR_HEIGHT

    def draw(self):
        width, span, length = self.width, self.span, self.length
        self.rect(DIFF, 0, 0, span, width)
        self.rect(NSDM if self.kind == "n" else PSDM, -125, -125, span + 125, width + 125)
        if self.lvt:
            self.rect(LVTN, -180, -180, span + 180, width + 180)

        # body tap along the outer edge
        tap_v = (-TAP_OFFSET - TAP_HEIGHT, -TAP_OFFSET)
        self.rect(TAP, 0, tap_v[0], span, tap_v[1])
        self.rect(PSDM if self.kind == "n" else NSDM, -125, tap_v[0] - 125, span + 125, tap_v[1] + 125)
        if self.kind == "p":
            self.rect(NWELL, -180, tap_v[0] - 180, span + 180, width + 180)
        middle = (tap_v[0] + tap_v[1]) // 2
        self.rect(LI, 0, tap_v[0], span, tap_v[1])
        for u in positions(0, span, 170, 340, 120):
            self.rect(LICON, u, middle - 85, u + 170, middle + 85)
        for u in positions(0, span, 170, 360, 130):
            self.rect(MCON, u, middle - 85, u + 170, middle + 85)
        self.rect(MET1, 0, tap_v[0], span, tap_v[1])
        self.tap_v = tap_v

        # diffusion columns
        self.column_mcons = 0
        self.column_cuts = {}
        for index, net in enumerate(self.columns):
            cu = 145 + index * self.pitch
            for v in positions(0, width, 170, 340, 80):
                self.rect(LICON, cu - 85, v, cu + 85, v + 170)
            self.rect(LI, cu - 85, 0, cu + 85, width)
            mcons = positions(0, width, 170, 360, 100)
            for v in mcons:
                self.rect(MCON, cu - 85, v, cu + 85, v + 170)
            self.column_mcons = len(mcons)
            low, high = 0, width
            if net in (self.rail, self.body):
                low = tap_v[0]
            if net != self.rail:
                bar = self.bar_v(self.inner.index(net))
                high = bar[1]
                self.column_cuts[index] = via_array_uv(self, 1, cu - 130, bar[0], cu + 130, bar[1])
            self.rect(MET1, cu - 115, low, cu + 115, high)

        # met2 bars, one for each inner net
        for index, net in enumerate(self.inner):
            bar = self.bar_v(index)
            self.rect(MET2, -self.bar_reach, bar[0], span + self.bar_reach, bar[1])

        # gate fingers, bars and pads
        gate_u = [290 + index * self.pitch for index in range(self.fingers)]
        sides = {net: ("in" if rank == 0 else "out") for rank, net in enumerate(self.gate_nets)}
        self.pads = {}
        for net, side in sides.items():
            mine = [u for u, gate in zip(gate_u, self.gates) if gate == net]
            if side == "in":
                bar = (width + 340, width + 670)
                pad_u = -435
                self.rect(POLY, pad_u - 165, bar[0], mine[-1] + length, bar[1])
            else:
                bar = (-670, -340)
                pad_u = span + 435
                self.rect(POLY, mine[0], bar[0], pad_u + 165, bar[1])
            for u in mine:
                if side == "in":
                    self.rect(POLY, u, -130, u + length, bar[1])
                else:
                    self.rect(POLY, u, bar[0], u + length, width + 130)
            centre = (bar[0] + bar[1]) // 2
            self.rect(LICON, pad_u - 85, centre - 85, pad_u + 85, centre + 85)
            self.rect(LI, pad_u - 165, centre - 165, pad_u + 165, centre + 165)
            self.rect(NPC, pad_u - 185, centre - 185, pad_u + 185, centre + 185)
            self.rect(MCON, pad_u - 85, centre - 85, pad_u + 85, centre + 85)
            self.rect(MET1, pad_u - 145, centre - 255, pad_u + 145, centre + 255)
            self.pads[net] = tuple(snap(value) for value in self.xy(pad_u, centre))
        unused = [u for u, gate in zip(gate_u, self.gates) if gate not in sides]
        if unused:
            raise ValueError(f"{self.name}: gate without a bar")

    def connect(self):
        """Claim risers for every inner net and gate pad of the device."""
        self.bar_cuts, self.riser_x = {}, {}
        for net, (x, y) in self.pads.items():
            inward = 1 if x < self.x0 else -1
            reach = self.span + 600
            xr = claim(net, x - reach * (inward < 0), x + reach * (inward > 0), y, far(net, y),
                       prefer=x)
            stack(x, y, 1, 2, half=185)
            box(MET2, min(x, xr) - 185, y - 185, max(x, xr) + 185, y + 185)
            via_array(2, xr - 185, y - 185, xr + 185, y + 185)
            riser(net, xr, y)
        for index, net in enumerate(self.inner):
            bar = self.bar_v(index)
            half = riser_width(net) // 2
            low, _ = self.xy(-self.bar_reach + 100 + half, 0)
            high, _ = self.xy(self.span + self.bar_reach - 100 - half, 0)
            y0, y1 = sorted((self.xy(0, bar[0])[1], self.xy(0, bar[1])[1]))
            x = claim(net, low, high, snap((y0 + y1) // 2), far(net, y0))
            self.bar_cuts[net] = via_array(2, x - half, y0, x + half, y1)
            self.riser_x[net] = x
            riser(net, x, snap((y0 + y1) // 2))


def via_array_uv(mos, level, u0, v0, u1, v1):
    xa, ya = mos.xy(u0, v0)
    xb, yb = mos.xy(u1, v1)
    return via_array(level, xa, ya, xb, yb, enclosure_x=55)


def alternate(source, drain, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def interleaved(drain_a, drain_b, source, gate_a, gate_b, units):
    """Columns and gates of A B B A fingers sharing their sources."""
    columns = []
    for index in range(4 * units + 1):
        if index % 2:
            columns.append(source)
        else:
            columns.append(drain_a if (index // 2) % 2 == 0 else drain_b)
    gates = []
    for finger in range(4 * units):
        drain = finger if finger % 2 == 0 else finger + 1
        gates.append(gate_a if (drain // 2) % 2 == 0 else gate_b)
    return columns, gates


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

class Resistor:
    """Upright res_high_po unit; y0 is the top of the body."""

    def __init__(self, name, top, bottom, width, length):
        self.name, self.top, self.bottom = name, top, bottom
        self.width, self.length = width, length
        self.spread = max(200, -(-(1270 - width) // 2 // 5) * 5)
        self.span = width + 2 * self.spread

    def place(self, x0, y0):
        self.x0, self.y0 = x0, y0

    def draw(self):
        x, w = self.x0, self.width
        y1, y0 = self.y0, self.y0 - self.length
        box(POLY, x, y0 - 2080, x + w, y1 + 2080)
        box(POLYRES, x, y0, x + w, y1)
        box(RPM, x - self.spread, y0 - 2280, x + w + self.spread, y1 + 2280)
        box(PSDM, x - self.spread, y0 - 2280, x + w + self.spread, y1 + 2280)
        box(NPC, x - 95, y0 - 2175, x + w + 95, y1 + 2175)
        if w < 1000:
            columns = [(w - 190) // 2]
        else:
            columns = [285 + 710 * index for index in range((w - 380) // 710 + 1)]
        self.head_mcons = 6 * len(columns)
        for v in columns:
            box(LICON, x + v, y0 - 2000, x + v + 190, y0)
            box(LICON, x + v, y1, x + v + 190, y1 + 2000)
            for index in range(6):
                yb = y0 - 1990 + 360 * index
                box(MCON, x + v + 10, yb, x + v + 180, yb + 170)
                yt = y1 + 20 + 360 * index
                box(MCON, x + v + 10, yt, x + v + 180, yt + 170)
        box(LI, x, y0 - 2080, x + w, y0 + 80)
        box(LI, x, y1 - 80, x + w, y1 + 2080)
        self.heads = {"bottom": (y0 - 2055, y0 + 50), "top": (y1 - 50, y1 + 2055)}
        for span in self.heads.values():
            box(MET1, x + 50, span[0], x + w - 50, span[1])

    def connect(self):
        """Each head reaches its riser on a met2 tab."""
        centre = snap(self.x0 + self.width // 2)
        for end, net in (("top", self.top), ("bottom", self.bottom)):
            low, high = self.heads[end]
            y = snap((low + high) // 2)
            x = claim(net, centre - 2800, centre + 2800, y, far(net, y))
            box(MET1, centre - 185, low, centre + 185, high)
            stack(centre, y, 1, 2, half=185)
            box(MET2, min(x, centre) - 185, y - 185, max(x, centre) + 185, y + 185)
            via_array(2, x - 185, y - 185, x + 185, y + 185)
            riser(net, x, y)


class Mim:
    """cap_mim_m3_1 with its plates tabbed out on the channel side."""

    def __init__(self, name, top, bottom, width, length=None, below=False):
        self.name, self.top, self.bottom, self.below = name, top, bottom, below
        self.width, self.length = width, length or width
        self.span = self.width + 280

    def place(self, x0, y0):
        self.x0, self.y0 = x0 + 140, y0

    def draw(self):
        x0, y0, width, length = self.x0, self.y0, self.width, self.length
        box(CAPM, x0, y0, x0 + width, y0 + length)
        box(MET3, x0 - 140, y0 - 140, x0 + width + 140, y0 + length + 140)
        cuts = positions(x0, x0 + width, 200, 400, 140)
        rows = positions(y0, y0 + length, 200, 400, 140)
        for x in cuts:
            for y in rows:
                box(VIA3, x, y, x + 200, y + 200)
        box(MET4, cuts[0] - 65, rows[0] - 65, cuts[-1] + 265, rows[-1] + 265)
        self.top_plate = (cuts[0] - 65, rows[0] - 65, cuts[-1] + 265)

    def connect(self):
        x0, y0, width, length = self.x0, self.y0, self.width, self.length
        left, bottom, right = self.top_plate
        if self.below:
            tab_y = y0 + length + 2000
            plate_edge = y0 + length - (bottom - y0)
            start = y0 + length + 140
        else:
            tab_y = y0 - 2000
            plate_edge = bottom
            start = y0 - 140
        middle = snap((left + right) // 2)
        x = claim(self.top, left - 1250, max(left + 250, min(right - 250, middle - 400)), tab_y,
                  far(self.top, tab_y), prefer=left + 250)
        reach = plate_edge - 500 if self.below else plate_edge + 500
        box(MET4, min(x - 250, left), tab_y + 250 * (1 if self.below else -1), max(x + 250, left + 300), reach)
        via_array(3, x - 250, tab_y - 250, x + 250, tab_y + 250)
        riser(self.top, x, tab_y)
        top_x = x
        edge = x0 + width + 140
        half = riser_width(self.bottom) // 2
        x = claim(self.bottom, x + 800 + half, max(edge, x + 800 + half) + 1500, start,
                  far(self.bottom, start), prefer=edge - half)
        start_x = max(min(x - half, edge - 500), top_x + 550)
        box(MET3, start_x, tab_y, x + half, y0 + (length if self.below else 0))
        riser(self.bottom, x, start)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

PQ, PB, TAIL, XP, XN = "xcore_pq", "xcore_pb", "xcore_tail", "xcore_xp", "xcore_xn"
FL, CMC, DA, TCM, SC = "xcore_fl", "xcore_cmc", "xcore_da", "xcore_tcm", "xcore_sc"
KC, CS, TCL = "xcore_kc", "xcore_cs", "xcore_tcl"

pair_columns, pair_gates = interleaved(XP, XN, TAIL, "sump", "sumn", 3)
cm_columns, cm_gates = interleaved(DA, CMC, TCM, "vcm", SC, 2)
clamp_columns, clamp_gates = interleaved("vss", KC, TCL, CS, "vcm", 1)
steer_columns, steer_gates = interleaved(XP, XN, "vss", CMC, CMC, 1)
load_columns, load_gates = interleaved(XP, XN, "vss", FL, FL, 1)
mirror_columns, mirror_gates = interleaved(DA, CMC, "vss", DA, DA, 1)

PFETS = [
    Mos("sourcep", "p", 350, 2000, alternate("vdd", "outp", 36), [PQ] * 36, lvt=True),
    Mos("pair", "p", 500, 10000, pair_columns, pair_gates, lvt=True, body=TAIL),
    Mos("tail", "p", 500, 4000, alternate("vdd", TAIL, 20), [PB] * 20, lvt=True),
    Mos("cm_pair", "p", 1000, 12000, cm_columns, cm_gates, lvt=True, body=TCM),
    Mos("cm_tails", "p", 500, 4000, alternate("vdd", TCM, 4), [PB] * 4, lvt=True),
    Mos("tail_diode", "p", 500, 4000, alternate("vdd", PB, 2), [PB] * 2, lvt=True),
    Mos("load_diode", "p", 350, 2000, [PQ, "vdd", FL], [PQ] * 2, lvt=True),
    Mos("clamp_tail", "p", 500, 4000, alternate("vdd", TCL, 2), [PB] * 2, lvt=True),
    Mos("clamp_pair", "p", 500, 10000, clamp_columns, clamp_gates, lvt=True, body=TCL),
    Mos("nor_p", "p", 150, 2000, ["vdd", "xnet_dn", "xnet_en0"], ["g10", "g20"]),
    Mos("inverter_p", "p", 150, 1000, ["vdd", "xnet_en10"], ["g20"]),
    Mos("sourcen", "p", 350, 2000, alternate("vdd", "outn", 36), [PQ] * 36, lvt=True),
]

NFETS = [
    Mos("short10p", "n", 150, 7500, alternate("xnet_ap1", "outn", 4), ["xnet_en0"] * 4),
    Mos("short20p", "n", 150, 5000, alternate("xnet_ap2", "outn", 2), ["xnet_en10"] * 2),
    Mos("clampp", "n", 500, 4000, alternate("vss", "outp", 25), [KC] * 25),
    Mos("outputp", "n", 250, 10000, alternate("vss", "outp", 6), [XP] * 6, lvt=True),
    Mos("steered", "n", 500, 2500, steer_columns, steer_gates, lvt=True),
    Mos("loads", "n", 1000, 5500, load_columns, load_gates),
    Mos("cm_mirror", "n", 2000, 4000, mirror_columns, mirror_gates, lvt=True),
    Mos("bias", "n", 1000, 2000, ["bias", "vss", PB, "vss", PQ], ["bias"] * 4),
    Mos("clamp_sink", "n", 1000, 2000, [CS, "vss"], ["bias"]),
    Mos("fixed_diode", "n", 1000, 2000, [FL, "vss"], [FL]),
    Mos("clamp_diode", "n", 500, 2000, [KC, "vss", FL, "vss"], [KC] * 3),
    Mos("clamp_leak", "n", 4000, 2000, [KC, "vss"], ["bias"]),
    Mos("nor_n", "n", 150, 420, ["vss", "xnet_en0", "vss"], ["g10", "g20"]),
    Mos("inverter_n", "n", 150, 420, ["vss", "xnet_en10"], ["g20"]),
    Mos("outputn", "n", 250, 10000, alternate("vss", "outn", 6), [XN] * 6, lvt=True),
    Mos("clampn", "n", 500, 4000, alternate("vss", "outn", 25), [KC] * 25),
    Mos("short20n", "n", 150, 5000, alternate("xnet_an2", "outp", 2), ["xnet_en10"] * 2),
    Mos("short10n", "n", 150, 7500, alternate("xnet_an1", "outp", 4), ["xnet_en0"] * 4),
]

RESISTORS = [
    Resistor("feedp20b", "xnet_ap3", "outn", 1410, 28470),
    Resistor("feedp20a", "xnet_ap2", "xnet_ap3", 1410, 28470),
    Resistor("feedp10", "xnet_ap1", "xnet_ap2", 1410, 17540),
    Resistor("feedp0", "sump", "xnet_ap1", 1410, 7470),
    Resistor("inputp", "inp", "sump", 1410, 7470),
    Resistor("zerop", "outp", "xcore_zp", 5730, 4010),
    Resistor("sensep", "outp", SC, 350, 39300),
    Resistor("clampp", "outp", CS, 350, 29230),
    Resistor("lag", CMC, "xcore_lag", 690, 1250),
    Resistor("clampn", "outn", CS, 350, 29230),
    Resistor("sensen", "outn", SC, 350, 39300),
    Resistor("zeron", "outn", "xcore_zn", 5730, 4010),
    Resistor("inputn", "inn", "sumn", 1410, 7470),
    Resistor("feedn0", "sumn", "xnet_an1", 1410, 7470),
    Resistor("feedn10", "xnet_an1", "xnet_an2", 1410, 17540),
    Resistor("feedn20a", "xnet_an2", "xnet_an3", 1410, 28470),
    Resistor("feedn20b", "xnet_an3", "outp", 1410, 28470),
]

MIMS = [
    Mim("feedp", "sump", "outn", 5000),
    Mim("millerp", "xcore_zp", XP, 11800),
    Mim("sensep", "outp", SC, 12000),
    Mim("laga", "xcore_lag", "vss", 22570),
    Mim("lagb", "xcore_lag", "vss", 22570),
    Mim("lagc", "xcore_lag", "vss", 22570),
    Mim("lagd", "xcore_lag", "vss", 22570),
    Mim("lage", "xcore_lag", "vss", 22570, below=True),
    Mim("lagf", "xcore_lag", "vss", 22570, below=True),
    Mim("lagg", "xcore_lag", "vss", 22570, below=True),
    Mim("lagh", "xcore_lag", "vss", 22570, below=True),
    Mim("sensen", "outn", SC, 12000),
    Mim("millern", "xcore_zn", XN, 11800),
    Mim("feedn", "sumn", "outp", 5000),
]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

nets = set()
for mos in PFETS + NFETS:
    nets.update(net for net in mos.columns if net != mos.rail)
    nets.update(mos.gates)
for part in RESISTORS:
    nets.update((part.top, part.bottom))
for part in MIMS:
    nets.update((part.top, part.bottom))
# nets of the pfets and capacitors take the upper tracks, so that few risers
# from above and below meet in the channel
upper, lower = {}, {}
for mos in PFETS:
    for net in set(mos.inner) | set(mos.gates):
        upper[net] = upper.get(net, 0) + 1
for part in MIMS:
    for net in (part.top, part.bottom):
        upper[net] = upper.get(net, 0) + 1
for mos in NFETS:
    for net in set(mos.inner) | set(mos.gates):
        lower[net] = lower.get(net, 0) + 1
for part in RESISTORS:
    for net in (part.top, part.bottom):
        lower[net] = lower.get(net, 0) + 1
TRACKS = sorted(nets, key=lambda net: (upper.get(net, 0) / (upper.get(net, 0) + lower.get(net, 0)), net))

track_y, y = {}, 0
for net in TRACKS:
    width = HEAVY_WIDTH if net in HEAVY else TRACK_WIDTH
    track_y[net] = (y, y + width)
    y += width + TRACK_SPACE
channel_height = y - TRACK_SPACE

nfet_reach = max(mos.width + mos.reach for mos in NFETS)
pfet_reach = max(mos.width + mos.reach for mos in PFETS)
CH0 = nfet_reach + CHANNEL_GAP
CH1 = CH0 + channel_height
track_y = {net: (CH0 + low, CH0 + high) for net, (low, high) in track_y.items()}
PFET_Y = CH1 + CHANNEL_GAP + pfet_reach


def row(devices, y0, sign, gap):
    x = 0
    for mos in devices:
        mos.place(x + mos.bar_reach, y0, sign)
        x += mos.span + 2 * mos.bar_reach + gap
    return x


nfet_length = row(NFETS, 0, 1, DEVICE_GAP)
pfet_length = row(PFETS, PFET_Y, -1, PFET_GAP)
length = max(nfet_length, pfet_length)

# nfet row centred under the pfet row
shift = (length - nfet_length) // 2
for mos in NFETS:
    mos.x0 += shift
shift = (length - pfet_length) // 2
for mos in PFETS:
    mos.x0 += shift

for mos in PFETS + NFETS:
    mos.draw()

# resistors below the nfet rail, capacitors above the pfet rail
RAIL_LOW = (-TAP_OFFSET - TAP_HEIGHT - RAIL_HEIGHT + TAP_HEIGHT, -TAP_OFFSET)
RES_TOP = RAIL_LOW[0] - RES_GAP - 2080
res_length = sum(part.span + 6000 for part in RESISTORS)
x = (length - res_length) // 2
for part in RESISTORS:
    part.place(x + part.spread + 3000, RES_TOP)
    part.draw()
    x += part.span + 6000

RAIL_HIGH = (PFET_Y + TAP_OFFSET, PFET_Y + TAP_OFFSET + RAIL_HEIGHT)
MIM_Y = RAIL_HIGH[1] + MIM_GAP + 2000
UPPER = [part for part in MIMS if not part.below]
LOWER = [part for part in MIMS if part.below]
mim_length = sum(part.span + 4000 for part in UPPER)
x = (length - mim_length) // 2
for part in UPPER:
    part.place(x + 2000, MIM_Y)
    part.draw()
    x += part.span + 4000
res_bottom = min(part.y0 - part.length for part in RESISTORS) - 2080
LOWER_Y = res_bottom - 4500 - 2000 - 22570
mim_length = sum(part.span + 4000 for part in LOWER)
x = (length - mim_length) // 2
for part in LOWER:
    part.place(x + 2000, LOWER_Y)
    part.draw()
    x += part.span + 4000

# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------

for part in NFETS + PFETS + RESISTORS + MIMS:
    part.connect()

# nfet rail up to the vss track
rail_x = claim("vss", 0, length, (RAIL_LOW[0] + RAIL_LOW[1]) // 2, far("vss", 0), prefer=length // 2)
rail_cuts = via_array(2, rail_x - HEAVY_WIDTH // 2, RAIL_LOW[0], rail_x + HEAVY_WIDTH // 2, RAIL_LOW[1])
riser("vss", rail_x, (RAIL_LOW[0] + RAIL_LOW[1]) // 2)

track_cuts = {}
for net, users in track_users.items():
    low, high = track_y[net]
    half = riser_width(net) // 2
    xs = [x for x, _ in users]
    box(MET4, min(xs) - half - 500, low, max(xs) + half, high)
    for x, y in users:
        if y < low:
            box(MET3, x - half, y, x + half, high)
        else:
            box(MET3, x - half, low, x + half, y)
        track_cuts[(net, x)] = via_array(3, x - half, low, x + half, high)

# ----------------------------------------------------------------------------
# Rails and substrate
# ----------------------------------------------------------------------------

box(MET2, 0, RAIL_LOW[0], length, RAIL_LOW[1])
box(MET2, 0, RAIL_HIGH[0], length, RAIL_HIGH[1])
tap_cuts = {}
for mos in NFETS + PFETS:
    if mos.body != mos.rail:
        continue
    xa, ya = mos.xy(0, mos.tap_v[0])
    xb, yb = mos.xy(mos.span, mos.tap_v[1])
    tap_cuts[mos.name] = via_array(1, xa, ya, xb, yb)

# p-taps beside the resistors hold their substrate at vss
res_low = min(part.y0 - part.length for part in RESISTORS) - 2500
res_left = min(part.x0 for part in RESISTORS) - 3000
res_right = max(part.x0 + part.width for part in RESISTORS) + 2600
tap_top = RAIL_LOW[1] - TAP_HEIGHT - 1000
for x in (res_left, res_right):
    box(TAP, x, res_low, x + 410, tap_top)
    box(PSDM, x - 125, res_low - 125, x + 535, tap_top + 125)
    box(LI, x, res_low, x + 410, tap_top)
    for y in positions(res_low, tap_top, 170, 340, 120):
        box(LICON, x + 120, y, x + 290, y + 170)
    for y in positions(res_low, tap_top, 170, 360, 130):
        box(MCON, x + 120, y, x + 290, y + 170)
    box(MET1, x, res_low, x + 410, tap_top)
    via_array(1, x, RAIL_LOW[0], x + 410, tap_top, enclosure_x=55)

# ----------------------------------------------------------------------------
# Current paths
# ----------------------------------------------------------------------------

# role of each finger, by device and gate net
FINGER_ROLES = {
    "sourcep":  {PQ: "sourcep"},
    "sourcen":  {PQ: "sourcen"},
    "outputp":  {XP: "outputp"},
    "outputn":  {XN: "outputn"},
    "tail":     {PB: "tail"},
    "pair":     {"sump": "inputp", "sumn": "inputn"},
    "cm_tails": {PB: "cmtail"},
}
# the fixed and steered loads share their vss columns, and the steered loads their drains
SHARED_ROLES = {"loads": {XP: "loadp", XN: "loadn"}, "steered": {XP: "steerp", XN: "steern"}}


def column_roles(mos, index):
    """Joined role and share of the current that a diffusion column carries."""
    fingers = [finger for finger in (index - 1, index) if 0 <= finger < mos.fingers]
    if mos.name in SHARED_ROLES:
        roles = SHARED_ROLES[mos.name]
        net = mos.columns[index]
        if net in roles:
            return roles[net], len(fingers) / 2
        return "+".join(sorted(roles.values())), len(fingers) / mos.fingers
    roles = sorted({FINGER_ROLES[mos.name][mos.gates[finger]] for finger in fingers})
    total = sum(1 for gate in mos.gates if FINGER_ROLES[mos.name][gate] in roles)
    return "+".join(roles), len(fingers) / total


for mos in PFETS + NFETS:
    if mos.name not in FINGER_ROLES and mos.name not in SHARED_ROLES:
        continue
    for index, net in enumerate(mos.columns):
        role, share = column_roles(mos, index)
        path(f"{mos.name} column {index}", role, share, "mcon", cuts=mos.column_mcons)
        path(f"{mos.name} column {index}", role, share, "met1", width=230)
        if index in mos.column_cuts:
            path(f"{mos.name} column {index} at its bar", role, share, "via1",
                 cuts=mos.column_cuts[index])
    for net in mos.inner:
        roles = set()
        for index, column in enumerate(mos.columns):
            if column == net:
                roles.update(column_roles(mos, index)[0].split("+"))
        role = "+".join(sorted(roles))
        x = mos.riser_x[net]
        path(f"{mos.name} {net} bar", role, 1, "met2", width=BAR_HEIGHT)
        path(f"{mos.name} {net} bar to riser", role, 1, "via2", cuts=mos.bar_cuts[net])
        path(f"{mos.name} {net} riser", role, 1, "met3", width=riser_width(net))
        path(f"{mos.name} {net} riser to track", role, 1, "via3", cuts=track_cuts[(net, x)])
        path(f"{mos.name} {net} track", role, 1, "met4", width=track_y[net][1] - track_y[net][0])
    if mos.name in tap_cuts:
        role = "+".join(sorted({column_roles(mos, index)[0] for index in range(len(mos.columns))}))
        path(f"{mos.name} rail columns to the rail", "+".join(sorted(set(role.split("+")))), 1,
             "via1", cuts=tap_cuts[mos.name])

path("vdd rail", "supply", 1, "met2", width=RAIL_HIGH[1] - RAIL_HIGH[0])
path("vss rail", "supply", 1, "met2", width=RAIL_LOW[1] - RAIL_LOW[0])

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for net in ("inp", "inn", "outp", "outn", "g10", "g20", "vcm", "bias"):
    low, high = track_y[net]
    xs = [x for x, _ in track_users[net]]
    start = min(xs) - riser_width(net) // 2 - 500
    label(net, MET4, start, low, start + 500, high)
label("vss", MET2, 0, RAIL_LOW[0], 1000, RAIL_LOW[1])
label("vdd", MET2, 0, RAIL_HIGH[0], 1000, RAIL_HIGH[1])

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

for layer, shapes in merged.items():
    for shape in gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1]):
        cell.add(shape)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
