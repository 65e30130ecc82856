# ============================================================================
# test_correction.py  One-port correction with synthetic error terms
# ============================================================================

import numpy as np
import pytest

from savor import (correct, electrode_impedance, error_terms, gamma,
                   load_standard_gamma, switch_resistance)

FREQUENCY = 2.01e9
E00 = 0.12 + 0.05j
E11 = 0.2 - 0.1j
TRACKING = 0.8 * np.exp(1j * 1.1)


def reading(reflection):
    return E00 + TRACKING * reflection / (1 - E11 * reflection)


def standards():
    return {"short": -1.0,
            "air": gamma(electrode_impedance(FREQUENCY)),
            "load": load_standard_gamma(FREQUENCY, 52.0, 20e-15)}


def test_known_answer():
    actual = standards()
    measured = {name: reading(value) for name, value in actual.items()}
    terms = error_terms(measured, actual)
    assert abs(terms[0] - E00) < 1e-9
    assert abs(terms[1] - E11) < 1e-9
    true = gamma(electrode_impedance(FREQUENCY, sample=True))
    assert abs(correct(reading(true), terms) - true) < 1e-9


def test_swapped_open_and_short_rejected():
    actual = standards()
    measured = {name: reading(value) for name, value in actual.items()}
    measured["short"], measured["air"] = measured["air"], measured["short"]
    true = gamma(electrode_impedance(FREQUENCY, sample=True))
    assert abs(correct(reading(true), error_terms(measured, actual)) - true) > 0.1


@pytest.mark.parametrize("name", ["short", "air", "load"])
def test_missing_standard_fails(name):
    actual = standards()
    measured = {key: reading(value) for key, value in actual.items() if key != name}
    with pytest.raises(ValueError, match=name):
        error_terms(measured, actual)


def test_repeated_standard_fails():
    actual = standards()
    actual["load"] = actual["air"]
    measured = {name: reading(value) for name, value in actual.items()}
    with pytest.raises(ValueError):
        error_terms(measured, actual)


def test_switch_resistance_from_dc_readings():
    arm, reference, switch = 25.0, 51.0, 50.0
    off = arm + reference
    on = 1 / (1 / off + 1 / (arm + switch))
    assert switch_resistance(off, on) == pytest.approx(switch, rel=1e-9)


def test_switch_resistance_readings_swapped_fail():
    with pytest.raises(ValueError):
        switch_resistance(37.7, 76.0)


def test_electrode_values():
    air = electrode_impedance(FREQUENCY)
    assert air.real == pytest.approx(5.0)
    assert air.imag == pytest.approx(-1 / (2 * np.pi * FREQUENCY * 100e-15))
    sample = electrode_impedance(1e3, sample=True)
    assert sample.real == pytest.approx(2005.0, rel=1e-3)


def test_load_standard_near_matched():
    # a 50 ohm switch beside a nearly open electrode reads almost matched
    assert abs(load_standard_gamma(100e6, 50.0, 0.0)) < 0.01
