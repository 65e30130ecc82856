#!/usr/bin/env python3
# ============================================================================
# chain_post.py  Gain, power and corrected reflection from the chain
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import (correct, electrode_impedance, error_terms, gamma,  # noqa: E402
                   load_standard_gamma, read_wrdata, switch_resistance,
                   tone_phasor)
from savor.standards import SWITCH_DELTA_FARAD  # noqa: E402

RF_HZ = 2.01e9
LO_HZ = 2.0e9
IF_HZ = RF_HZ - LO_HZ
WINDOW = (100e-9, 300e-9)


def logged_value(log_text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"chain_post: expected one '{name}' line in run.log")
    return float(found[0])


def if_phasor(run):
    return tone_phasor(run["time"], run["v(ifp)"] - run["v(ifn)"], IF_HZ, *WINDOW)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply_volt = float(os.environ["SIGNOFF_VDD"])
    log_text = (folder / "run.log").read_text()
    runs = {name: read_wrdata(folder / f"chain_{name}.txt")
            for name in ("short", "air", "load", "sample")}

    # incident wave at the shorted port
    short = runs["short"]
    port_volt = tone_phasor(short["time"], short["v(port)"], RF_HZ, *WINDOW, others=(LO_HZ,))
    port_amp = tone_phasor(short["time"], short["vshort#branch"], RF_HZ, *WINDOW, others=(LO_HZ,))
    incident = (port_volt + 50 * port_amp) / 2
    readings = {name: if_phasor(run) for name, run in runs.items()}
    gain_db = 20 * np.log10(abs(readings["short"]) / abs(incident))

    # supply power over the window
    inside = (short["time"] >= WINDOW[0]) & (short["time"] <= WINDOW[1])
    power_mw = -np.mean(short["vsupply#branch"][inside]) * supply_volt * 1e3

    # load standard from the two DC readings at rfin
    switch_ohm = switch_resistance(logged_value(log_text, "rfin_off_ohm"),
                                   logged_value(log_text, "rfin_on_ohm"))
    actual = {"short": -1.0,
              "air": gamma(electrode_impedance(RF_HZ)),
              "load": load_standard_gamma(RF_HZ, switch_ohm, SWITCH_DELTA_FARAD)}
    terms = error_terms(readings, actual)
    measured = correct(readings["sample"], terms)
    true = gamma(electrode_impedance(RF_HZ, sample=True))

    incident_dbm = 10 * np.log10(abs(incident) ** 2 / (2 * 50) * 1e3)
    print(f"incident_dbm = {incident_dbm:.3f}")
    print(f"switch_ohm = {switch_ohm:.3f}")
    print(f"gamma_sample_re = {measured.real:.5f}")
    print(f"gamma_sample_im = {measured.imag:.5f}")
    print(f"gamma_true_re = {true.real:.5f}")
    print(f"gamma_true_im = {true.imag:.5f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"gamma_error = {abs(measured - true):.5f}")
    print(f"power_mw = {power_mw:.3f}")


if __name__ == "__main__":
    main()
