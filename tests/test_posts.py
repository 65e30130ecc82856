# ============================================================================
# test_posts.py  Bench post scripts on small known inputs
# ============================================================================

import numpy as np
import pytest

from chain_post import chain_figures, logged_value
from savor import electrode_impedance, gamma, load_standard_gamma, switch_resistance
from savor.standards import SWITCH_DELTA_FARAD


def test_logged_value_read():
    log = "noise\nrfin_off_ohm = 76.0191\nrfin_on_ohm = 37.7183\n"
    assert logged_value(log, "rfin_off_ohm") == pytest.approx(76.0191)
    assert logged_value(log, "rfin_on_ohm") == pytest.approx(37.7183)


@pytest.mark.parametrize("log", ["rfin_on_ohm = 37.7\n",
                                 "rfin_off_ohm = 76\nrfin_off_ohm = 75\n",
                                 "rfin_off_ohm = abc\n"])
def test_logged_value_missing_repeated_or_garbled_fails(log):
    with pytest.raises((SystemExit, ValueError)):
        logged_value(log, "rfin_off_ohm")


# ----------------------------------------------------------------------------
# Chain figures from synthetic waveforms
# ----------------------------------------------------------------------------

DIRECTIVITY = 0.05 - 0.02j
SOURCE_MATCH = 0.15 + 0.1j
TRACKING = 0.3 * np.exp(0.7j)
RFIN_OFF, RFIN_ON = 76.5, 38.0


def synthetic_runs(rf_hz, lo_hz, incident_volt=0.02, supply_amp=8e-3):
    """Four runs whose IF phasors follow a known one-port error model."""
    time = np.arange(0, 300e-9, 20e-12)
    switch_ohm = switch_resistance(RFIN_OFF, RFIN_ON)
    actual = {"short": -1.0,
              "air": gamma(electrode_impedance(rf_hz)),
              "load": load_standard_gamma(rf_hz, switch_ohm, SWITCH_DELTA_FARAD),
              "sample": gamma(electrode_impedance(rf_hz, sample=True))}
    if_hz = rf_hz - lo_hz
    runs = {}
    for name, reflection in actual.items():
        reading = DIRECTIVITY + TRACKING * reflection / (1 - SOURCE_MATCH * reflection)
        differential = np.real(reading * np.exp(2j * np.pi * if_hz * time))
        # an LO residue that the fit must reject
        differential = differential + 0.01 * np.cos(2 * np.pi * lo_hz * time)
        runs[name] = {"time": time, "v(ifp)": 0.5 + differential / 2, "v(ifn)": 0.5 - differential / 2}
    # a short puts all of the incident wave into current: V = 0, I = 2a/50
    # the chip's vss bounces under the short, which the port voltage rides on
    runs["short"]["v(vss)"] = 0.01 * np.cos(2 * np.pi * rf_hz * time + 0.4)
    runs["short"]["v(port)"] = runs["short"]["v(vss)"].copy()
    runs["short"]["vshort#branch"] = (np.real(2 * incident_volt / 50 * np.exp(2j * np.pi * rf_hz * time))
                                      + 1e-4 * np.cos(2 * np.pi * lo_hz * time))
    runs["short"]["vsupply#branch"] = np.full_like(time, -supply_amp)
    return runs


@pytest.mark.parametrize("rf_hz, lo_hz", [(2.01e9, 2.0e9), (0.11e9, 0.1e9)])
def test_chain_figures_known_answer(rf_hz, lo_hz):
    figures = chain_figures(synthetic_runs(rf_hz, lo_hz), RFIN_OFF, RFIN_ON, 1.8, rf_hz, lo_hz)
    assert figures["gamma_error"] < 1e-6
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(DIRECTIVITY - TRACKING / (1 + SOURCE_MATCH)) / 0.02), abs=1e-3)
    assert figures["incident_dbm"] == pytest.approx(10 * np.log10(0.02 ** 2 / 100 * 1e3), abs=1e-3)
    assert figures["power_mw"] == pytest.approx(8e-3 * 1.8 * 1e3)


def test_chain_figures_wrong_band_misses():
    # waveforms of the bottom of the band read with the 2 GHz standards
    runs = synthetic_runs(0.11e9, 0.1e9)
    with pytest.raises(ValueError):
        chain_figures(runs, RFIN_OFF, RFIN_ON, 1.8, 0.1e9, 0.11e9)
    figures = chain_figures(runs, RFIN_OFF, RFIN_ON, 1.8, 2.01e9, 2.0e9)
    assert figures["gamma_error"] > 0.02


def test_chain_figures_missing_run_fails():
    runs = synthetic_runs(2.01e9, 2.0e9)
    del runs["load"]
    with pytest.raises((KeyError, ValueError)):
        chain_figures(runs, RFIN_OFF, RFIN_ON, 1.8, 2.01e9, 2.0e9)


