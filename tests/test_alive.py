# ============================================================================
# test_alive.py  Dead-circuit windows of the start-up, leakage and supply posts
# ============================================================================

import numpy as np
import pytest

from savor.alive import final_value, lo_swing, relative_window, window_misses
from startup_post import BIAS_GATES_V, CASES, startup_figures

VDD = 1.8


def test_final_value_is_tail_mean():
    time = np.arange(0, 1e-6, 1e-9)
    signal = np.where(time < 0.9e-6, 0.0, 0.5)
    assert final_value(time, signal, 50e-9) == pytest.approx(0.5)
    assert final_value(time, signal, 200e-9) == pytest.approx(0.25, abs=0.01)


def test_final_value_garbled_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        final_value(time, np.full_like(time, np.nan), 50e-9)
    with pytest.raises(ValueError):
        final_value(time, time[:-1], 50e-9)


def test_window_misses_both_sides_and_order():
    windows = {"low": (1.0, 2.0), "high": (1.0, 2.0), "inside": (1.0, 2.0)}
    assert window_misses({"low": 0.5, "high": 2.5, "inside": 1.5}, windows) == ["low", "high"]
    assert window_misses({"low": 2.5, "high": 0.5, "inside": 1.5}, windows) == ["low", "high"]
    assert window_misses({"low": 1.0, "high": 2.0, "inside": np.nan}, windows) == ["inside"]
    with pytest.raises(ValueError):
        window_misses({"low": 1.5}, windows)


def test_relative_window():
    assert relative_window(0.8, 0.25) == pytest.approx((0.6, 1.0))


def test_lo_swing_takes_weaker_gate():
    time = np.arange(0, 50e-9, 10e-12)
    strong = 0.9 + 1.1 * np.cos(2 * np.pi * 2e9 * time)
    weak = 0.9 - 0.5 * np.cos(2 * np.pi * 2e9 * time)
    assert lo_swing(time, [strong, weak], 2e9, 10e-9, 50e-9) == pytest.approx(0.5, rel=1e-3)
    assert lo_swing(time, [weak, strong], 2e9, 10e-9, 50e-9) == pytest.approx(0.5, rel=1e-3)


def test_lo_swing_stopped_driver_is_zero():
    time = np.arange(0, 50e-9, 10e-12)
    parked = np.full_like(time, VDD)
    assert lo_swing(time, [parked, np.zeros_like(time)], 2e9, 10e-9, 50e-9) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        lo_swing(time, [], 2e9, 10e-9, 50e-9)


# ----------------------------------------------------------------------------
# Start-up post on synthetic waveforms
# ----------------------------------------------------------------------------

def settling(time, event, tau, final):
    return np.where(time < event, 0.0, final * (1 - np.exp(-(time - event) / tau)))


def startup_runs(vcm=0.3 * VDD, if_cm=None, ibuf=None, iif=None, corner="tt", tau=0.2e-6):
    ibuf = BIAS_GATES_V[corner][0] if ibuf is None else ibuf
    iif = BIAS_GATES_V[corner][1] if iif is None else iif
    if_cm = vcm if if_cm is None else if_cm
    runs = {}
    for case, (_, event) in CASES.items():
        time = np.linspace(0, event + 9e-6, 20000)
        runs[case] = {"time": time,
                      "v(xrx.vcm)": settling(time, event, tau, vcm),
                      "v(xrx.ibuf)": settling(time, event, tau, ibuf),
                      "v(xrx.iif)": settling(time, event, tau, iif),
                      "v(ifp)": settling(time, event, tau, if_cm + 0.01),
                      "v(ifn)": settling(time, event, tau, if_cm - 0.01)}
    return runs


def test_startup_known_settling():
    figures, misses = startup_figures(startup_runs(tau=0.2e-6), VDD, "tt")
    assert misses == []
    # within 1 % after ln(100) time constants
    assert figures["settle_us"] == pytest.approx(np.log(100) * 0.2, rel=0.03)
    assert figures["final_slow_vcm_v"] == pytest.approx(0.54, abs=1e-3)


def test_startup_flat_zero_fails():
    runs = startup_runs()
    for run in runs.values():
        for name in run:
            if name != "time":
                run[name] = np.zeros_like(run["time"])
    figures, misses = startup_figures(runs, VDD, "tt")
    assert figures["settle_us"] == 0
    assert len(misses) == 3 * 3


def test_startup_if_stuck_at_vdd_fails():
    _, misses = startup_figures(startup_runs(if_cm=VDD), VDD, "tt")
    assert misses == ["fast if_cm", "late_lo if_cm", "slow if_cm"]


def test_startup_dead_bias_fails_either_gate():
    _, misses = startup_figures(startup_runs(ibuf=0.0), VDD, "tt")
    assert set(misses) == {f"{case} ibuf" for case in CASES}
    _, misses = startup_figures(startup_runs(iif=VDD), VDD, "tt")
    assert set(misses) == {f"{case} iif" for case in CASES}


def test_startup_vcm_off_ratio_fails():
    _, misses = startup_figures(startup_runs(vcm=0.5 * VDD), VDD, "tt")
    assert {f"{case} vcm" for case in CASES} <= set(misses)


def test_startup_unknown_corner_fails():
    with pytest.raises(ValueError):
        startup_figures(startup_runs(), VDD, "nocorner")


def test_startup_missing_signal_fails():
    runs = startup_runs()
    del runs["late_lo"]["v(xrx.iif)"]
    with pytest.raises(KeyError):
        startup_figures(runs, VDD, "tt")


# ----------------------------------------------------------------------------
# Leakage and supply posts on synthetic waveforms
# ----------------------------------------------------------------------------

