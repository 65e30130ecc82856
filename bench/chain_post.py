#!/usr/bin/env python3
# ============================================================================
# chain_post.py  Gain, power and corrected reflection from the chain
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import (correct, electrode_impedance, error_terms, gamma,  # noqa: E402
                   read_wrdata, standard_reflections, switch_resistance,
                   tone_phasor)
from savor.standards import SWITCH_DELTA_FARAD  # noqa: E402

WINDOW = (100e-9, 300e-9)


def logged_value(log_text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"chain_post: expected one '{name}' line in run.log")
    return float(found[0])


def if_phasor(run, rf_hz, lo_hz):
    return tone_phasor(run["time"], run["v(ifp)"] - run["v(ifn)"], rf_hz - lo_hz, *WINDOW,
                       others=(lo_hz, rf_hz))


def incident_wave(run, rf_hz, lo_hz):
    """Incident wave phasor at the shorted port, from its voltage and current."""
    # the short is on the chip's vss, so the port voltage is taken there
    port = run["v(port)"] - run["v(vss)"]
    port_volt = tone_phasor(run["time"], port, rf_hz, *WINDOW, others=(lo_hz,))
    port_amp = tone_phasor(run["time"], run["vshort#branch"], rf_hz, *WINDOW, others=(lo_hz,))
    return (port_volt + 50 * port_amp) / 2


def chain_figures(runs, rfin_off_ohm, rfin_on_ohm, supply_volt, rf_hz, lo_hz,
                  switch_delta_farad=SWITCH_DELTA_FARAD):
    """Gain, power and corrected reflection from the four chain runs."""
    if not 0 < lo_hz < rf_hz:
        raise ValueError("need 0 < LO < RF")

    short = runs["short"]
    incident = incident_wave(short, rf_hz, lo_hz)
    readings = {name: if_phasor(run, rf_hz, lo_hz) for name, run in runs.items()}

    # supply power over the window
    inside = (short["time"] >= WINDOW[0]) & (short["time"] <= WINDOW[1])
    power_mw = -np.mean(short["vsupply#branch"][inside]) * supply_volt * 1e3

    # load standard from the two DC readings at rfin
    switch_ohm = switch_resistance(rfin_off_ohm, rfin_on_ohm)
    actual = standard_reflections(rf_hz, rfin_off_ohm, rfin_on_ohm, switch_delta_farad)
    measured = correct(readings["sample"], error_terms(readings, actual)).item()
    true = gamma(electrode_impedance(rf_hz, sample=True))

    return {"incident_dbm": 10 * np.log10(abs(incident) ** 2 / (2 * 50) * 1e3),
            "switch_ohm": switch_ohm,
            "gamma_sample_re": measured.real,
            "gamma_sample_im": measured.imag,
            "gamma_true_re": true.real,
            "gamma_true_im": true.imag,
            "gain_db": 20 * np.log10(abs(readings["short"]) / abs(incident)),
            "gamma_error": abs(measured - true),
            "power_mw": power_mw}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rf-hz", type=float, default=2.01e9)
    parser.add_argument("--lo-hz", type=float, default=2.0e9)
    parser.add_argument("--switch-delta-ff", type=float, default=SWITCH_DELTA_FARAD * 1e15)
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log_text = (folder / "run.log").read_text()
    runs = {name: read_wrdata(folder / f"chain_{name}.txt")
            for name in ("short", "air", "load", "sample")}
    figures = chain_figures(runs, logged_value(log_text, "rfin_off_ohm"),
                            logged_value(log_text, "rfin_on_ohm"),
                            float(os.environ["SIGNOFF_VDD"]),
                            arguments.rf_hz, arguments.lo_hz,
                            arguments.switch_delta_ff * 1e-15)
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
