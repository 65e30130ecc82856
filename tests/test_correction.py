# ============================================================================
# test_correction.py  One-port correction with synthetic error terms
# ============================================================================

import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest
import skrf

from correct_band import correct_band, read_raw_terms, read_switch_dc
from savor import (ErrorTerms, correct, electrode_impedance, error_terms, gamma,
                   load_standard_gamma, measure, read_touchstone,
                   standard_reflections, switch_resistance, write_touchstone)
from savor.standards import SWITCH_DELTA_FARAD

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


# ----------------------------------------------------------------------------
# Across the band, terms that vary with frequency
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
BAND_RUN = ROOT / "tests" / "cases" / "band_run"
BAND = np.linspace(0.1e9, 2.0e9, 20)
RFIN_OFF, RFIN_ON = 76.5, 38.0


def band_terms(frequency=BAND):
    x = frequency / 2e9
    return ErrorTerms(0.04 + 0.03j * x - 0.02 * x ** 2,
                      0.15 * np.exp(-2j * np.pi * frequency * 0.3e-9) + 0.05,
                      0.6 * (1 - 0.2 * x) * np.exp(-2j * np.pi * frequency * 1.1e-9))


def band_sample(frequency=BAND):
    return gamma(electrode_impedance(frequency, sample=True))


def band_readings(actual, terms):
    return {name: measure(value, terms) for name, value in actual.items()}


def test_band_round_trip():
    terms = band_terms()
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    solved = error_terms(band_readings(actual, terms), actual)
    for name in ErrorTerms._fields:
        assert np.max(np.abs(getattr(solved, name) - getattr(terms, name))) < 1e-9
    corrected = correct(measure(band_sample(), terms), solved)
    assert corrected.shape == BAND.shape
    assert np.max(np.abs(corrected - band_sample())) < 1e-9


def test_forward_model_by_hand():
    terms = ErrorTerms(np.array([0.1]), np.array([0.5]), np.array([2.0]))
    # M = 0.1 + 2 * 0.4 / (1 - 0.5 * 0.4)
    assert measure(0.4, terms)[0] == pytest.approx(1.1)
    assert correct(1.1, terms)[0] == pytest.approx(0.4)


def test_scalar_is_one_point():
    actual = standards()
    solved = error_terms({name: reading(value) for name, value in actual.items()}, actual)
    assert solved.directivity.shape == (1,)
    assert abs(solved.reflection_tracking[0] - TRACKING) < 1e-9


def test_band_swapped_short_and_air_rejected():
    terms = band_terms()
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    measured = band_readings(actual, terms)
    measured["short"], measured["air"] = measured["air"], measured["short"]
    corrected = correct(measure(band_sample(), terms), error_terms(measured, actual))
    assert np.min(np.abs(corrected - band_sample())) > 0.1


@pytest.mark.parametrize("name", ["short", "air", "load"])
def test_band_missing_standard_fails(name):
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    measured = band_readings(actual, band_terms())
    del measured[name]
    with pytest.raises(ValueError, match=name):
        error_terms(measured, actual)
    del actual[name]
    with pytest.raises(ValueError, match=name):
        error_terms(band_readings(actual, band_terms()), actual)


@pytest.mark.parametrize("offset", [0.0, 1e-12])
def test_band_standards_too_close_fail(offset):
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    actual["load"] = actual["air"] + offset
    with pytest.raises(ValueError, match="too close"):
        error_terms(band_readings(actual, band_terms()), actual)


def test_band_lengths_differ_fail():
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    measured = band_readings(actual, band_terms())
    measured["load"] = measured["load"][:-1]
    with pytest.raises(ValueError):
        error_terms(measured, actual)


# ----------------------------------------------------------------------------
# Touchstone files
# ----------------------------------------------------------------------------

def test_touchstone_read_back_by_scikit_rf(tmp_path):
    path = tmp_path / "electrode.s1p"
    write_touchstone(path, BAND, band_sample(), "electrode with sample\nsecond line")
    text = path.read_text().splitlines()
    assert text[:3] == ["! electrode with sample", "! second line", "# Hz S RI R 50"]
    network = skrf.Network(str(path))
    assert np.allclose(network.f, BAND, rtol=1e-9, atol=0)
    assert np.max(np.abs(network.s[:, 0, 0] - band_sample())) < 1e-8
    assert np.allclose(network.z0, 50)
    frequency, reflection = read_touchstone(path)
    assert np.allclose(frequency, BAND, rtol=1e-9, atol=0)
    assert np.max(np.abs(reflection - band_sample())) < 1e-8


