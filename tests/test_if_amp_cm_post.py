# ============================================================================
# test_if_amp_cm_post.py  IF amplifier common-mode post on known inputs
# ============================================================================

import numpy as np
import pytest

import if_amp_cm_post as post
from savor.alive import window_misses

VCM = 0.54


def synthetic_run(offset=0.012, gain=10.0, supply_ma=2.5, phase=-0.2, tone=1e-3):
    time = np.arange(0, 400e-9, 0.5e-9)
    omega = 2 * np.pi * post.TONE_HZ
    source = tone * np.sin(omega * time)
    output = gain * 2 * tone * np.sin(omega * time + phase)
    return {"time": time,
            "v(outp)": VCM + offset + output / 2,
            "v(outn)": VCM + offset - output / 2,
            "v(vcm)": np.full_like(time, VCM),
            "v(testp)": source,
            "v(testn)": -source,
            "i(vsupply)": np.full_like(time, -supply_ma * 1e-3)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_known_offset_gain_and_supply():
    figures = post.amplifier_figures(synthetic_run())
    assert figures["cm_offset_v"] == pytest.approx(0.012, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(2.5, rel=1e-6)
    assert figures["phase_deg"] == pytest.approx(np.degrees(-0.2), abs=0.1)
    assert not window_misses(figures, post.ALIVE)


def test_offset_below_vcm_reads_positive():
    figures = post.amplifier_figures(synthetic_run(offset=-0.025))
    assert figures["cm_offset_v"] == pytest.approx(0.025, abs=1e-6)


def test_half_gain_is_caught():
    figures = post.amplifier_figures(synthetic_run(gain=5.0))
    assert figures["gain_db"] == pytest.approx(13.98, abs=0.01)
    assert window_misses(figures, post.ALIVE) == ["gain_db"]


def test_crossed_outputs_are_caught():
    run = synthetic_run()
    run["v(outp)"], run["v(outn)"] = run["v(outn)"], run["v(outp)"]
    figures = post.amplifier_figures(run)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert window_misses(figures, post.ALIVE) == ["phase_deg"]


def test_dead_amplifier_is_caught():
    # outputs parked at vcm read a perfect offset, so the live checks must fail
    figures = post.amplifier_figures(synthetic_run(offset=0.0, gain=0.0, supply_ma=0.02))
    assert figures["cm_offset_v"] == pytest.approx(0.0, abs=1e-9)
    assert {"supply_ma", "gain_db"} <= set(window_misses(figures, post.ALIVE))


def test_rail_stuck_amplifier_is_caught():
    run = synthetic_run(gain=0.0)
    run["v(outp)"] = np.full_like(run["time"], 1.8)
    run["v(outn)"] = np.full_like(run["time"], 1.8)
    figures = post.amplifier_figures(run)
    assert "gain_db" in window_misses(figures, post.ALIVE)


def test_missing_or_garbled_waveform_fails():
    run = synthetic_run()
    del run["v(vcm)"]
    with pytest.raises(KeyError):
        post.amplifier_figures(run)
    run = synthetic_run()
    run["v(outp)"][300] = np.nan
    with pytest.raises(ValueError):
        post.amplifier_figures(run)
    run = synthetic_run()
    run["v(outn)"] = run["v(outn)"][:10]
    with pytest.raises(ValueError):
        post.amplifier_figures(run)


def test_main_withholds_figure_for_dead_amplifier(tmp_path, monkeypatch, capsys):
    run = synthetic_run(offset=0.0, gain=0.0, supply_ma=0.02)
    names = ["time", "v(outp)", "v(outn)", "v(vcm)", "v(testp)", "v(testn)", "i(vsupply)"]
    table = np.column_stack([run[name] for name in names])
    np.savetxt(tmp_path / "if_amp_cm.txt", table, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert stop.value.code not in (0, None)
    assert "cm_offset_v" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------

HIERARCHICAL = """
.subckt core inp outp vdd vss
xsourcep outp pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xoutputp outp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6
.ends core
.subckt savor_if_amp inp outp vdd vss
xcore inp outp vdd vss core
.ends savor_if_amp
"""

FLAT = """
.subckt savor_if_amp inp outp vdd vss
X0 outp xcore/pq vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=2 l=0.35
X1 outp xcore/xp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
X2 vss xcore/xp outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
.ends
"""


def test_flatten_names_nets_as_extracted():
    devices = post.flatten(HIERARCHICAL)
    assert devices == [("xcore.xsourcep", ["outp", "xcore_pq", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8_lvt"),
                       ("xcore.xoutputp", ["outp", "xcore_xp", "vss", "vss"], "sky130_fd_pr__nfet_01v8_lvt")]
    flat = post.flatten(FLAT)
    assert [post.role_of(nets, model) for _, nets, model in flat] == ["sourcep", "outputp", "outputp"]


def test_role_currents_sum_fingers_and_refuse_gaps(monkeypatch):
    monkeypatch.setattr(post, "ROLES", {role: post.ROLES[role] for role in ("sourcep", "outputp")})
    vectors = {"@m.xamp.x0.msky130_fd_pr__pfet_01v8_lvt[id]": -1.0e-3,
               "@m.xamp.x1.msky130_fd_pr__nfet_01v8_lvt[id]": 0.4e-3,
               "@m.xamp.x2.msky130_fd_pr__nfet_01v8_lvt[id]": 0.6e-3}
    figures = post.role_currents(post.flatten(FLAT), vectors)
    assert figures == pytest.approx({"sourcep_ma": 1.0, "outputp_ma": 1.0})
    del vectors["@m.xamp.x2.msky130_fd_pr__nfet_01v8_lvt[id]"]
    with pytest.raises(ValueError):
        post.role_currents(post.flatten(FLAT), vectors)
    monkeypatch.setattr(post, "ROLES", dict(post.ROLES, steerp=("xcore_cmc", {"xcore_xp", "vss"})))
    vectors["@m.xamp.x2.msky130_fd_pr__nfet_01v8_lvt[id]"] = 0.6e-3
    with pytest.raises(ValueError):
        post.role_currents(post.flatten(FLAT), vectors)
