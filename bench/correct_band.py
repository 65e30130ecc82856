#!/usr/bin/env python3
# ============================================================================
# correct_band.py  Corrected electrode reflection across the band
# ============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import (ErrorTerms, correct, electrode_impedance, error_terms,  # noqa: E402
                   gamma, load_standard_gamma, measure, standard_reflections,
                   switch_resistance, write_touchstone)
from savor.correction import STANDARDS  # noqa: E402
from savor.phasor import numeric_table  # noqa: E402
from savor.standards import SWITCH_DELTA_FARAD  # noqa: E402

TERMS = ("directivity", "source_match", "reflection_tracking")
TERM_COLUMNS = ["frequency_hz"] + [f"{term}_{part}" for term in TERMS for part in ("re", "im")]
DC_NAMES = ("rfin_off_ohm", "rfin_on_ohm")

# optional lines describing the true switch, when the run knows it
TRUE_SWITCH_NAMES = ("switch_ohm", "switch_delta_ff")

# optional file: admittance that the switch adds at the port when on
ADMITTANCE_FILE = "switch_admittance.csv"
ADMITTANCE_COLUMNS = ("frequency_hz", "admittance_re", "admittance_im")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_raw_terms(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        missing = [name for name in TERM_COLUMNS if name not in header]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        rows = [row for row in reader if any(field.strip() for field in row)]
    data = numeric_table(path, header, rows)

    column = {name: data[:, header.index(name)] for name in TERM_COLUMNS}
    frequency_hz = column["frequency_hz"]
    if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rise")
    terms = ErrorTerms(*[column[f"{term}_re"] + 1j * column[f"{term}_im"] for term in TERMS])
    return frequency_hz, terms


def read_switch_admittance(path, frequency_hz):
    """Admittance that the switch adds when on, at the given frequencies."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        if header != list(ADMITTANCE_COLUMNS):
            raise ValueError(f"{path}: columns must be {', '.join(ADMITTANCE_COLUMNS)}")
        rows = [row for row in reader if any(field.strip() for field in row)]
    data = numeric_table(path, header, rows)
    if data.shape[0] < 2:
        raise ValueError(f"{path}: need at least two rows")
    frequency, real, imag = data.T
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    if frequency[0] > frequency_hz.min() * (1 + 1e-9) or frequency[-1] < frequency_hz.max() * (1 - 1e-9):
        raise ValueError(f"{path}: does not cover the raw terms' band")
    return np.interp(frequency_hz, frequency, real) + 1j * np.interp(frequency_hz, frequency, imag)


def read_switch_dc(path):
    """The two DC readings at rfin, and the true switch if given."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        found = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not found or found[1] not in DC_NAMES + TRUE_SWITCH_NAMES or found[1] in values:
            raise ValueError(f"{path}:{number}: unexpected line '{text}'")
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed value '{found[2]}'") from None
        if not np.isfinite(values[found[1]]):
            raise ValueError(f"{path}:{number}: non-finite value")
    missing = [name for name in DC_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Correction across the band
# ----------------------------------------------------------------------------

def correct_band(frequency_hz, raw_terms, rfin_off_ohm, rfin_on_ohm,
                 switch_ohm=None, true_delta_farad=SWITCH_DELTA_FARAD,
                 switch_admittance=None):
    """Corrected and true reflection of the electrode with sample.

    The raw readings come from the forward model with the true standards. The
    correction knows the load standard only as a chip does, from the two DC
    readings and the typical capacitance step. switch_ohm and
    true_delta_farad describe the true switch (by default, what the readings
    imply), unless switch_admittance gives the admittance that the switch
    adds at the port when on, over frequency.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    assumed = standard_reflections(frequency_hz, rfin_off_ohm, rfin_on_ohm)
    if switch_admittance is not None:
        admittance = 1 / electrode_impedance(frequency_hz) + np.asarray(switch_admittance)
        true_load = gamma(1 / admittance)
    else:
        if switch_ohm is None:
            switch_ohm = switch_resistance(rfin_off_ohm, rfin_on_ohm)
        true_load = load_standard_gamma(frequency_hz, switch_ohm, true_delta_farad)
    true = dict(assumed, load=true_load)

    readings = {name: measure(true[name], raw_terms) for name in STANDARDS}
    sample = gamma(electrode_impedance(frequency_hz, sample=True))
    corrected = correct(measure(sample, raw_terms), error_terms(readings, assumed))
    return corrected, sample


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder with raw_terms.csv and switch_dc.txt")
    parser.add_argument("--true-delta-ff", type=float,
                        help="capacitance step of the true switch, over switch_dc.txt")
    arguments = parser.parse_args(argv)

    frequency_hz, raw_terms = read_raw_terms(arguments.run / "raw_terms.csv")
    readings = read_switch_dc(arguments.run / "switch_dc.txt")
    true_delta_ff = arguments.true_delta_ff
    if true_delta_ff is None:
        true_delta_ff = readings.get("switch_delta_ff", SWITCH_DELTA_FARAD * 1e15)
    switch_admittance = None
    if (arguments.run / ADMITTANCE_FILE).exists() and arguments.true_delta_ff is None:
        switch_admittance = read_switch_admittance(arguments.run / ADMITTANCE_FILE, frequency_hz)
    corrected, true = correct_band(frequency_hz, raw_terms, readings["rfin_off_ohm"],
                                   readings["rfin_on_ohm"], readings.get("switch_ohm"),
                                   true_delta_ff * 1e-15, switch_admittance)

    comment = (f"SAVOR electrode with sample, corrected by short, air and load\n"
               f"run {arguments.run.name}, rfin {readings['rfin_off_ohm']:.4f} ohm off, "
               f"{readings['rfin_on_ohm']:.4f} ohm on")
    write_touchstone(arguments.run / "electrode.s1p", frequency_hz, corrected, comment)

    error = np.abs(corrected - true)
    worst = int(np.argmax(error))
    print(f"worst_gamma_error = {error[worst]:.3e}")
    print(f"worst_frequency_ghz = {frequency_hz[worst] / 1e9:.4f}")


if __name__ == "__main__":
    main()
