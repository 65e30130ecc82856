# ============================================================================
# test_coupler_wires.py  Coupler wire resistance estimate
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import coupler_wires as wires  # noqa: E402
import savor_coupler as layout  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    return wires.network()


def resistance(elements, start, end):
    voltage = wires.solve(elements, [(start, 1.0)], [(end, 1e-9)])
    return voltage[start] - voltage[end]


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def test_series_and_parallel():
    elements = [("a", "b", 2.0, "straps", "A"), ("b", "c", 3.0, "straps", "A"),
                ("a", "c", 5.0, "straps", "A")]
    assert resistance(elements, "a", "c") == pytest.approx(2.5, rel=1e-6)
    assert resistance(elements, "a", "b") == pytest.approx(1.6, rel=1e-6)


def test_scale_leaves_units_alone():
    elements = [("a", "b", 2.0, "straps", "A"), ("b", "c", 400.0, "units", "A")]
    voltage = wires.solve(elements, [("a", 1.0)], [("c", 1e-9)], scale=0.5)
    assert voltage["a"] - voltage["c"] == pytest.approx(401.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Met4 ladder over an Rref strap
# ----------------------------------------------------------------------------

def test_ladder_matches_the_coupled_line():
    column = layout.COLUMNS.index("R")
    (x0, x1), = [span for span, net in layout.straps_of(column) if net == "ref"]
    left, low, right, high = layout.doubled_spans(column, "ref")[-1]
    elements = wires.strap_elements(column, "R", (x0, x1), "ref", {low, high})
    measured = resistance(elements, ("strap", column, "ref", low), ("strap", column, "ref", high))

    # two sheets joined by a uniform via conductance, fed and drained in met3
    met3 = wires.SHEET_MET3 / (x1 - x0)
    met4 = wires.SHEET_MET4 / (right - left)
    vias = layout.cut_count(x1 - x0, 200, 400, 90) / (wires.CUT_VIA3 * 400)
    decay = 1 / math.sqrt(vias * (met3 + met4))
    length = high - low
    expected = (length * met3 * met4 / (met3 + met4)
                + 2 * decay * met3 ** 2 / (met3 + met4) * math.tanh(length / (2 * decay)))
    assert measured == pytest.approx(expected, rel=0.03)
    assert measured < 0.6 * met3 * length


# ----------------------------------------------------------------------------
# Drawn coupler
# ----------------------------------------------------------------------------

def test_arms_equal_and_plausible(drawn):
    elements, pins = drawn
    totals = {kind: sum(wires.arm(elements, pins, kind).values()) for kind in wires.ARMS}
    assert abs(totals["A"] - totals["B"]) <= 0.1
    for total in totals.values():
        assert 0.1 < total < 2.0


def test_wire_in_the_rref_arm_raises_the_balance(drawn):
    elements, pins = drawn
    before = wires.balance(elements, pins)
    extra = elements + [(pins["vss"], "vss below", 1.0, "straps", "all")]
    after = wires.balance(extra, dict(pins, vss="vss below"))
    assert after - before == pytest.approx(1.0, abs=0.05)


def test_wire_in_ra_raises_the_balance_twice(drawn):
    elements, pins = drawn
    before = wires.balance(elements, pins)
    extra = elements + [(pins["port"], "port beyond", 1.0, "straps", "all")]
    after = wires.balance(extra, dict(pins, port="port beyond"))
    ratio = 2 * wires.UNIT_OHM["R"] / wires.UNIT_OHM["B"]
    assert after - before == pytest.approx(ratio, rel=0.05)


def test_unwired_head_fails(drawn):
    elements, pins = drawn
    cut = next(e for e in elements if e[3] == "head cuts")
    with pytest.raises(ValueError, match="reach no pin"):
        wires.check_connected([e for e in elements if e is not cut], pins)


def test_pin_pads_sit_at_the_centre():
    pads = {net: (x, y) for net, _, x, y in layout.pin_pads()}
    assert pads["rfin"] == (layout.CENTRE_X, layout.CENTRE_Y)
    assert pads["port"][0] == pads["ref"][0] == layout.CENTRE_X
    assert pads["port"][1] == layout.rotate_y(pads["ref"][1])


# ----------------------------------------------------------------------------
# Extracted netlist with the wiring in series
# ----------------------------------------------------------------------------

EXTRACTED = """* savor_coupler, extracted by Magic
.subckt savor_coupler rfin port ref vss
X0 ref vss vss sky130_fd_pr__res_high_po_5p73 l=5.87
X1 rfin port vss sky130_fd_pr__res_high_po_5p73 l=5.73
X2 ref rfin vss sky130_fd_pr__res_high_po_5p73 l=5.73
X3 port port vss sky130_fd_pr__res_high_po_5p73 l=5.87
C0 port vss 1f
.ends
""".splitlines()


def test_wired_netlist_puts_each_arm_in_series():
    lines = wires.wired_netlist(EXTRACTED, 0.5, 0.3)
    assert "X0 ref_r vss_r vss sky130_fd_pr__res_high_po_5p73 l=5.87" in lines
    assert "X1 rfin_a port_a vss sky130_fd_pr__res_high_po_5p73 l=5.73" in lines
    assert "X2 ref_b rfin_b vss sky130_fd_pr__res_high_po_5p73 l=5.73" in lines
    assert "X3 port port vss sky130_fd_pr__res_high_po_5p73 l=5.87" in lines
    assert "Rwire_a2 port_a port 0.25" in lines
    assert "Rwire_b2 ref_b ref 0.25" in lines
    assert "Rwire_r1 ref ref_r 0.15" in lines
    assert "Rwire_r2 vss_r vss 0.15" in lines
    assert lines[-1] == ".ends"


def test_wired_netlist_needs_every_arm():
    with pytest.raises(ValueError, match="need a, b and r"):
        wires.wired_netlist([line for line in EXTRACTED if not line.startswith("X0")], 0.5, 0.3)


def test_wired_netlist_needs_its_end():
    with pytest.raises(ValueError, match="no .ends"):
        wires.wired_netlist(EXTRACTED[:-1], 0.5, 0.3)
