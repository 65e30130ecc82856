#!/usr/bin/env python3
# ============================================================================
# savor_lo_driver.py  LO driver layout, mirrored output chains
# ============================================================================

from pathlib import Path

import gdstk

from drawing import spread
from layers import (NWELL, DIFF, TAP, POLY, POLYRES, LICON, LI, MCON, MET1, VIA1, MET2,
                    VIA2, MET3, VIA3, MET4, CAPM, RPM, NSDM, PSDM, NPC, LVTN, PIN, TEXT)

CELL = "savor_lo_driver"
OUTPUT = Path("build/gds") / f"{CELL}.gds"

# ----------------------------------------------------------------------------
# Placement, in nm
# ----------------------------------------------------------------------------

# inverter rows, local y from the vss rail's centre line
RAIL_HALF     = 1000
N_TOP         = 3400
N_BAR         = (3600, 3930)
TRACK_Y       = [4350 + 500 * index for index in range(5)]
P_BAR         = (6770, 7100)
P_BOTTOM      = 7300
VDD_Y         = 13950
ROW_PITCH     = VDD_Y
WELL_BOTTOM   = 6650
SLICE_GAP     = 1000
AXIS_GAP      = 1200

# centre column and supply spines
CORE_HALF     = 25500
SPINE         = 3000
VSS_SPINE     = (CORE_HALF, CORE_HALF + SPINE)
VDD_SPINE     = (CORE_HALF + 3500, CORE_HALF + 3500 + SPINE)

# front end under the rows
FEEDBACK_Y    = -3000
FEEDBACK_LEN  = 30000
IN_BAR        = (-5500, -4700)
MIM_SIDE      = 22570
MIM_TOP       = -5600
MIM_GAP       = 1600
TERM_UNITS    = 8
TERM_WIDTH    = 5730
TERM_LENGTH   = 5800
TERM_PITCH    = TERM_WIDTH + 480
TERM_Y        = -38550
LO_WIRE       = 3000

# decoupling columns
DECAP_X0      = VDD_SPINE[1] + 1000
DECAP_W       = 14000
DECAP_L       = 2000
DECAP_FINGERS = 20
DECAP_PAIRS   = 3
DECAP_PITCH   = DECAP_L + 290

# ring
RING          = 1000
RING_BOTTOM   = TERM_Y - 3880
RING_TOP      = 4 * ROW_PITCH + 1900

# riser lanes
RISER         = 400
LO_EN_X       = -20000
ENB_X         = -21000
IN_X          = -16040
A_X           = 16040
D_X           = 0
LOP_X         = -400

cell = gdstk.Cell(CELL)
merged = {NSDM: [], PSDM: [], LVTN: [], NWELL: [], NPC: [], RPM: []}


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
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


# ----------------------------------------------------------------------------
# DC paths for the current density table
# ----------------------------------------------------------------------------

# Each entry names the branch current that the path carries (a role that the
# lo_driver bench prints), the share of it, and the cuts or the metal width.
PATHS = []


def path(name, role, share, layer, cuts=None, width=None, rms=False):
    record = {"block": CELL, "path": name, "role": role, "share": share,
              "layer": layer, "cuts": cuts, "width_um": None if width is None else width / 1000}
    if rms:
        record["rms"] = True
    PATHS.append(record)


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

# cut layer, size, pitch, the metals below and above, enclosure of both
CUTS = {0: (MCON, 170, 360, LI, MET1, 60),
        1: (VIA1, 150, 320, MET1, MET2, 85),
        2: (VIA2, 200, 400, MET2, MET3, 85),
        3: (VIA3, 200, 400, MET3, MET4, 90)}


def positions(start, stop, size, pitch, enclosure):
    count = (stop - start - 2 * enclosure - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no cut fits in {start} to {stop}")
    first = (start + stop - (count - 1) * pitch - size) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def via_array(level, x0, y0, x1, y1):
    """Cuts filling a metal overlap; returns how many were drawn."""
    cut, size, pitch, lower, upper, enclosure = CUTS[level]
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)
    columns = positions(x0, x1, size, pitch, enclosure)
    rows = positions(y0, y1, size, pitch, enclosure)
    for x in columns:
        for y in rows:
            box(cut, x, y, x + size, y + size)
    return len(columns) * len(rows)


