# ============================================================================
# test_noise_post.py  Noise estimate post on synthetic readings
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noise_post import BOLTZMANN, FILES, noise_estimate

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURE = 27.0
IF_BAND = np.array([9.9e6, 10e6, 10.1e6])
RF_BAND = np.array([1.99e9, 2.0e9, 2.01e9])


def conversion_run(gain, incident=0.02):
    time = np.arange(0, 300e-9, 20e-12)
    rf, lo = 2.01e9, 2.0e9
    differential = np.real(gain * incident * np.exp(2j * np.pi * (rf - lo) * time))
    differential = differential + 0.01 * np.cos(2 * np.pi * lo * time)
    # a short on the bouncing chip vss: no port voltage against it, and the
    # current carries twice the wave
    ground = 0.01 * np.cos(2 * np.pi * rf * time + 0.4)
    return {"time": time,
            "v(ifp)": 0.5 + differential / 2,
            "v(ifn)": 0.5 - differential / 2,
            "v(port)": ground,
            "v(vss)": ground,
            "vshort#branch": np.real(2 * incident / 50 * np.exp(2j * np.pi * rf * time))}


def readings(if_parked=100e-9, if_crossed=120e-9, rf_density=2e-9, conversion_gain=5.0,
             resistor_scale=1.0):
    ones = np.ones(3)
    thermal = np.sqrt(4 * BOLTZMANN * (TEMPERATURE + 273.15) * 400.0)
    return {
        "check_op": {"vdd": np.array([1.8]), "check_ohm": np.array([400.0])},
        "check": {"frequency": IF_BAND, "onoise_spectrum": resistor_scale * thermal * ones},
        "gain_if": {"frequency": IF_BAND,
                    "buffer_parked": 0.1 * ones + 0j, "if_parked": 1.0 * ones + 0j,
                    "buffer_crossed": 0.1 * ones + 0j, "if_crossed": -1.0 * ones + 0j},
        "gain_rf": {"frequency": RF_BAND,
                    "wave_parked": 0.25j * ones, "buffer_parked": 0.125 * ones + 0j,
                    "wave_crossed": 0.25j * ones, "buffer_crossed": -0.125 * ones + 0j},
        "if_parked": {"frequency": IF_BAND, "onoise_spectrum": if_parked * ones},
        "if_crossed": {"frequency": IF_BAND, "onoise_spectrum": if_crossed * ones},
        "rf_parked": {"frequency": RF_BAND, "onoise_spectrum": rf_density * ones},
        "rf_crossed": {"frequency": RF_BAND, "onoise_spectrum": rf_density * ones},
        "conversion": conversion_run(conversion_gain)}


def test_known_answer():
    figures = noise_estimate(readings(), TEMPERATURE)
    # IF: mean of 1e-14 and 1.44e-14 over a gain of 5; RF: two sidebands of
    # 4e-18 over a gain of 0.5
    input_power = 1.22e-14 / 25 + 8e-18 / 0.25
    assert figures["noise_estimate_nv_hz"] == pytest.approx(np.sqrt(input_power) * 1e9, rel=1e-4)
    assert figures["noise_estimate_dbm_hz"] == pytest.approx(
        10 * np.log10(input_power / 50 * 1e3), abs=1e-3)
    assert figures["noise_figure_estimate_db"] == pytest.approx(
        10 * np.log10(input_power / 50 / (BOLTZMANN * 290)), abs=1e-3)
    assert figures["noise_estimate_gain_db"] == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert figures["noise_estimate_parked_gain_db"] == pytest.approx(
        20 * np.log10(0.5 * 2 / np.pi * 10), abs=1e-6)
    assert figures["noise_estimate_if_nv_hz"] == pytest.approx(np.sqrt(1.22e-14) * 1e9)
    assert figures["noise_estimate_rf_share"] == pytest.approx(3.2e-17 / input_power)
    assert figures["noise_estimate_resistor_ratio"] == pytest.approx(1.0)


def test_states_in_either_order():
    forward = noise_estimate(readings(100e-9, 120e-9), TEMPERATURE)
    backward = noise_estimate(readings(120e-9, 100e-9), TEMPERATURE)
    assert forward == pytest.approx(backward)


def test_gain_halved_quadruples_if_share():
    full = noise_estimate(readings(rf_density=0.0), TEMPERATURE)
    half = noise_estimate(readings(rf_density=0.0, conversion_gain=2.5), TEMPERATURE)
    assert half["noise_estimate_nv_hz"] == pytest.approx(2 * full["noise_estimate_nv_hz"], rel=1e-4)
    assert half["noise_estimate_gain_db"] == pytest.approx(full["noise_estimate_gain_db"] - 6.0206,
                                                           abs=1e-3)


def test_silent_resistors_fail():
    with pytest.raises(ValueError, match="poly"):
        noise_estimate(readings(resistor_scale=0.0), TEMPERATURE)
    with pytest.raises(ValueError, match="poly"):
        noise_estimate(readings(resistor_scale=0.5), TEMPERATURE)


def test_missing_reading_fails():
    data = readings()
    del data["rf_crossed"]
    with pytest.raises(ValueError, match="rf_crossed"):
        noise_estimate(data, TEMPERATURE)


def test_wrong_band_fails():
    data = readings()
    data["if_parked"]["frequency"] = IF_BAND * 2
    with pytest.raises(ValueError):
        noise_estimate(data, TEMPERATURE)


# ----------------------------------------------------------------------------
# Script on files
# ----------------------------------------------------------------------------

def write_wrdata(path, columns):
    names, values = [], []
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            values += [value.real, value.imag]
        else:
            names.append(name)
            values.append(value)
    rows = np.column_stack(values)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def write_run(folder):
    data = readings()
    for key, name in FILES.items():
        columns = dict(data[key])
        scale = "time" if key == "conversion" else ("vdd" if key == "check_op" else "frequency")
        columns = {scale: columns.pop(scale), **columns}
        write_wrdata(folder / name, columns)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(TEMPERATURE))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "noise_post.py")],
                          capture_output=True, text=True, env=environment)


def test_script_prints_estimate(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert "noise_estimate_dbm_hz" in names
    assert all("estimate" in name for name in names)


@pytest.mark.parametrize("key", ["if_parked", "conversion", "check_op"])
def test_script_missing_file_fails(tmp_path, key):
    write_run(tmp_path)
    (tmp_path / FILES[key]).unlink()
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("key", ["rf_crossed", "gain_if"])
def test_script_garbled_file_fails(tmp_path, key):
    write_run(tmp_path)
    path = tmp_path / FILES[key]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + ["1.0e7 nan?"]) + "\n")
    assert run_post(tmp_path).returncode != 0
