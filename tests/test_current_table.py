# ============================================================================
# test_current_table.py  Current density table of the drawn blocks
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import current_table  # noqa: E402
from current_table import (read_currents, read_switch_ohm, summary, switch_rms_ma,  # noqa: E402
                           table, verdict)


def via_path(name="head", role="loadp_unit", share=1.0, cuts=3, layer="via1"):
    return {"block": "cell", "path": name, "role": role, "share": share, "layer": layer,
            "cuts": cuts, "width_um": None}


def metal_path(name="bar", role="tailp", share=1.0, width=1.2, layer="met2"):
    return {"block": "cell", "path": name, "role": role, "share": share, "layer": layer,
            "cuts": None, "width_um": width}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cut_path_known_answer():
    rows = table([via_path(share=0.5, cuts=2)], {"cell": {"loadp_unit": 1.0}})
    assert rows[0]["current_ma"] == pytest.approx(0.5)
    assert rows[0]["limit_ma"] == pytest.approx(0.58)
    assert rows[0]["utilisation"] == pytest.approx(0.5 / 0.58)


def test_metal_path_known_answer():
    rows = table([metal_path()], {"cell": {"tailp": 2.256}})
    assert rows[0]["limit_ma"] == pytest.approx(3.36)
    assert rows[0]["utilisation"] == pytest.approx(2.256 / 3.36)


def test_parallel_metals_held_to_rms_limit():
    path = {"block": "switch", "path": "column", "role": "switch_rms", "share": 0.25,
            "layer": "met1+met2", "rms": True, "widths_um": {"met1": 0.26, "met2": 0.30}}
    rows = table([path], {"switch": {"switch_rms": 9.2}})
    assert rows[0]["limit_ma"] == pytest.approx(0.56 * 6.1)
    assert rows[0]["current_ma"] == pytest.approx(2.3)
    assert rows[0]["layer"] == "met1+met2 rms"


def test_roles_joined_by_plus_add_up():
    rows = table([via_path(role="divider+pfet_gate", cuts=1)],
                 {"cell": {"divider": 0.12, "pfet_gate": 0.06}})
    assert rows[0]["current_ma"] == pytest.approx(0.18)


def test_switch_current_known_answer():
    # +6 dBm incident into 50 ohm: 0.631 V peak, 12.6 mA peak, 8.92 mA rms
    assert switch_rms_ma(50.0, 6.0) == pytest.approx(8.92, abs=0.01)
    assert switch_rms_ma(25.0, 6.0) > switch_rms_ma(50.0, 6.0)
    assert switch_rms_ma(50.0, 0.0) == pytest.approx(8.92 / 10 ** 0.3, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst cases and flags
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_first_in_both_orders(order):
    paths = [via_path("light", cuts=6), via_path("heavy", cuts=2)][::order]
    rows = table(paths, {"cell": {"loadp_unit": 0.4}})
    assert [row["path"] for row in rows] == ["heavy", "light"]


@pytest.mark.parametrize("order", [1, -1])
def test_repeated_path_keeps_its_worst(order):
    paths = [via_path(share=0.2), via_path(share=0.6)][::order]
    rows = table(paths, {"cell": {"loadp_unit": 1.0}})
    assert len(rows) == 1
    assert rows[0]["current_ma"] == pytest.approx(0.6)


def test_path_over_its_limit_is_flagged():
    rows = table([via_path(cuts=1), metal_path()], {"cell": {"loadp_unit": 0.9, "tailp": 1.0}})
    assert verdict(rows[0]) == "OVER"
    assert "1 over the limit" in summary(rows)
    assert rows[0]["path"] in summary(rows)


def test_path_above_aim_is_marked():
    rows = table([via_path(cuts=1)], {"cell": {"loadp_unit": 0.25}})
    assert verdict(rows[0]) == "above aim"
    assert "none over the limit" in summary(rows)


def test_small_paths_are_left_out():
    rows = table([via_path("small"), metal_path("large")],
                 {"cell": {"loadp_unit": 0.05, "tailp": 2.0}})
    assert [row["path"] for row in rows] == ["large"]


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

def test_missing_current_fails():
    with pytest.raises(KeyError, match="loadp_unit"):
        table([via_path()], {"cell": {"tailp": 1.0}})
    with pytest.raises(KeyError, match="cell"):
        table([via_path()], {"other": {"loadp_unit": 1.0}})


@pytest.mark.parametrize("change", [{"cuts": 0}, {"cuts": None}, {"layer": "li1"}])
def test_path_without_geometry_fails(change):
    path = via_path()
    path.update(change)
    with pytest.raises(ValueError):
        table([path], {"cell": {"loadp_unit": 1.0}})


def test_metal_without_width_fails():
    with pytest.raises(ValueError, match="width"):
        table([metal_path(width=0)], {"cell": {"tailp": 1.0}})


def test_no_paths_fail():
    with pytest.raises(ValueError):
        table([], {"cell": {"tailp": 1.0}})
    with pytest.raises(ValueError):
        summary([])


def test_dead_switch_fails():
    with pytest.raises(ValueError):
        switch_rms_ma(0.0)
    with pytest.raises(ValueError):
        switch_rms_ma(float("nan"))


def write_log(folder, text):
    log = folder / "spec" / "buffer_currents" / "ff_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_reads_the_run_figures(tmp_path):
    write_log(tmp_path, "tailp_ma = 2.25602\nloadp_unit_ma = 1.12801\nsupply_ma = 4.75975\n")
    currents = read_currents(tmp_path, "buffer_currents", "command.log")
    assert currents == {"tailp": 2.25602, "loadp_unit": 1.12801, "supply": 4.75975}


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_currents(tmp_path, "buffer_currents", "command.log")


def test_garbled_run_fails(tmp_path):
    write_log(tmp_path, "Traceback (most recent call last):\nRuntimeError: ngspice exit 1\n")
    with pytest.raises(ValueError):
        read_currents(tmp_path, "buffer_currents", "command.log")


def test_switch_takes_the_lowest_resistance(tmp_path):
    for corner, ohm in (("tt", 49.77), ("ff_hot", 46.88), ("ss_cold", 52.64)):
        log = tmp_path / "spec" / "termination" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"switch_dc_ohm = {ohm}\nreturn_loss_db = 30\n")
    assert read_switch_ohm(tmp_path) == pytest.approx(46.88)