def via_columns(level, xs, y0, y1):
    """via_array over x ends given in either order."""
    x0, x1 = sorted(xs)
    return via_array(level, x0, y0, x1, y1)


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


def tap(x0, y0, x1, y1, kind="p"):
    """Contacted tap strip with li and met1 over it; returns its mcons."""
    box(TAP, x0, y0, x1, y1)
    box(PSDM if kind == "p" else NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if kind == "n":
        box(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    box(LI, x0, y0, x1, y1)
    box(MET1, x0, y0, x1, y1)
    horizontal = (x1 - x0) >= (y1 - y0)
    along = (x0, x1) if horizontal else (y0, y1)
    across = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    across -= across % 5
    mcons = 0
    for pitch, cut, inset in ((340, LICON, 120), (360, MCON, 130)):
        for a in spread(along[0] + inset, along[1] - inset, 170, pitch):
            if horizontal:
                box(cut, a, across - 85, a + 170, across + 85)
            else:
                box(cut, across - 85, a, across + 85, a + 170)
            mcons += cut == MCON
    return mcons


# ----------------------------------------------------------------------------
# Inverter rows
# ----------------------------------------------------------------------------
# Each row has its n devices beside the vss rail and its p devices beside the
# vdd rail, with gate bars and five met2 tracks between them. Rows alternate
# in orientation so that neighbours share a rail.

def row_y(row, local):
    base = row * ROW_PITCH
    return base + local if row % 2 == 0 else base + ROW_PITCH - local


class Half:
    """One kind of a slice: finger width, length, low Vt, gate and column nets."""

    def __init__(self, width, length, lvt, gate, columns):
        self.width, self.length, self.lvt = width, length, lvt
        self.gate, self.columns = gate, columns


class Slice:
    """Fingers of an n and a p device on one column grid, x outward from x0."""

    def __init__(self, name, fingers, n=None, p=None, pad="inner"):
        self.name, self.fingers, self.n, self.p, self.pad = name, fingers, n, p, pad
        self.slot = max(half.length for half in (n, p) if half)
        self.pitch = self.slot + 290
        self.span = fingers * self.slot + (fingers + 1) * 290
        self.shared = n is not None and p is not None and n.gate == p.gate

    def pads(self):
        """Sides of the gate pads: {kind: 'inner' or 'outer'}."""
        if self.shared or self.p is None:
            return {"n" if self.n else "p": self.pad}
        if self.n is None:
            return {"p": self.pad}
        other = "outer" if self.pad == "inner" else "inner"
        return {"n": self.pad, "p": other}

    def reach(self):
        """Extents inward and outward of the diffusion, pads included."""
        sides = set(self.pads().values())
        return (700 if "inner" in sides else 0, 700 if "outer" in sides else 0)


class Row:
    def __init__(self, row):
        self.row = row
        self.terminals = []
        self.spans = []

    def y(self, local):
        return row_y(self.row, local)

    def draw(self, item, x0, sign):
        """Draw a slice with its inner diffusion edge at x0, outward along sign."""
        X = lambda u: x0 + sign * u  # noqa: E731
        tracks = []
        for kind, half in (("n", item.n), ("p", item.p)):
            if half is None:
                continue
            if kind == "n":
                d0, d1 = N_TOP - half.width, N_TOP
                bar = N_BAR
                finger = (d0 - 130, N_BAR[1])
                rail = 0
            else:
                d0, d1 = P_BOTTOM, P_BOTTOM + half.width
                bar = P_BAR
                finger = (N_BAR[0] if item.shared else P_BAR[0], d1 + 130)
                rail = VDD_Y
            box(DIFF, X(0), self.y(d0), X(item.span), self.y(d1))
            implant = NSDM if kind == "n" else PSDM
            box(implant, X(-125), self.y(d0 - 125), X(item.span + 125), self.y(d1 + 125))
            if half.lvt:
                box(LVTN, X(-180), self.y(d0 - 180), X(item.span + 180), self.y(d1 + 180))

            # gate fingers and bar
            slots = [290 + index * item.pitch for index in range(item.fingers)]
            offset = (item.slot - half.length) // 2
            for slot in slots:
                box(POLY, X(slot + offset), self.y(finger[0]),
                    X(slot + offset + half.length), self.y(finger[1]))
            bar_u = [slots[0] - 100, slots[-1] + item.slot + 100]
            licons = [slot + item.slot // 2 - 85 for slot in slots]
            side = item.pads().get(kind)
            pad_u = None
            if side == "inner":
                bar_u[0] = -700
                licons.append(-520)
                pad_u = -435
            elif side == "outer":
                bar_u[1] = item.span + 700
                licons.append(item.span + 350)
                pad_u = item.span + 435
            box(POLY, X(bar_u[0]), self.y(bar[0]), X(bar_u[1]), self.y(bar[1]))
            for lu in licons:
                box(LICON, X(lu), self.y(bar[0] + 80), X(lu + 170), self.y(bar[0] + 250))
            box(LI, X(min(licons) - 80), self.y(bar[0] + 80), X(max(licons) + 250),
                self.y(bar[0] + 250))
            box(NPC, X(min(licons) - 100), self.y(bar[0] - 20), X(max(licons) + 270),
                self.y(bar[1] + 20))
            if pad_u is not None:
                px = X(pad_u)
                box(MCON, px - 85, self.y(bar[0] + 80), px + 85, self.y(bar[0] + 250))
                if item.shared:
                    ends = (N_BAR[0] + 20, P_BAR[1] - 20)
                else:
                    ends = (bar[0] + 20, bar[1] - 20)
                self.terminals.append((half.gate, px, ends, 290))

            # source and drain columns
            for index, net in enumerate(half.columns):
                cu = 145 + index * item.pitch
                cx = X(cu)
                y = d0 + 80
                while y + 170 <= d1 - 80:
                    box(LICON, cx - 85, self.y(y), cx + 85, self.y(y + 170))
                    y += 340
                y = d0 + 100
                mcons = 0
                while y + 170 <= d1 - 100:
                    box(MCON, cx - 85, self.y(y), cx + 85, self.y(y + 170))
                    mcons += 1
                    y += 360
                box(LI, cx - 85, self.y(d0), cx + 85, self.y(d1))
                served = 1 if index in (0, item.fingers) else 2
                share = served / (2 * item.fingers)
                if net in ("vss", "vdd"):
                    box(MET1, cx - 115, self.y(rail), cx + 115, self.y(d1 if kind == "n" else d0))
                    path(f"{item.name} {kind} source column", item.name, share * 2, "mcon",
                         cuts=mcons)
                    path(f"{item.name} {kind} source column", item.name, share * 2, "met1",
                         width=230)
                else:
                    box(MET1, cx - 115, self.y(d0), cx + 115, self.y(d1))
                    tracks.append((net, cx, kind, d0, d1))
                    path(f"{item.name} {kind} drain column", item.name, share * 2, "mcon",
                         cuts=mcons)
        self.columns(tracks)

    def columns(self, tracks):
        """Drain strips of both kinds, joined where they share a column."""
        by_x = {}
        for net, cx, kind, d0, d1 in tracks:
            by_x.setdefault((net, cx), []).append((kind, d0, d1))
        for (net, cx), parts in by_x.items():
            low = min(part[1] for part in parts)
            high = max(part[2] for part in parts)
            self.terminals.append((net, cx, (low, high), 230))

    def riser(self, net, x):
        self.spans.append((net, x))

    def route(self):
        """Met2 tracks by interval colouring, strips and vias to them."""
        nets = {}
        for net, x, _, _ in self.terminals:
            nets.setdefault(net, []).append(x)
        for net, x in self.spans:
            nets.setdefault(net, []).append(x)
        intervals = sorted((min(xs) - 400, max(xs) + 400, net) for net, xs in nets.items())
        ends = [None] * len(TRACK_Y)
        self.track = {}
        for start, stop, net in intervals:
            for index, end in enumerate(ends):
                if end is None or end + 300 <= start:
                    ends[index] = stop
                    self.track[net] = index
                    break
            else:
                raise ValueError(f"row {self.row}: no track left for {net}")
            yc = self.y(TRACK_Y[self.track[net]])
            box(MET2, start, yc - 160, stop, yc + 160)
        for net, x, (low, high), width in self.terminals:
            yc = TRACK_Y[self.track[net]]
            low, high = min(low, yc - 160), max(high, yc + 160)
            box(MET1, x - width // 2, self.y(low), x + width // 2, self.y(high))
            via1(x, self.y(yc))
        for net, x in self.spans:
            via2(x, self.y(TRACK_Y[self.track[net]]))

    def track_y(self, net):
        return self.y(TRACK_Y[self.track[net]])


def inverter(name, fingers, n_width, p_width, gate, out, n_lvt=True, p_lvt=False,
             p_length=150, pad="inner"):
    columns = ["rail" if index % 2 == 0 else out for index in range(fingers + 1)]
    return Slice(name, fingers,
                 Half(n_width, 150, n_lvt, gate, [c if c != "rail" else "vss" for c in columns]),
                 Half(p_width, p_length, p_lvt, gate, [c if c != "rail" else "vdd" for c in columns]),
                 pad=pad)


def place(row, items, sign, start):
    """Slices outward from start along sign; returns the outer end."""
    u = start
    for item in items:
        inner, outer = item.reach()
        u += inner
        row.draw(item, sign * u, sign)
        u += item.span + outer + SLICE_GAP
    return u - SLICE_GAP


rows = [Row(index) for index in range(4)]

# front end, left to right
front = [inverter("enable", 1, 500, 1000, "lo_en", "enb", n_lvt=False, pad="inner"),
         Slice("park_input", 2, n=Half(2000, 150, False, "enb", ["vss", "in", "vss"])),
         inverter("input", 1, 1500, 5250, "in", "a", p_lvt=True, p_length=350),
         inverter("stageb", 1, 1500, 5250, "a", "b", p_lvt=True, p_length=350),
         inverter("stagec", 2, 1000, 4000, "b", "c", p_lvt=True, p_length=350),
         inverter("staged", 4, 1000, 4250, "c", "d", p_lvt=True, p_length=350)]
width = sum(item.span + sum(item.reach()) for item in front) + SLICE_GAP * (len(front) - 1)
place(rows[0], front, 1, -width // 2)

# split, enable gating and the first latch
left = [inverter("latch1_p1", 1, 500, 2000, "n1", "p1"),
        inverter("split", 4, 750, 3360, "d", "p1", pad="outer"),
        Slice("park_p1", 1, p=Half(500, 150, False, "lo_en", ["vdd", "p1"]), pad="outer")]
right = [inverter("latch1_n1", 1, 500, 2000, "p1", "n1"),
         Slice("pass", 4, n=Half(940, 150, True, "lo_en", ["n1", "d", "n1", "d", "n1"]),
               p=Half(3200, 150, False, "enb", ["n1", "d", "n1", "d", "n1"]), pad="inner"),
         Slice("park_n1", 1, n=Half(500, 150, False, "enb", ["vss", "n1"]), pad="outer")]
split_left = place(rows[1], left, -1, AXIS_GAP)
split_right = place(rows[1], right, 1, AXIS_GAP)

# matched chains, mirrored about x = 0
CHAINS = {2: (("latch2", 2, 750, 3000, False, 150), ("drive", 4, 1125, 4500, False, 150)),
          3: (("latch3", 3, 1250, 5000, False, 150), ("output", 6, 1500, 5250, True, 350))}
NETS = {2: {"p": ("p1", "p2", "n2"), "n": ("n1", "n2", "p2")},
        3: {"p": ("p2", "lop", "lon"), "n": ("n2", "lon", "lop")}}
outer_end = {}
for row, stages in CHAINS.items():
    for side, sign in (("p", -1), ("n", 1)):
        gate, out, other = NETS[row][side]
        latch, stage = stages
        items = [inverter(f"{latch[0]}_{out}", latch[1], latch[2], latch[3], other, out,
                          p_lvt=latch[4], p_length=latch[5]),
                 inverter(f"{stage[0]}_{out}", stage[1], stage[2], stage[3], gate, out,
                          p_lvt=stage[4], p_length=stage[5], pad="outer")]
        outer_end[row, side] = place(rows[row], items, sign, AXIS_GAP)

# ----------------------------------------------------------------------------
# Risers between rows
# ----------------------------------------------------------------------------

# the p1 and n1 lanes clear both rows they join, the p2 and n2 lanes lie outside
reach = max(*outer_end.values(), split_left, split_right) + 1200
lane = {"p1": -reach, "n1": reach}
lane["p2"] = lane["p1"] - 1000
lane["n2"] = lane["n1"] + 1000

risers = [("d", D_X, (0, 1)), ("lo_en", LO_EN_X, (0, 1)), ("enb", ENB_X, (0, 1)),
          ("in", IN_X, (0,)), ("a", A_X, (0,)),
          ("p1", lane["p1"], (1, 2)), ("n1", lane["n1"], (1, 2)),
          ("p2", lane["p2"], (2, 3)), ("n2", lane["n2"], (2, 3)),
          ("lop", LOP_X, (3,)), ("lon", -LOP_X, (3,))]
for net, x, served in risers:
    for row in served:
        rows[row].riser(net, x)
for row in rows:
    row.route()

for net, x, served in risers:
    ys = [rows[row].track_y(net) for row in served]
    if len(served) > 1:
        box(MET3, x - RISER // 2, min(ys), x + RISER // 2, max(ys))

for net in ("in", "a", "b", "c", "d", "enb"):
    x = [x for name, x, _, _ in rows[0].terminals if name == net][0]
    label(net, MET2, x, rows[0].track_y(net))
for net in ("p1", "n1"):
    label(net, MET2, lane[net], rows[1].track_y(net))
for net in ("p2", "n2"):
    label(net, MET2, lane[net], rows[2].track_y(net))

# ----------------------------------------------------------------------------
# Rails, taps and wells of the rows
# ----------------------------------------------------------------------------

tap_half = CORE_HALF - 1500
for index in range(5):
    y = index * ROW_PITCH
    net = "vss" if index % 2 == 0 else "vdd"
    box(MET1, -(VSS_SPINE[1] if net == "vss" else VDD_SPINE[1]), y - RAIL_HALF,
        VSS_SPINE[1] if net == "vss" else VDD_SPINE[1], y + RAIL_HALF)
    tap(-tap_half, y - 205, tap_half, y + 205, "p" if net == "vss" else "n")
    if net == "vdd":
        box(NWELL, -(CORE_HALF - 1000), y - (ROW_PITCH - WELL_BOTTOM),
            CORE_HALF - 1000, y + (ROW_PITCH - WELL_BOTTOM))

# ----------------------------------------------------------------------------
# Outputs to the top edge
# ----------------------------------------------------------------------------

for net, x in (("lop", LOP_X), ("lon", -LOP_X)):
    box(MET3, x - RISER // 2, rows[3].track_y(net), x + RISER // 2, RING_TOP + RING)
    label(net, MET3, x, RING_TOP + RING - 250, pin=True)

# ----------------------------------------------------------------------------
# Supply spines
# ----------------------------------------------------------------------------
# vss and vdd run up each side of the centre column on met2, fed from the
# bottom edge, and every row rail and decoupling rail lands on its own spine.

ROW_ROLES = {0: [item.name for item in front],
             1: [item.name for item in left + right]}
ROW_ROLES[2] = [f"{stage[0]}_{net}" for stage in CHAINS[2] for net in ("p2", "n2")]
ROW_ROLES[3] = [f"{stage[0]}_{net}" for stage in CHAINS[3] for net in ("lop", "lon")]

for sign in (-1, 1):
    for spine in (VSS_SPINE, VDD_SPINE):
        top = RING_TOP + RING if spine == VSS_SPINE else RING_TOP - 300
        box(MET2, sign * spine[0], RING_BOTTOM, sign * spine[1], top)
    for index in range(5):
        y = index * ROW_PITCH
        spine = VSS_SPINE if index % 2 == 0 else VDD_SPINE
        cuts = via_columns(1, (sign * spine[0], sign * spine[1]), y - RAIL_HALF,
                         y + RAIL_HALF)
        served = [row for row in (index - 1, index) if 0 <= row < 4]
        role = "+".join(name for row in served for name in ROW_ROLES[row])
        path(f"row rail {index} at its spine", role, 1, "via1", cuts=cuts)
        path(f"row rail {index}", role, 1, "met1", width=2 * RAIL_HALF)
    for y in (RING_BOTTOM, RING_TOP):
        cuts = via_columns(1, (sign * VSS_SPINE[0], sign * VSS_SPINE[1]), y, y + RING)
        path("vss spine at the ring", "supply", 1, "via1", cuts=cuts)
path("vss spine", "supply", 1, "met2", width=SPINE)
path("vdd spine", "supply", 1, "met2", width=SPINE)

# ----------------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------------
# Pairs of nfet rows share their gate bar on vdd; source and drain columns
# drop to the vss tap rails between pairs.

decap_span = DECAP_FINGERS * DECAP_PITCH + 290
decap_fingers = 0


def decap_row(x0, x1, d0, d1, rail_y):
    """One row of decoupling fingers with columns to the rail at rail_y."""
    global decap_fingers
    box(DIFF, x0, d0, x1, d1)
    box(NSDM, x0 - 125, d0 - 125, x1 + 125, d1 + 125)
    for index in range(DECAP_FINGERS + 1):
        cx = x0 + 145 + index * DECAP_PITCH
        for y in spread(d0 + 60, d1 - 60, 170, 340):
            box(LICON, cx - 85, y, cx + 85, y + 170)
        box(LI, cx - 85, d0, cx + 85, d1)
        for y in spread(d0 + 80, d1 - 80, 170, 360):
            box(MCON, cx - 85, y, cx + 85, y + 170)
        box(MET1, cx - 115, min(d0, rail_y), cx + 115, max(d1, rail_y))
    decap_fingers += DECAP_FINGERS


decap_base = RING_BOTTOM + RING + 1000
for sign in (-1, 1):
    x0, x1 = sorted((sign * DECAP_X0, sign * (DECAP_X0 + decap_span)))
    for pair in range(DECAP_PAIRS + 1):
        base = decap_base + pair * 30620
        box(MET1, sign * VSS_SPINE[0], base, x1 if sign > 0 else x0, base + 1000)
        tap(x0, base + 295, x1, base + 705)
        # A rail that meets a row rail or the termination's return bar on the
        # spine shares that one's cuts.
        landed = [(y - RAIL_HALF, y + RAIL_HALF) for y in range(0, 5 * ROW_PITCH, 2 * ROW_PITCH)]
        landed.append((RING_BOTTOM, TERM_Y - 400))
        if all(base + 1000 + 300 < low or base - 300 > high for low, high in landed):
            via_columns(1, (sign * VSS_SPINE[0], sign * VSS_SPINE[1]), base, base + 1000)
        if pair == DECAP_PAIRS:
            break
        decap_row(x0, x1, base + 1130, base + 15130, base + 500)
        decap_row(x0, x1, base + 16490, base + 30490, base + 31120)
        fingers = [x0 + 290 + index * DECAP_PITCH for index in range(DECAP_FINGERS)]
        for gx in fingers:
            box(POLY, gx, base + 1000, gx + DECAP_L, base + 30620)
        bar = (base + 15330, base + 16290)
        box(POLY, x0 + 190, bar[0], x1 - 190, bar[1])
        row_y0 = base + 15725
        for x in spread(x0 + 290, x1 - 290, 170, 340):
            box(LICON, x, row_y0, x + 170, row_y0 + 170)
        for x in spread(x0 + 290, x1 - 290, 170, 360):
            box(MCON, x, row_y0, x + 170, row_y0 + 170)
        box(LI, x0 + 210, row_y0, x1 - 210, row_y0 + 170)
        box(NPC, x0 + 190, row_y0 - 100, x1 - 190, row_y0 + 270)
        box(MET1, sign * VDD_SPINE[0], base + 15350, x1 if sign > 0 else x0, base + 16270)
        via_columns(1, (sign * VDD_SPINE[0], sign * VDD_SPINE[1]), base + 15350,
                  base + 16270)

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

ring_x = DECAP_X0 + decap_span + 1500
for y in (RING_BOTTOM, RING_TOP):
    box(MET1, -ring_x - RING, y, ring_x + RING, y + RING)
    tap(-ring_x - RING + 295, y + 295, ring_x + RING - 295, y + 705)
for x in (-ring_x - RING, ring_x):
    box(MET1, x, RING_BOTTOM, x + RING, RING_TOP + RING)
    tap(x + 295, RING_BOTTOM + 1000, x + 705, RING_TOP)

# ----------------------------------------------------------------------------
# Feedback resistor
# ----------------------------------------------------------------------------


def resistor(x, y, width, length, horizontal=False):
    """res_high_po with contacted heads, origin at the body's lower-left."""
    def put(layer, u0, v0, u1, v1):
        if horizontal:
            box(layer, x + u0, y + v0, x + u1, y + v1)
        else:
            box(layer, x + v0, y + u0, x + v1, y + u1)

    spread_v = max(200, -(-(1270 - width) // 2 // 5) * 5)
    put(POLY, -2080, 0, length + 2080, width)
    put(POLYRES, 0, 0, length, width)
    put(NPC, -2175, -95, length + 2175, width + 95)
    put(RPM, -2280, -spread_v, length + 2280, width + spread_v)
    put(PSDM, -2280, -spread_v, length + 2280, width + spread_v)
    columns = [(width - 190) // 2] if width < 1000 else [285 + 710 * index for index in range(8)]
    for u0, u1 in ((-2000, 0), (length, length + 2000)):
        for v in columns:
            put(LICON, u0, v, u1, v + 190)
            for step in range(6):
                put(MCON, u0 + 10 + 360 * step, v + 10, u0 + 180 + 360 * step, v + 180)
    put(LI, -2080, 0, 80, width)
    put(LI, length - 80, 0, length + 2080, width)
    put(MET1, -2055, 50, 50, width - 50)
    put(MET1, length - 50, 50, length + 2055, width - 50)
    return 6 * len(columns)


resistor(-FEEDBACK_LEN // 2, FEEDBACK_Y, 350, FEEDBACK_LEN, horizontal=True)
head_y = FEEDBACK_Y + 175
for net, x in (("in", IN_X), ("a", A_X)):
    via1(x, head_y)
    via2(x, head_y)
    low = IN_BAR[0] if net == "in" else head_y - 250
    box(MET3, x - RISER // 2, low, x + RISER // 2, rows[0].track_y(net))

# ----------------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------------
# Top plates on lo from below, bottom plates joined on in by a met3 bar above.


def capacitor(x, y):
    box(CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
    box(MET3, x - 140, y - 140, x + MIM_SIDE + 140, y + MIM_SIDE + 140)
    cuts = spread(x + 140, x + MIM_SIDE - 140, 200, 400)
    lines = spread(y + 140, y + MIM_SIDE - 140, 200, 400)
    for cut_x in cuts:
        for cut_y in lines:
            box(VIA3, cut_x, cut_y, cut_x + 200, cut_y + 200)
    box(MET4, cuts[0] - 65, lines[0] - 65, cuts[-1] + 265, lines[-1] + 265)


mim_bottom = MIM_TOP - MIM_SIDE
for sign in (-1, 1):
    x = MIM_GAP // 2 if sign > 0 else -MIM_GAP // 2 - MIM_SIDE
    capacitor(x, mim_bottom)
edge = MIM_GAP // 2 + MIM_SIDE + 140
box(MET3, -edge, IN_BAR[0], edge, IN_BAR[1])
label("in", MET3, 0, sum(IN_BAR) // 2)

# ----------------------------------------------------------------------------
# Termination
# ----------------------------------------------------------------------------

term_x0 = -(TERM_UNITS * TERM_PITCH - 480) // 2
head_mcons = 0
for index in range(TERM_UNITS):
    x = term_x0 + index * TERM_PITCH
    head_mcons = resistor(x, TERM_Y, TERM_WIDTH, TERM_LENGTH)
term_x1 = term_x0 + TERM_UNITS * TERM_PITCH - 480
vss_bar = (RING_BOTTOM, TERM_Y - 400)
box(MET1, -VSS_SPINE[1], vss_bar[0], VSS_SPINE[1], vss_bar[1])
for sign in (-1, 1):
    cuts = via_columns(1, (sign * VSS_SPINE[0], sign * VSS_SPINE[1]), RING_BOTTOM + RING,
                       vss_bar[1])
path("termination return at each spine", "termination_rms", 1 / 2, "via1", cuts=cuts, rms=True)
path("termination return bar", "termination_rms", 1 / 2, "met1", width=vss_bar[1] - vss_bar[0],
     rms=True)
path("vss spine, termination return", "termination_rms", 1 / 2, "met2", width=SPINE, rms=True)
lo_bar = (TERM_Y + TERM_LENGTH - 50, TERM_Y + TERM_LENGTH + 2055)
box(MET1, term_x0 + 50, lo_bar[0], term_x1 - 50, lo_bar[1])
path("termination heads", "termination_rms", 1 / TERM_UNITS, "mcon", cuts=head_mcons, rms=True)
path("termination lo bar", "termination_rms", 1 / 2, "met1", width=lo_bar[1] - lo_bar[0],
     rms=True)

# lo enters on met2 and climbs to the top plates on met4
stack_y = (TERM_Y + TERM_LENGTH + 100, TERM_Y + TERM_LENGTH + 1900)
box(MET2, -LO_WIRE // 2, RING_BOTTOM, LO_WIRE // 2, stack_y[1])
cuts = via_array(1, -LO_WIRE // 2, stack_y[0], LO_WIRE // 2, stack_y[1])
via_array(2, -LO_WIRE // 2, stack_y[0], LO_WIRE // 2, stack_y[1])
via_array(3, -LO_WIRE // 2, stack_y[0], LO_WIRE // 2, stack_y[1])
box(MET4, -2000, stack_y[0], 2000, mim_bottom + 1500)
path("lo wire", "termination_rms", 1, "met2", width=LO_WIRE, rms=True)
path("lo wire onto the termination", "termination_rms", 1, "via1", cuts=cuts, rms=True)

# ----------------------------------------------------------------------------
# lo_en from the bottom edge
# ----------------------------------------------------------------------------

turn_y = -1500
box(MET2, LO_EN_X - 200, RING_BOTTOM, LO_EN_X + 200, turn_y + 200)
via2(LO_EN_X, turn_y)
box(MET3, LO_EN_X - RISER // 2, turn_y, LO_EN_X + RISER // 2, rows[0].track_y("lo_en"))

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin_y = RING_BOTTOM + 500
label("lo", MET2, 0, pin_y, pin=True)
label("lo_en", MET2, LO_EN_X, pin_y, pin=True)
label("vdd", MET2, -(VDD_SPINE[0] + SPINE // 2), pin_y, pin=True)
label("vss", MET2, -(VSS_SPINE[0] + SPINE // 2), pin_y, pin=True)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    for layer, gap in ((NSDM, 380), (PSDM, 380), (LVTN, 380), (NWELL, 1270), (NPC, 270),
                       (RPM, 840)):
        shapes = gdstk.boolean(merged[layer], [], "or")
        grown = gdstk.offset(shapes, gap / 2000, join="miter", use_union=True)
        for polygon in gdstk.offset(grown, -gap / 2000, join="miter", use_union=True):
            polygon.layer, polygon.datatype = layer
            cell.add(polygon)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUTPUT)
