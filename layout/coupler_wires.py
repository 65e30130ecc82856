#!/usr/bin/env python3
# ============================================================================
# coupler_wires.py  Bridge arm wire resistance from the coupler geometry
# ============================================================================

import math
import os
import sys

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve as sparse_solve

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import savor_coupler as layout  # noqa: E402

# ----------------------------------------------------------------------------
# Sheet and cut resistance, ohm (the kit's Magic tech file)
# ----------------------------------------------------------------------------
# The licon into each head is left out, because the kit's resistor model
# already holds it in its end resistance.
SHEET_MET1 = 0.125
SHEET_MET3 = 0.047
SHEET_MET4 = 0.047
CUT_MCON   = 9.3
CUT_VIA1   = 4.5
CUT_VIA2   = 3.41
CUT_VIA3   = 3.41

# res_high_po_5p73 at tt, end and body per um of length (the kit's model)
END_OHM    = 68.05
POLY_OHM   = 56.46
UNIT_OHM   = {kind: END_OHM + POLY_OHM * layout.length_of(kind) / 1000 for kind in "ABR"}
ARMS       = {"A": ("rfin", "port"), "B": ("rfin", "ref"), "R": ("ref", "vss")}
CLASSES    = ["head cuts", "head met1", "straps", "strap met4", "met3 spines", "via3",
              "met4 rfin spine", "met4 vss rail"]
SHEETS     = {"head met1": SHEET_MET1, "straps": SHEET_MET3, "strap met4": SHEET_MET4,
              "met3 spines": SHEET_MET3, "met4 rfin spine": SHEET_MET4,
              "met4 vss rail": SHEET_MET4}
LADDER_STEP = 500     # nm between via3 rows of the met4 ladder


