# ============================================================================
# test_loop.py  Double-injection loop gain and phase margin
# ============================================================================

import numpy as np
import pytest

from savor.loop import double_injection, phase_margin


def test_double_injection_loaded_amplifier():
    # gain -100 behind 1 kohm, 10 kohm feedback into 1 kohm: T = 100/12
    gain, source, feedback, shunt = 100.0, 1e3, 10e3, 1e3
    divider = shunt / (shunt + feedback)
    conductance = 1 / (shunt + feedback)
    # voltage run: forward side is the return side plus one volt
    forward = 1 / (1 + source * conductance + gain * divider)
    returned = forward - 1
    # current run: unit current into the joined node splits both ways
    node = 1 / (conductance + (1 + gain * divider) / source)
    probe = -conductance * node
    loop = double_injection(returned, forward, probe)
    assert loop == pytest.approx(gain * shunt / (shunt + feedback + source), rel=1e-9)


def single_pole_pair(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 10, 2000)
    loop = single_pole_pair(frequency, 1000.0, 1e4, 1e7)
    # unity near 9.9 MHz, where the second pole adds about 44.7 degrees
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 40 < phase_margin(frequency, loop) < 60


def test_phase_margin_lower_for_closer_poles():
    frequency = np.logspace(3, 10, 2000)
    wide = phase_margin(frequency, single_pole_pair(frequency, 1000.0, 1e4, 1e8))
    close = phase_margin(frequency, single_pole_pair(frequency, 1000.0, 1e4, 1e6))
    assert wide > 75
    assert close < 25


def test_loop_below_unity_fails():
    # a latched amplifier shows no loop gain, which must not read as stable
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(ValueError):
        phase_margin(frequency, single_pole_pair(frequency, 0.5, 1e4, 1e7))


@pytest.mark.parametrize("turn", [0.2, -0.2])
def test_positive_feedback_has_no_margin(turn):
    # a negative DC return ratio starts at -180 degrees, from either side of the cut
    frequency = np.logspace(3, 10, 2000)
    loop = -single_pole_pair(frequency, 1000.0, 1e4, 1e7) * np.exp(1j * turn)
    assert np.sign(loop[0].imag) == -np.sign(turn)
    assert phase_margin(frequency, loop) < 0


def test_shifted_phase_keeps_margin():
    # a whole turn added to the phase leaves the margin as it was
    frequency = np.logspace(3, 10, 2000)
    loop = single_pole_pair(frequency, 1000.0, 1e4, 1e7)
    turned = loop * np.exp(2j * np.pi)
    assert phase_margin(frequency, turned) == pytest.approx(phase_margin(frequency, loop), abs=1e-6)


def test_loop_never_falling_fails():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(ValueError):
        phase_margin(frequency, np.full(50, 10.0))


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        phase_margin(np.array([2.0, 1.0]), np.array([10.0, 0.1]))
