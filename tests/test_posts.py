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
    runs["short"]["v(port)"] = np.zeros_like(time)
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