def head_elements(column, kind):
    """Head to strap connections, one per head and strap of its net."""
    elements = []
    for (x0, x1), net in layout.straps_of(column):
        for row in range(layout.ROWS):
            for index, (head, head_net) in enumerate(zip(layout.head_spans(kind, row),
                                                         layout.HEAD_NETS[kind])):
                if head_net != net:
                    continue
                left = max(x0, layout.column_x(column) + 50)
                right = min(x1, layout.column_x(column) + layout.WIDTH - 50)
                height = head[1] - head[0]
                via1 = layout.cut_count(right - left, 150, 320, 85) * layout.cut_count(height, 150, 320, 85)
                via2 = layout.cut_count(right - left, 200, 400, 85) * layout.cut_count(height, 200, 400, 85)
                cuts = CUT_MCON / 48 + CUT_VIA1 / via1 + CUT_VIA2 / via2
                # current fed evenly along the part of the head outside the
                # strap runs sideways in met1 to the via array
                width = layout.WIDTH - 100
                outside = width - (right - left)
                spread = SHEET_MET1 * outside ** 2 / (3 * width * height)
                unit_node = ("unit", column, row, index)
                strap_node = ("strap", column, net, (head[0] + head[1]) // 2)
                middle = ("head", column, row, index)
                elements.append((unit_node, middle, spread, "head met1", kind))
                elements.append((middle, strap_node, cuts, "head cuts", kind))
    return elements


def strap_elements(column, kind, strap, net, ys):
    """Met3 strap between its taps, and met4 above it joined by via3 rows.

    The two layers are kept apart as a ladder, because current changes layer
    over a few microns at each end of the met4 and at the rfin spine's gap.
    """
    (x0, x1) = strap
    elements = []
    doubled = layout.doubled_spans(column, net)
    points = set(ys)
    for _, low, _, high in doubled:
        points |= set(range(low, high, LADDER_STEP)) | {high}
    points = sorted(points)

    def over(y):
        return [span for span in doubled if span[1] <= y <= span[3]]

    for low, high in zip(points, points[1:]):
        elements.append((("strap", column, net, low), ("strap", column, net, high),
                         SHEET_MET3 * (high - low) / (x1 - x0), "straps", kind))
        inside = [span for span in over(low) if span in over(high)]
        if inside:
            left, _, right, _ = inside[0]
            elements.append((("met4", column, net, low), ("met4", column, net, high),
                             SHEET_MET4 * (high - low) / (right - left), "strap met4", kind))
    across = layout.cut_count(x1 - x0, 200, 400, 90)
    for index, y in enumerate(points):
        spans = over(y)
        if not spans:
            continue
        _, low, _, high = spans[0]
        below = points[index - 1] if index and points[index - 1] >= low else y
        above = points[index + 1] if index + 1 < len(points) and points[index + 1] <= high else y
        rows = max((above - below) / 2 / 400, 1 / 400)
        elements.append((("strap", column, net, y), ("met4", column, net, y),
                         CUT_VIA3 / (across * rows), "via3", kind))
    return elements


def network():
    elements = []
    spine_taps = {"port": [], "ref": [], "rfin": [], "vss": []}
    pads = {net: (x, y) for net, _, x, y in layout.pin_pads()}
    junction_y = {net: y for net, (_, y) in pads.items()}

    for column, kind in enumerate(layout.COLUMNS):
        if kind == "D":
            continue
        for row in range(layout.ROWS):
            elements.append((("unit", column, row, 0), ("unit", column, row, 1),
                             UNIT_OHM[kind], "units", kind))
        elements += head_elements(column, kind)

        for (x0, x1), net in layout.straps_of(column):
            ys = {node[3] for node in (e[1] for e in elements)
                  if node[0] == "strap" and node[1] == column and node[2] == net}
            ys.add(junction_y[net])
            elements += strap_elements(column, kind, (x0, x1), net, ys)
            doubled = layout.doubled_spans(column, net)
            tap = ("strap", column, net, junction_y[net])
            # the vss met4 over an Rref strap is part of the rail
            if net == "vss" and doubled:
                tap = ("met4", column, net, junction_y[net])
            if net == "rfin" or (net == "vss" and not doubled):
                overlap = layout.RFIN_BAND if net == "rfin" else layout.RAIL_BOTTOM
                count = layout.cut_count(x1 - x0, 200, 400, 90) * \
                    layout.cut_count(overlap[1] - overlap[0], 200, 400, 90)
                via_node = ("via3", column, net)
                elements.append((tap, via_node, CUT_VIA3 / count, "via3", kind))
                tap = via_node
            spine_taps[net].append(((x0 + x1) // 2, tap, kind))

    spine_width = {"port": (layout.SPINE, SHEET_MET3, "met3 spines"),
                   "ref": (layout.SPINE, SHEET_MET3, "met3 spines"),
                   "rfin": (layout.RFIN_SPINE, SHEET_MET4, "met4 rfin spine"),
                   "vss": (layout.RAIL, SHEET_MET4, "met4 vss rail")}
    plate = layout.rail_plate()
    for net, taps in spine_taps.items():
        width, sheet, name = spine_width[net]
        points = sorted({x for x, _, _ in taps} | {pads[net][0]})
        for low, high in zip(points, points[1:]):
            squares = (high - low) / width
            if net == "vss":
                # the plate over the port dummies deepens the rail
                inside = max(0, min(high, plate[2]) - max(low, plate[0]))
                squares -= inside / width - inside / (width + plate[3] - plate[1])
            elements.append((("spine", net, low), ("spine", net, high),
                             sheet * squares, name, "all"))
        for x, node, kind in taps:
            elements.append((node, ("spine", net, x), 1e-6, "link", kind))
    pins = {net: ("spine", net, pads[net][0]) for net in spine_taps}
    check_connected(elements, pins)
    return elements, pins


def check_connected(elements, pins):
    """Fail on any resistor head that no wire joins to its pin."""
    neighbours = {}
    for a, b, _, name, _ in elements:
        if name != "units":
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
    reached = set(pins.values())
    frontier = list(reached)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    heads = {node for e in elements if e[3] == "units" for node in e[:2]}
    loose = sorted(heads - reached, key=str)
    if loose:
        raise ValueError(f"{len(loose)} resistor heads reach no pin, first {loose[0]}")


def solve(elements, injections, grounds, scale=1.0):
    """Node voltages for current injections, with the given nodes grounded through resistors."""
    nodes = sorted({e[0] for e in elements} | {e[1] for e in elements}, key=str)
    index = {node: i for i, node in enumerate(nodes)}
    rows, columns, values = list(range(len(nodes))), list(range(len(nodes))), [1e-9] * len(nodes)
    for a, b, ohm, name, _ in elements:
        g = 1 / (ohm if name in ("units", "link") else ohm * scale)
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    for node, ohm in grounds:
        rows.append(index[node])
        columns.append(index[node])
        values.append(1 / ohm)
    current = np.zeros(len(nodes))
    for node, amps in injections:
        current[index[node]] += amps
    conductance = sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))
    voltage = sparse_solve(conductance, current)
    return {node: voltage[index[node]] for node in nodes}


def arm(elements, pins, kind):
    """Wire resistance of one arm by class, from I squared R at 1 A."""
    start, end = ARMS[kind]
    own = [e for e in elements if e[4] in (kind, "all")]
    voltage = solve(own, [(pins[start], 1.0)], [(pins[end], 1e-6)])
    shares = dict.fromkeys(CLASSES, 0.0)
    for a, b, ohm, name, _ in own:
        if name in shares:
            shares[name] += (voltage[a] - voltage[b]) ** 2 / ohm
    return shares


def bridge(elements, pins, load_ohm, scale):
    """Differential bridge output for a 1 V, 50 ohm generator."""
    voltage = solve(elements, [(pins["rfin"], 1 / 50)],
                    [(pins["rfin"], 50.0), (pins["port"], load_ohm), (pins["vss"], 1e-6)],
                    scale)
    return voltage[pins["port"]] - voltage[pins["ref"]]


def balance(elements, pins, scale=1.0):
    """Port load in ohm that nulls the bridge output."""
    low = bridge(elements, pins, 50.0, scale)
    high = bridge(elements, pins, 51.0, scale)
    return 50.0 - low / (high - low)


def wired_netlist(lines, arm_ohm, rref_ohm):
    """An extracted coupler with each arm's wiring put in series, half at each end."""
    series = {frozenset(("rfin", "port")): ("a", arm_ohm), frozenset(("rfin", "ref")): ("b", arm_ohm),
              frozenset(("ref", "vss")): ("r", rref_ohm)}
    found = set()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "res_high_po" in line:
            tag = series.get(frozenset(fields[1:3]))
            if tag and fields[1] != fields[2]:
                found.add(tag[0])
                fields[1:3] = [f"{net}_{tag[0]}" for net in fields[1:3]]
                line = " ".join(fields)
        if line.startswith(".ends"):
            if found != {"a", "b", "r"}:
                raise ValueError(f"arms found in the netlist: {sorted(found)}, need a, b and r")
            for (first, second), (tag, ohm) in zip((("rfin", "port"), ("rfin", "ref"), ("ref", "vss")),
                                                 series.values()):
                out.append(f"Rwire_{tag}1 {first} {first}_{tag} {ohm / 2:.6g}")
                out.append(f"Rwire_{tag}2 {second}_{tag} {second} {ohm / 2:.6g}")
            found.add("ends")
        out.append(line)
    if "ends" not in found:
        raise ValueError("no .ends in the netlist")
    return out


def main():
    elements, pins = network()

    print(f"{'class, mohm':<18}" + "".join(f"{a + ' to ' + b:>15}" for a, b in ARMS.values()))
    totals = {}
    for kind in ARMS:
        totals[kind] = arm(elements, pins, kind)
    for name in CLASSES:
        print(f"{name:<18}" + "".join(f"{1e3 * totals[k][name]:>15.1f}" for k in ARMS))
    wire = {kind: sum(totals[kind].values()) for kind in ARMS}
    print(f"{'total':<18}" + "".join(f"{1e3 * wire[k]:>15.1f}" for k in ARMS))
    print()
    print(f"{'class, squares':<18}" + "".join(f"{a + ' to ' + b:>15}" for a, b in ARMS.values()))
    for name, sheet in SHEETS.items():
        print(f"{name:<18}" + "".join(f"{totals[k][name] / sheet:>15.2f}" for k in ARMS))
    print()

    # The ideal bridge keeps its wires at a thousandth rather than zero, because
    # zero-ohm branches beside the 400 ohm units leave the matrix ill conditioned.
    short = bridge(elements, pins, 1e-6, 1.0)
    error = bridge(elements, pins, 50.0, 1.0) - bridge(elements, pins, 50.0, 1e-3)
    print(f"arm_imbalance_mohm = {round(1e3 * (wire['A'] - wire['B']), 1) + 0.0:.1f}")
    shift = balance(elements, pins) - balance(elements, pins, 1e-3)
    print(f"balance_shift_mohm = {1e3 * shift:.1f}")
    # Rref's share is the balance shift itself, so the lumped netlist moves the
    # balance exactly as the full network does.
    if len(sys.argv) == 3:
        with open(sys.argv[1]) as source:
            lines = wired_netlist(source.read().splitlines(), wire["A"], shift)
        with open(sys.argv[2], "w") as target:
            target.write("\n".join(lines) + "\n")
    print(f"directivity_error_db = {20 * math.log10(abs(error / short)):.1f}")
    print()
    for net, layer, x, y in layout.pin_pads():
        print(f"pin {net:<5} met{layer[0] - 67} pad at ({x / 1000:.3f}, {y / 1000:.3f}) um")


if __name__ == "__main__":
    main()