def gates(time, frequency, amplitude):
    phase = 2 * np.pi * frequency * time
    return VDD / 2 + amplitude * np.cos(phase), VDD / 2 - amplitude * np.cos(phase)


def leakage_run(port_volt=1e-3, swing=1.1, bounce=0.0):
    time = np.arange(0, 160e-9, 5e-12)
    lop, lon = gates(time, 2e9, swing)
    ground = bounce * np.cos(2 * np.pi * 2e9 * time)
    return {"time": time, "v(port)": ground + port_volt * np.sin(2 * np.pi * 2e9 * time),
            "v(vss)": ground, "v(xrx.lop)": lop, "v(xrx.lon)": lon}


def test_leakage_known_power():
    from leakage_post import leakage_figures
    # 1 mV peak into 50 ohm is 10 nW, -50 dBm
    lo_dbm, swing = leakage_figures(leakage_run(1e-3))
    assert lo_dbm == pytest.approx(-50.0, abs=0.01)
    assert swing == pytest.approx(1.1, rel=1e-3)
    assert leakage_figures(leakage_run(2e-3))[0] == pytest.approx(-43.98, abs=0.01)


def test_leakage_taken_against_chip_ground():
    from leakage_post import leakage_figures
    # 3 mV of LO on the chip's vss under the port's load is no leakage into it
    assert leakage_figures(leakage_run(1e-3, bounce=3e-3))[0] == pytest.approx(-50.0, abs=0.01)


def run_post(module, run, name, tmp_path, monkeypatch, capsys):
    columns = list(run)
    data = np.column_stack([run[column] for column in columns])
    np.savetxt(tmp_path / name, data, header=" ".join(columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module.main()
    return capsys.readouterr().out


def test_leakage_stopped_driver_fails(tmp_path, monkeypatch, capsys):
    import leakage_post
    out = run_post(leakage_post, leakage_run(), "leakage_port.txt", tmp_path, monkeypatch, capsys)
    assert "lo_dbm = -50.00" in out
    run = leakage_run(1e-6)
    run["v(xrx.lop)"] = np.full_like(run["time"], VDD)
    run["v(xrx.lon)"] = np.zeros_like(run["time"])
    with pytest.raises(SystemExit):
        run_post(leakage_post, run, "leakage_port.txt", tmp_path, monkeypatch, capsys)


def test_leakage_flat_zero_fails(tmp_path, monkeypatch, capsys):
    import leakage_post
    run = {name: np.zeros_like(values) for name, values in leakage_run().items()}
    run["time"] = leakage_run()["time"]
    with pytest.raises(SystemExit):
        run_post(leakage_post, run, "leakage_port.txt", tmp_path, monkeypatch, capsys)


def supply_run(if_cm=0.54, vcm=0.54, swing=1.1, gain=0.01):
    time = np.arange(0, 1.2e-6, 50e-12)
    ripple = sum(5e-3 * np.sin(2 * np.pi * tone * time) for tone in (1e6, 2e6, 5e6, 10e6, 20e6))
    lop, lon = gates(time, 1e9, swing)
    differential = gain * 5e-3 * np.sin(2 * np.pi * 20e6 * time)
    return {"time": time, "v(ifp)": if_cm + differential / 2, "v(ifn)": if_cm - differential / 2,
            "v(vdd)": VDD + ripple, "v(xrx.vcm)": np.full_like(time, vcm),
            "v(xrx.lop)": lop, "v(xrx.lon)": lon}


def test_supply_known_gain_and_alive():
    from supply_post import supply_figures
    gains, alive, misses = supply_figures(supply_run(gain=0.01))
    assert max(gains) == pytest.approx(-40.0, abs=0.01)
    assert misses == []
    assert alive["lo_swing_v"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("case, missed", [({"if_cm": VDD}, ["if_cm_offset_v"]),
                                          ({"if_cm": 0.0}, ["if_cm_offset_v"]),
                                          ({"swing": 0.0}, ["lo_swing_v"]),
                                          ({"if_cm": 0.85, "vcm": 0.54}, ["if_cm_offset_v"]),
                                          ({"if_cm": 0.54, "vcm": 0.85}, ["if_cm_offset_v"])])
def test_supply_stuck_if_or_stopped_lo_missed(case, missed):
    from supply_post import supply_figures
    assert supply_figures(supply_run(**case))[2] == missed


@pytest.mark.parametrize("if_cm, missed", [(0.54 - 0.025, []), (0.54 + 0.025, []),
                                            (0.54 - 0.035, ["if_cm_offset_v"]),
                                            (0.54 + 0.035, ["if_cm_offset_v"])])
def test_supply_mismatch_offset_window(if_cm, missed):
    from supply_post import supply_figures
    assert supply_figures(supply_run(if_cm=if_cm))[2] == missed


def test_supply_flat_zero_fails(tmp_path, monkeypatch, capsys):
    import supply_post
    run = {name: np.zeros_like(values) for name, values in supply_run().items()}
    run["time"] = supply_run()["time"]
    with pytest.raises((SystemExit, ValueError)):
        run_post(supply_post, run, "supply_tones.txt", tmp_path, monkeypatch, capsys)


def test_supply_rail_stuck_fails(tmp_path, monkeypatch, capsys):
    import supply_post
    out = run_post(supply_post, supply_run(), "supply_tones.txt", tmp_path, monkeypatch, capsys)
    assert "gain_db = -40.00" in out
    with pytest.raises(SystemExit):
        run_post(supply_post, supply_run(if_cm=VDD), "supply_tones.txt", tmp_path, monkeypatch, capsys)