GARBLED = {"letters": "# Hz S RI R 50\n1e9 abc 0.2\n2e9 0.1 0.2\n",
           "short_row": "# Hz S RI R 50\n1e9 0.1 0.2\n2e9 0.1\n",
           "text": "not a network file\n"}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_touchstone_garbled_fails(tmp_path, name):
    path = tmp_path / "garbled.s1p"
    path.write_text(GARBLED[name])
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        with pytest.raises(Exception):
            skrf.Network(str(path))
    with pytest.raises(ValueError):
        read_touchstone(path)


@pytest.mark.parametrize("text", ["# Hz S RI R 50\n",
                                  "1e9 0.1 0.2\n2e9 0.1 0.2\n",
                                  "# GHz S MA R 50\n1 0.1 0.2\n",
                                  "# Hz S RI R 50\n2e9 0.1 0.2\n1e9 0.1 0.2\n"])
def test_own_reader_rejects_what_it_never_writes(tmp_path, text):
    path = tmp_path / "odd.s1p"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_touchstone(path)


def test_touchstone_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        skrf.Network(str(tmp_path / "missing.s1p"))
    with pytest.raises(FileNotFoundError):
        read_touchstone(tmp_path / "missing.s1p")


def test_touchstone_unequal_arrays_fail(tmp_path):
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "bad.s1p", BAND, band_sample()[:-1])


# ----------------------------------------------------------------------------
# Band correction script
# ----------------------------------------------------------------------------

def test_case_files_hold_the_band_terms():
    frequency, terms = read_raw_terms(BAND_RUN / "raw_terms.csv")
    assert np.allclose(frequency, BAND)
    for name in ErrorTerms._fields:
        assert np.max(np.abs(getattr(terms, name) - getattr(band_terms(), name))) < 1e-11
    assert read_switch_dc(BAND_RUN / "switch_dc.txt") == {"rfin_off_ohm": RFIN_OFF,
                                                          "rfin_on_ohm": RFIN_ON}


def test_correct_band_known_answer():
    corrected, true = correct_band(BAND, band_terms(), RFIN_OFF, RFIN_ON)
    assert np.allclose(true, band_sample())
    assert np.max(np.abs(corrected - true)) < 1e-9


def test_correct_band_true_switch_differs():
    # the correction still assumes the switch that the DC readings imply
    assumed_ohm = switch_resistance(RFIN_OFF, RFIN_ON)
    corrected, true = correct_band(BAND, band_terms(), RFIN_OFF, RFIN_ON,
                                   switch_ohm=assumed_ohm + 5)
    error = np.abs(corrected - true)
    assert 1e-3 < np.max(error) < 0.2
    assert error[-1] > error[0]


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "correct_band.py"), str(folder)],
                          capture_output=True, text=True)


def copy_run(tmp_path):
    for name in ("raw_terms.csv", "switch_dc.txt"):
        (tmp_path / name).write_text((BAND_RUN / name).read_text())
    return tmp_path


def test_script_writes_touchstone(tmp_path):
    result = run_script(copy_run(tmp_path))
    assert result.returncode == 0, result.stderr
    worst = float(result.stdout.split("worst_gamma_error = ")[1].split()[0])
    assert worst < 1e-6
    network = skrf.Network(str(tmp_path / "electrode.s1p"))
    assert np.allclose(network.f, BAND, rtol=1e-9, atol=0)
    assert np.max(np.abs(network.s[:, 0, 0] - band_sample())) < 1e-6


def test_script_true_switch_lines(tmp_path):
    copy_run(tmp_path)
    worst = {}
    nominal = round(SWITCH_DELTA_FARAD * 1e15, 1)
    for step_ff in (nominal, nominal + 10, nominal + 20):
        (tmp_path / "switch_dc.txt").write_text(
            f"rfin_off_ohm = {RFIN_OFF}\nrfin_on_ohm = {RFIN_ON}\nswitch_delta_ff = {step_ff}\n")
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        worst[step_ff] = float(result.stdout.split("worst_gamma_error = ")[1].split()[0])
        assert "worst_frequency_ghz = 2.0000" in result.stdout or step_ff == nominal
    assert worst[nominal] < 1e-6 < worst[nominal + 10] < worst[nominal + 20]


def write_admittance(folder, switch_ohm, step_farad, frequency=None):
    frequency = np.linspace(BAND[0], BAND[-1], 7) if frequency is None else frequency
    admittance = 1 / switch_ohm + 2j * np.pi * frequency * step_farad
    lines = ["frequency_hz,admittance_re,admittance_im"]
    lines += [f"{f:.12e},{y.real:.12e},{y.imag:.12e}" for f, y in zip(frequency, admittance)]
    (folder / "switch_admittance.csv").write_text("\n".join(lines) + "\n")


