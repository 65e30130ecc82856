# ============================================================================
# test_lo_driver_post.py  LO driver skew, duty and current figures
# ============================================================================

import numpy as np
import pytest

import lo_driver
import lo_driver_post as post

VDD = 1.8
PERIOD = 0.5e-9
EDGE = 20e-12
TIME = np.arange(0, 110e-9, 1e-12)


def square(rises, falls, time=TIME, start_high=False):
    """Rail-to-rail wave with linear edges centred on the given times."""
    level = np.full(time.shape, VDD if start_high else 0.0)
    for moment, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        ramp = np.clip((time - moment) / EDGE + 0.5, 0, 1)
        after = time >= moment - EDGE / 2
        level[after] = (ramp if rising else 1 - ramp)[after] * VDD
    return level


def pair(duty=0.5, rise_delay=0.0, fall_delay=0.0):
    """lop with the given duty, lon crossing late by rise_delay and fall_delay."""
    rises = np.arange(0.1e-9, 110e-9, PERIOD)
    falls = rises + duty * PERIOD
    lop = square(rises, falls)
    lon = square(falls + fall_delay, rises + rise_delay, start_high=True)
    return lop, lon


def run(lop, lon, supply=-3e-3, lo_amplitude=6.3e-3):
    return {"time": TIME, "v(lop)": lop, "v(lon)": lon,
            "i(vsupply)": np.full(TIME.shape, supply),
            "i(vlo)": lo_amplitude * np.sin(2 * np.pi * 2e9 * TIME)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise_delay, fall_delay, worst", [(3e-12, -1e-12, 3.0),
                                                           (-1e-12, 3e-12, 3.0),
                                                           (-4e-12, 2e-12, 4.0),
                                                           (2e-12, -4e-12, 4.0)])
def test_skew_is_the_worse_edge_in_either_order(rise_delay, fall_delay, worst):
    lop, lon = pair(rise_delay=rise_delay, fall_delay=fall_delay)
    values, alive = post.figures(run(lop, lon), VDD)
    assert alive
    assert values["skew_rise_ps"] == pytest.approx(rise_delay * 1e12, abs=0.02)
    assert values["skew_fall_ps"] == pytest.approx(fall_delay * 1e12, abs=0.02)
    assert values["skew_ps"] == pytest.approx(worst, abs=0.02)


def test_duty_of_both_outputs():
    lop, lon = pair(duty=0.47, rise_delay=5e-12, fall_delay=-5e-12)
    values, _ = post.figures(run(lop, lon), VDD)
    assert values["duty_lop_pct"] == pytest.approx(47.0, abs=0.05)
    # lon is low from lop's rise plus 5 ps to lop's fall less 5 ps
    assert values["duty_lon_pct"] == pytest.approx(53.0 + 2.0, abs=0.05)


def test_supply_and_termination_currents():
    lop, lon = pair()
    values, _ = post.figures(run(lop, lon, supply=-3.2e-3, lo_amplitude=6.3e-3), VDD)
    assert values["supply_ma"] == pytest.approx(3.2, rel=1e-6)
    assert values["termination_rms_ma"] == pytest.approx(6.3 / np.sqrt(2), rel=1e-3)


def test_role_currents_take_the_larger_side_in_either_order():
    text = ("role_output_lop_n           =  6.1e-04 from=  6.0e-08 to=  1.0e-07\n"
            "role_output_lop_p           =  5.9e-04 from=  6.0e-08 to=  1.0e-07\n"
            "role_latch1_p1_p            =  2.0e-05 from=  6.0e-08 to=  1.0e-07\n"
            "role_latch1_p1_n            =  3.0e-05 from=  6.0e-08 to=  1.0e-07\n")
    roles = post.role_currents(text)
    assert roles == pytest.approx({"output_lop": 0.61, "latch1_p1": 0.03})


# ----------------------------------------------------------------------------
# Dead, parked or missing
# ----------------------------------------------------------------------------

def test_parked_outputs_give_no_skew():
    lop = np.full(TIME.shape, VDD)
    lon = np.zeros(TIME.shape)
    values, alive = post.figures(run(lop, lon), VDD)
    assert not alive
    assert "skew_ps" not in values


def test_half_swing_is_not_alive():
    lop, lon = pair()
    values, alive = post.figures(run(0.25 * VDD + 0.5 * lop, lon), VDD)
    assert not alive
    assert "skew_ps" not in values


def test_one_output_stopping_midway_is_not_alive():
    lop, lon = pair()
    lon[TIME > 80e-9] = 0.0
    _, alive = post.figures(run(lop, lon), VDD)
    assert not alive


def test_short_record_fails():
    lop, lon = pair()
    keep = TIME < 90e-9
    record = {name: values[keep] for name, values in run(lop, lon).items()}
    with pytest.raises(ValueError):
        post.figures(record, VDD)


def test_missing_column_fails():
    lop, lon = pair()
    record = run(lop, lon)
    del record["v(lon)"]
    with pytest.raises(KeyError):
        post.figures(record, VDD)


@pytest.mark.parametrize("text", ["", "role_output_lop_n = nan\n"])
def test_empty_or_garbled_role_currents_fail(text):
    with pytest.raises(ValueError):
        post.role_currents(text)


def write_run(folder, record, log="role_input_n = 1e-4\n"):
    names = ["time", "v(lop)", "v(lon)", "i(vsupply)", "i(vlo)"]
    rows = np.column_stack([record[name] for name in names])[::5]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "lo_driver.txt").write_text("\n".join(lines) + "\n")
    (folder / "lo_driver.log").write_text(log)


def test_main_prints_skew_of_a_live_driver(tmp_path, monkeypatch, capsys):
    lop, lon = pair(rise_delay=2e-12)
    write_run(tmp_path, run(lop, lon))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.main()
    out = capsys.readouterr().out
    assert "skew_ps = 2.0" in out
    assert "input_ma = 0.10000" in out


def test_main_exits_on_a_parked_driver(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run(np.full(TIME.shape, VDD), np.zeros(TIME.shape)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as exit_info:
        post.main()
    assert exit_info.value.code
    assert "skew_ps" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "lo_driver.txt").write_text("time v(lop)\n1e-9 x\n")
    (tmp_path / "lo_driver.log").write_text("role_input_n = 1e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        post.main()


# ----------------------------------------------------------------------------
# Roles of the netlist's devices
# ----------------------------------------------------------------------------

SCHEMATIC = """\
.subckt savor_lo_driver lo lo_en lop lon vdd vss
xnoutlop lop p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15
xpoutlop lop p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.35
xnpass d lo_en n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 m=240
xrterm lo vss vss sky130_fd_pr__res_high_po w=5.73 l=5.8 m=8
.ends savor_lo_driver
"""


def test_devices_are_grouped_by_role_and_kind():
    found = lo_driver.devices(SCHEMATIC)
    assert [name for name, *_ in found] == ["xnoutlop", "xpoutlop", "xnpass", "xdecap"]
    roles = {lo_driver.role_of(drain, gate, source) for _, drain, gate, source, _ in found}
    assert roles == {"output_lop", "pass", None}


def test_a_missing_role_fails():
    with pytest.raises(ValueError, match="enable"):
        lo_driver.role_vectors(lo_driver.devices(SCHEMATIC))
