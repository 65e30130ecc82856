#!/usr/bin/env python3
# ============================================================================
# noise_post.py  Noise estimate referred to the test port
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from chain_post import WINDOW, if_phasor  # noqa: E402
from savor import read_wrdata, tone_phasor  # noqa: E402

BOLTZMANN = 1.380649e-23
Z0 = 50.0
IF_HZ = 10e6
LO_HZ = 2e9
RF_HZ = LO_HZ + IF_HZ

# a switching mixer passes its fundamental, 2/pi of its static gain
FUNDAMENTAL = 2 / np.pi

STATES = ("parked", "crossed")
FILES = {"gain_if": "noise_gain_if.txt",
         "gain_rf": "noise_gain_rf.txt",
         "if_parked": "noise_if_parked.txt",
         "if_crossed": "noise_if_crossed.txt",
         "rf_parked": "noise_rf_parked.txt",
         "rf_crossed": "noise_rf_crossed.txt",
         "check": "noise_check.txt",
         "check_op": "noise_check_op.txt",
         "conversion": "noise_conversion.txt"}


def at(data, name, frequency, tolerance=1e-3):
    """Value of one column at the sample nearest to a frequency."""
    scale = np.asarray(data["frequency"], dtype=float).real
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > tolerance * frequency:
        raise ValueError(f"no sample near {frequency:.4g} Hz")
    if name not in data:
        raise ValueError(f"no column {name}")
    return data[name][index]


def noise_estimate(data, temperature_c):
    """Input-referred noise estimate at the port from the bench's readings.

    data maps the keys of FILES to the columns of each file. Densities are
    rms volts per root hertz and gains are magnitudes. The IF noise is
    referred to the port by the conversion gain of the transient. The buffer
    noise at both sidebands is referred by the parked gain to the same node,
    because the parked mixer loads the buffer with its IF capacitor and so
    shrinks signal and noise there alike.
    """
    missing = [key for key in FILES if key not in data]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")

    # poly resistor noise against 4kTR
    check_ohm = float(np.real(data["check_op"]["check_ohm"][0]))
    thermal = np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * check_ohm)
    resistor_ratio = abs(at(data["check"], "onoise_spectrum", IF_HZ)) / thermal
    if not 0.9 < resistor_ratio < 1.1:
        raise ValueError(f"poly resistor noise is {resistor_ratio:.3f} of 4kTR")

    # IF output density, mean power over the two mixer states
    if_power = np.mean([abs(at(data[f"if_{state}"], "onoise_spectrum", IF_HZ)) ** 2
                        for state in STATES])

    # parked gains: buffer to IF at the IF, port wave to buffer at the RF
    static_gain = np.mean([abs(at(data["gain_if"], f"if_{state}", IF_HZ)
                               / at(data["gain_if"], f"buffer_{state}", IF_HZ))
                           for state in STATES])
    rf_gain = np.mean([abs(at(data["gain_rf"], f"buffer_{state}", RF_HZ)
                           / at(data["gain_rf"], f"wave_{state}", RF_HZ))
                       for state in STATES])
    parked_gain = rf_gain * FUNDAMENTAL * static_gain

    # buffer output noise on both sidebands, referred to the port
    rf_power = sum(np.mean([abs(at(data[f"rf_{state}"], "onoise_spectrum", frequency)) ** 2
                            for state in STATES])
                   for frequency in (LO_HZ - IF_HZ, LO_HZ + IF_HZ))
    rf_input_power = rf_power / rf_gain ** 2

    # conversion gain from the transient, as the chain measures it
    run = data["conversion"]
    port = run["v(port)"] - run["v(vss)"]
    port_volt = tone_phasor(run["time"], port, RF_HZ, *WINDOW, others=(LO_HZ,))
    port_amp = tone_phasor(run["time"], run["vshort#branch"], RF_HZ, *WINDOW, others=(LO_HZ,))
    incident = abs(port_volt + Z0 * port_amp) / 2
    if not incident > 0:
        raise ValueError("no incident wave in the conversion run")
    conversion_gain = abs(if_phasor(run, RF_HZ, LO_HZ)) / incident

    input_power = if_power / conversion_gain ** 2 + rf_input_power
    input_watt = input_power / Z0
    return {"noise_estimate_resistor_ratio": resistor_ratio,
            "noise_estimate_gain_db": 20 * np.log10(conversion_gain),
            "noise_estimate_parked_gain_db": 20 * np.log10(parked_gain),
            "noise_estimate_if_nv_hz": np.sqrt(if_power) * 1e9,
            "noise_estimate_rf_share": rf_input_power / input_power,
            "noise_estimate_nv_hz": np.sqrt(input_power) * 1e9,
            "noise_estimate_dbm_hz": 10 * np.log10(input_watt * 1e3),
            "noise_figure_estimate_db": 10 * np.log10(input_watt / (BOLTZMANN * 290))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = {key: read_wrdata(folder / name) for key, name in FILES.items()}
    figures = noise_estimate(data, float(os.environ["SIGNOFF_TEMP"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
