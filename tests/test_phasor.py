# ============================================================================
# test_phasor.py  Tone phasor extraction and waveform reading
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from savor import read_wrdata, tone_phasor

CASES = Path(__file__).parent / "cases"


def tone(time, amplitude, phase, frequency):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


@pytest.mark.parametrize("phase", [0.5, -0.5, 2.8])
def test_known_tone_amid_dc_drift_and_lo(phase):
    time = np.arange(0, 300e-9, 5e-12)
    signal = (0.3 + 2e3 * time + tone(time, 0.7, phase, 10e6)
              + tone(time, 0.2, 1.0, 2e9))
    found = tone_phasor(time, signal, 10e6, 100e-9, 300e-9, others=(2e9,))
    assert abs(found - 0.7 * np.exp(1j * phase)) < 1e-6


def test_sign_of_phase_and_amplitude_scale():
    time = np.linspace(0, 1e-6, 4001)
    found = tone_phasor(time, np.sin(2 * np.pi * 5e6 * time), 5e6)
    # sin is cos delayed by 90 degrees
    assert abs(found - (-1j)) < 1e-9


def test_uneven_samples():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 400e-9, 3000))
    found = tone_phasor(time, tone(time, 0.05, -1.2, 10e6), 10e6)
    assert abs(found - 0.05 * np.exp(-1.2j)) < 1e-9


def test_window_shorter_than_a_period_fails():
    time = np.linspace(0, 50e-9, 500)
    with pytest.raises(ValueError):
        tone_phasor(time, np.ones_like(time), 10e6)


def test_unequal_arrays_fail():
    with pytest.raises(ValueError):
        tone_phasor(np.arange(10.0), np.arange(9.0), 1.0)


def test_read_good_file():
    columns = read_wrdata(CASES / "wrdata_good.txt")
    assert list(columns) == ["time", "v(ifp)", "v(ifn)"]
    assert columns["v(ifn)"][2] == pytest.approx(0.38)


def test_read_complex_columns():
    columns = read_wrdata(CASES / "wrdata_complex.txt")
    assert list(columns) == ["frequency", "a", "b"]
    assert columns["b"][1] == pytest.approx(1.99921074 - 0.0397226712j)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_ragged.txt",
                                  "wrdata_empty.txt", "wrdata_repeated.txt"])
def test_read_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")