def test_script_reads_the_simulated_switch(tmp_path):
    copy_run(tmp_path)
    switch_ohm = switch_resistance(RFIN_OFF, RFIN_ON)

    # the switch that the correction assumes reads no error
    write_admittance(tmp_path, switch_ohm, SWITCH_DELTA_FARAD)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("worst_gamma_error = ")[1].split()[0]) < 1e-6

    # a step 10 fF smaller reads as the scalar path does
    write_admittance(tmp_path, switch_ohm, SWITCH_DELTA_FARAD + 10e-15)
    result = run_script(tmp_path)
    worst = float(result.stdout.split("worst_gamma_error = ")[1].split()[0])
    corrected, true = correct_band(BAND, band_terms(), RFIN_OFF, RFIN_ON,
                                   true_delta_farad=SWITCH_DELTA_FARAD + 10e-15)
    assert worst == pytest.approx(np.max(np.abs(corrected - true)), rel=1e-3)
    assert worst > 1e-4


@pytest.mark.parametrize("text", [
    "frequency_hz,admittance_re\n1e8,0.02\n2e9,0.02\n",
    "frequency_hz,admittance_re,admittance_im\n1e8,0.02,x\n2e9,0.02,0.0003\n",
    "frequency_hz,admittance_re,admittance_im\n2e9,0.02,0.0003\n1e8,0.02,0.0\n",
    "frequency_hz,admittance_re,admittance_im\n5e8,0.02,0.0\n2e9,0.02,0.0003\n"])
def test_script_garbled_switch_admittance_fails(tmp_path, text):
    copy_run(tmp_path)
    (tmp_path / "switch_admittance.csv").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "electrode.s1p").exists()


@pytest.mark.parametrize("name, text", [
    ("switch_dc.txt", "rfin_off_ohm = 76.5\nrfin_on_ohm = 38\nswitch_volts = 1\n"),
    ("raw_terms.csv", None),
    ("switch_dc.txt", None),
    ("raw_terms.csv", "frequency_hz,directivity_re\n1e8,0.1\n"),
    ("raw_terms.csv", "frequency_hz,directivity_re,directivity_im,source_match_re,"
                      "source_match_im,reflection_tracking_re,reflection_tracking_im\n"
                      "1e8,0.1,0.0,0.1,0.0,x,0.0\n"),
    ("raw_terms.csv", "frequency_hz,directivity_re,directivity_im,source_match_re,"
                      "source_match_im,reflection_tracking_re,reflection_tracking_im\n"),
    ("switch_dc.txt", "rfin_off_ohm = 76.5\n"),
    ("switch_dc.txt", "rfin_off_ohm = 76.5\nrfin_on_ohm = abc\n"),
    ("switch_dc.txt", "rfin_off_ohm = 76.5\nrfin_on_ohm = 38\nrfin_on_ohm = 39\n"),
    ("switch_dc.txt", "rfin_off_ohm = 38\nrfin_on_ohm = 76.5\n")])
def test_script_missing_or_garbled_input_fails(tmp_path, name, text):
    copy_run(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "electrode.s1p").exists()


# ----------------------------------------------------------------------------
# Shapes and finite readings
# ----------------------------------------------------------------------------

def test_band_reading_at_one_frequency_fails():
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    measured = band_readings(actual, band_terms())
    measured["air"] = measured["air"][3]
    with pytest.raises(ValueError, match="different frequencies"):
        error_terms(measured, actual)
    measured = band_readings(actual, band_terms())
    actual["short"] = -1.0
    with pytest.raises(ValueError, match="different frequencies"):
        error_terms(measured, actual)


def test_scalar_readings_with_one_point_arrays_solve():
    actual = {name: np.atleast_1d(value) for name, value in standards().items()}
    measured = {name: complex(reading(value[0])) for name, value in actual.items()}
    terms = error_terms(measured, actual)
    assert abs(terms.directivity[0] - E00) < 1e-9


@pytest.mark.parametrize("name", ["short", "air", "load"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_reading_names_standard(name, bad):
    actual = standard_reflections(BAND, RFIN_OFF, RFIN_ON)
    measured = band_readings(actual, band_terms())
    measured[name] = measured[name].copy()
    measured[name][2] = bad
    with pytest.raises(ValueError, match=f"{name}: non-finite raw reading"):
        error_terms(measured, actual)
    measured = band_readings(actual, band_terms())
    actual[name] = actual[name].copy()
    actual[name][-1] = bad
    with pytest.raises(ValueError, match=f"{name}: non-finite known reflection"):
        error_terms(measured, actual)