def test_switch_run_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_switch_ohm(tmp_path)


# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

def test_drawn_paths_name_bench_roles_and_geometry():
    from buffer_currents import ROLES
    from if_amp_cm_post import ROLES as IF_ROLES
    from lo_driver import STAGES as LO_ROLES

    known = {"savor_buffer": {f"{role}{suffix}" for role in ROLES for suffix in ("", "_unit")}
             | {"supply"},
             "savor_term_switch": {"switch_rms"},
             "savor_bias": {"supply", "return", "ibuf", "iif"},
             "savor_lo_driver": set(LO_ROLES) | {"pass", "supply", "termination_rms"},
             "savor_if_amp": set(IF_ROLES) | {"supply"}}
    paths = current_table.drawn_paths()
    assert {path["block"] for path in paths} == set(known)
    for path in paths:
        assert set(path["role"].split("+")) <= known[path["block"]], path
        limit, _ = current_table.capacity(path)
        assert limit > 0


def test_dead_blocks_fail():
    paths = current_table.drawn_paths()
    zeros = {}
    for path in paths:
        for role in path["role"].split("+"):
            zeros.setdefault(path["block"], {})[role] = 0.0
    with pytest.raises(ValueError):
        summary(table(paths, zeros))


# ----------------------------------------------------------------------------
# Branch currents bench
# ----------------------------------------------------------------------------

NETLIST = """* extracted
.subckt savor_buffer inp inn outp outn vdd vss bias
X1 loadp cbias drainp vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=10 l=0.15
X2 vdd loadp vss sky130_fd_pr__res_high_po_5p73 l=5.57
X3 sourcep bias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25
Cw0 vdd vss 1e-15
.ends
"""


def test_bench_finds_roles_by_nets():
    from buffer_currents import devices, role_of

    found = {name: role_of(nets, model) for name, nets, model in devices(NETLIST)}
    assert found == {"x1": "cascodep", "x2": "loadp", "x3": "tailp"}


def test_bench_sums_roles_and_keeps_the_largest_unit():
    from buffer_currents import ROLES, role_currents

    members = {role: [f"{role}_a", f"{role}_b"] for role in ROLES}
    values = {f"{role}_a": 1e-3 for role in ROLES} | {f"{role}_b": -3e-3 for role in ROLES}
    figures = role_currents(members, values)
    assert figures["tailp_ma"] == pytest.approx(4.0)
    assert figures["tailp_unit_ma"] == pytest.approx(3.0)


def test_bench_fails_without_a_role():
    from buffer_currents import ROLES, role_currents

    members = {role: [role] for role in ROLES if role != "tailn"}
    with pytest.raises(ValueError, match="tailn"):
        role_currents(members, {role: 1e-3 for role in ROLES})


def test_bench_fails_on_an_ambiguous_probe():
    from buffer_currents import probe

    vectors = {"@m.xbuffer.x1.msky130_fd_pr__nfet_01v8_lvt[id]": 1e-3}
    assert probe("x1", "sky130_fd_pr__nfet_01v8_lvt", vectors) in vectors
    with pytest.raises(ValueError):
        probe("x9", "sky130_fd_pr__nfet_01v8_lvt", vectors)


def test_bench_rejects_a_short_raw_file(tmp_path):
    from buffer_currents import read_raw

    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nNo. Variables: 2\nVariables:\n\t0\tv(vdd)\tvoltage\n"
                   "\t1\ti(@m.x[id])\tcurrent\nValues:\n 0\t1.98\n")
    with pytest.raises(ValueError):
        read_raw(raw)
    raw.write_text(raw.read_text() + "\t2.5e-3\n")
    assert read_raw(raw) == {"v(vdd)": 1.98, "@m.x[id]": 2.5e-3}


def test_rst_table_lists_every_row_marked_generated():
    rows = [{"block": "savor_buffer", "path": "loadp head", "layer": "via1", "current_ma": 1.128,
             "amount": "9 cuts", "limit_ma": 2.61, "utilisation": 1.128 / 2.61},
            {"block": "savor_buffer", "path": "vdd plate", "layer": "met1", "current_ma": 4.76,
             "amount": "3.48 um", "limit_ma": 9.744, "utilisation": 4.76 / 9.744}]
    text = current_table.rst_table(rows, ["run A"])
    assert text.startswith(".. Generated by layout/current_table.py")
    assert "..   run A" in text
    assert text.count("   * - ") == 3
    assert "     - 43 %" in text and "     - 49 %" in text
