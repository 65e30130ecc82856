# ============================================================================
# test_measures.py  Compression, supply rejection and settling measures
# ============================================================================

import numpy as np
import pytest

from savor.compression import compression_point, incident_dbm
from savor.rejection import tone_gains_db
from savor.settle import settle_time


def test_incident_from_short_and_open():
    # -6 dBm is 158.5 mV peak: a short carries 2a/50, an open shows 2a
    wave = np.sqrt(2 * 50 * 10 ** (-6 / 10) * 1e-3)
    assert wave == pytest.approx(0.1585, abs=1e-4)
    assert incident_dbm(0.0, 2 * wave / 50) == pytest.approx(-6.0, abs=0.01)
    assert incident_dbm(2 * wave, 0.0) == pytest.approx(-6.0, abs=0.01)


def compressive(levels, p1db):
    # output amplitude with gain falling 1 dB exactly at p1db
    levels = np.asarray(levels, dtype=float)
    drop = np.clip(levels - (p1db - 4), 0, None) / 4
    return 10 ** ((levels - drop) / 20)


def test_interpolated_point():
    levels = [-20, -14, -9, -5, -2, 2, 6]
    point, compressed = compression_point(list(zip(levels, compressive(levels, -3.0))))
    assert compressed
    assert point == pytest.approx(-3.0, abs=0.05)


def test_order_of_points_does_not_matter():
    levels = [-20, -14, -9, -5, -2, 2, 6]
    points = list(zip(levels, compressive(levels, 0.0)))
    assert compression_point(points[::-1]) == compression_point(points)


def test_linear_sweep_reports_top_level():
    levels = [-20, -10, 0, 6]
    point, compressed = compression_point([(level, 10 ** (level / 20)) for level in levels])
    assert not compressed
    assert point == 6


def test_compression_bad_points_fail():
    with pytest.raises(ValueError):
        compression_point([(-20, 1.0), (-20, 0.9), (-10, 0.5)])
    with pytest.raises(ValueError):
        compression_point([(-20, 1.0), (-10, 0.0), (0, 0.5)])


def test_tone_gains_order_and_scale():
    time = np.arange(0, 1.2e-6, 0.5e-9)
    tones = (1e6, 2e6, 5e6)
    supply = sum(5e-3 * np.cos(2 * np.pi * tone * time) for tone in tones)
    output = (5e-4 * np.cos(2 * np.pi * 1e6 * time + 0.3)
              + 5e-5 * np.cos(2 * np.pi * 2e6 * time)
              + 1e-3 * np.cos(2 * np.pi * 5e6 * time))
    gains = tone_gains_db(time, supply, output, tones, (0.2e-6, 1.2e-6))
    assert gains == pytest.approx([-20.0, -40.0, -13.98], abs=0.01)


def test_tone_gains_missing_supply_tone_fails():
    time = np.arange(0, 1.2e-6, 0.5e-9)
    with pytest.raises(ValueError):
        tone_gains_db(time, np.zeros_like(time), np.zeros_like(time), (1e6,), (0.2e-6, 1.2e-6))


def exponential(time, event, tau, start, final):
    return np.where(time < event, start, final + (start - final) * np.exp(-(time - event) / tau))


def test_settle_time_of_exponential():
    time = np.arange(0, 20e-6, 1e-9)
    signal = exponential(time, 1e-6, 1e-6, 0.0, 0.5)
    # within 1% of 0.5 after ln(100) time constants
    assert settle_time(time, signal, 1e-6, smooth=1e-9) == pytest.approx(np.log(100) * 1e-6, rel=0.01)


def test_settle_time_rising_and_falling_agree():
    time = np.arange(0, 20e-6, 1e-9)
    rising = exponential(time, 1e-6, 0.5e-6, 0.4, 0.5)
    falling = exponential(time, 1e-6, 0.5e-6, 0.6, 0.5)
    assert settle_time(time, rising, 1e-6, smooth=1e-9) == pytest.approx(
        settle_time(time, falling, 1e-6, smooth=1e-9), rel=1e-3)


def test_unsettled_signal_reports_whole_span():
    time = np.arange(0, 10e-6, 1e-9)
    signal = 0.5 + 0.1 * np.sin(2 * np.pi * 1e5 * time)
    assert settle_time(time, signal, 1e-6, smooth=1e-9) == pytest.approx(time[-1] - 1e-6)


def test_settle_event_outside_record_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        settle_time(time, np.ones_like(time), 2e-6, smooth=1e-9)