# ----------------------------------------------------------------------------
# Compression level from synthetic waveforms
# ----------------------------------------------------------------------------

def compression_run(port_volt, port_amp, output_volt, bounce, rf_hz=2.01e9, lo_hz=2.0e9):
    """One level: port V and I as phasors at rf_hz, the chip's vss bouncing."""
    time = np.arange(0, 160e-9, 5e-12)
    rf = np.exp(2j * np.pi * rf_hz * time)
    ground = bounce * np.cos(2 * np.pi * rf_hz * time + 0.4)
    differential = output_volt * np.cos(2 * np.pi * (rf_hz - lo_hz) * time)
    # LO feedthrough on the port, which the fit must reject
    feedthrough = 0.01 * np.cos(2 * np.pi * lo_hz * time)
    return {"time": time, "v(port)": ground + feedthrough + np.real(port_volt * rf),
            "v(vss)": ground, "vshort#branch": np.real(port_amp * rf),
            "v(ifp)": 0.9 + differential / 2, "v(ifn)": 0.9 - differential / 2}


@pytest.mark.parametrize("rf_hz, lo_hz", [(2.01e9, 2.0e9), (0.41e9, 0.4e9)])
@pytest.mark.parametrize("bounce", [0.0, 0.05])
def test_compression_level_known_answer(bounce, rf_hz, lo_hz):
    from compression_post import level_point
    # 20 mV of incident wave is 4 uW, -23.98 dBm: a short carries 2a/50, an open holds 2a
    wave = 0.02 * np.exp(0.3j)
    short = level_point(compression_run(0.0, 2 * wave / 50, 0.15, bounce, rf_hz, lo_hz),
                        rf_hz, lo_hz)
    opened = level_point(compression_run(2 * wave, 0.0, 0.3, bounce, rf_hz, lo_hz),
                         rf_hz, lo_hz)
    assert short[0] == pytest.approx(-23.98, abs=0.01)
    assert opened[0] == pytest.approx(-23.98, abs=0.01)
    assert short[1] == pytest.approx(0.15, rel=1e-3)
    assert opened[1] == pytest.approx(0.3, rel=1e-3)


def test_compression_level_at_wrong_frequency_misses():
    from compression_post import level_point
    run = compression_run(0.04, 0.0, 0.3, 0.0, 0.41e9, 0.4e9)
    level, output = level_point(run)
    assert level < -60


def test_compression_level_without_chip_ground_fails():
    from compression_post import level_point
    run = compression_run(0.04, 0.0, 0.3, 0.0)
    del run["v(vss)"]
    with pytest.raises(KeyError):
        level_point(run)


# ----------------------------------------------------------------------------
# Core supply peak from a synthetic impedance
# ----------------------------------------------------------------------------

def loop_impedance(frequency, inductance=2e-9, capacitance=3e-12, resistance=6.0):
    """Parallel tank seen from the chip: series L and R against C."""
    omega = 2 * np.pi * frequency
    series = resistance + 1j * omega * inductance
    return np.abs(series / (1 + 1j * omega * capacitance * series))


def test_core_supply_peak_known_answer():
    from core_supply_post import supply_peak
    frequency = np.logspace(np.log10(50e6), np.log10(3e9), 600)
    peak_ohm, peak_ghz = supply_peak(frequency, loop_impedance(frequency, capacitance=12e-12))
    # 2 nH and 12 pF resonate near 1.03 GHz, where (R^2 + w^2 L^2) /
    # ((1 - w^2 L C)^2 + (w C R)^2) peaks at 30.7 ohm
    assert peak_ghz == pytest.approx(1.02, abs=0.02)
    assert peak_ohm == pytest.approx(30.7, rel=0.02)


def test_core_supply_peak_outside_band_not_taken():
    from core_supply_post import supply_peak
    frequency = np.logspace(np.log10(50e6), np.log10(3e9), 600)
    # 2.8 pF peaks near 2.1 GHz, above the band, so the band's edge is the worst
    peak_ohm, peak_ghz = supply_peak(frequency, loop_impedance(frequency, capacitance=2.8e-12))
    assert peak_ghz == pytest.approx(2.01, abs=0.01)
    above = loop_impedance(np.array([2.12e9]), capacitance=2.8e-12)[0]
    assert peak_ohm < above


@pytest.mark.parametrize("damage", ["empty", "nan"])
def test_core_supply_bad_input_fails(damage):
    from core_supply_post import supply_peak
    frequency = np.logspace(np.log10(50e6), np.log10(3e9), 600)
    impedance = loop_impedance(frequency)
    if damage == "empty":
        frequency, impedance = frequency[:5], impedance[:5]
    else:
        impedance[300] = np.nan
    with pytest.raises(ValueError):
        supply_peak(frequency, impedance)
