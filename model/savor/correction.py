# ============================================================================
# correction.py  One-port error terms and correction over frequency
# ============================================================================

from typing import NamedTuple

import numpy as np

from savor.standards import (SWITCH_DELTA_FARAD, electrode_impedance, gamma,
                             load_standard_gamma, switch_resistance)

STANDARDS = ("short", "air", "load")

# largest condition number of the three-standard system that is still solved
MAX_CONDITION = 1e8


class ErrorTerms(NamedTuple):
    directivity: np.ndarray
    source_match: np.ndarray
    reflection_tracking: np.ndarray


def _band(value):
    return np.atleast_1d(np.asarray(value, dtype=complex))


# ----------------------------------------------------------------------------
# Forward model and its inverse
# ----------------------------------------------------------------------------

def measure(reflection, terms):
    """Raw reading M = directivity + tracking G / (1 - source_match G)."""
    reflection = _band(reflection)
    return (terms.directivity + terms.reflection_tracking * reflection
            / (1 - terms.source_match * reflection))


def correct(reading, terms):
    """Reflection G that gives the raw reading M under the error terms."""
    offset = _band(reading) - terms.directivity
    return offset / (terms.reflection_tracking + terms.source_match * offset)


# ----------------------------------------------------------------------------
# Three-standard solution
# ----------------------------------------------------------------------------

def error_terms(measured, actual):
    """Solve the three error terms, frequency by frequency.

    measured and actual map each standard's name to its raw readings and its
    known reflections over the same frequencies. With delta = directivity *
    source_match - tracking, the model is linear in the unknowns:
    directivity + G M source_match - G delta = M.
    """
    missing = [name for name in STANDARDS
               if name not in measured or name not in actual]
    if missing:
        raise ValueError(f"missing standard: {', '.join(missing)}")

    readings = [_band(measured[name]) for name in STANDARDS]
    known = [_band(actual[name]) for name in STANDARDS]

    # A reading at one frequency must not be spread across a band, so shapes
    # are compared as given rather than broadcast.
    shapes = {value.shape for value in readings + known}
    if len(shapes) != 1:
        raise ValueError("standards cover different frequencies: shapes "
                         + ", ".join(f"{name} {reading.shape}/{value.shape}"
                                     for name, reading, value in zip(STANDARDS, readings, known)))
    for name, reading, value in zip(STANDARDS, readings, known):
        if not np.all(np.isfinite(reading)):
            raise ValueError(f"{name}: non-finite raw reading")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name}: non-finite known reflection")
    readings, known = np.array(readings), np.array(known)

    # one 3 x 3 system for each frequency
    matrix = np.stack([np.ones_like(known), known * readings, -known], axis=-1)
    matrix = np.moveaxis(matrix, 0, -2)
    # columns scaled to unit size first, so that the volt scale of the raw
    # readings does not enter the condition number
    scale = np.abs(matrix).max(axis=-2, keepdims=True)
    condition = np.linalg.cond(matrix / np.where(scale > 0, scale, 1))
    if not np.all(np.isfinite(condition)) or np.any(condition > MAX_CONDITION):
        worst = int(np.argmax(np.where(np.isfinite(condition), condition, np.inf)))
        raise ValueError(f"standards too close to solve (point {worst})")
    solution = np.linalg.solve(matrix, readings.T[..., None])[..., 0]

    directivity, source_match, delta = solution.T
    return ErrorTerms(directivity, source_match, directivity * source_match - delta)


def standard_reflections(frequency_hz, rfin_off_ohm, rfin_on_ohm,
                         switch_delta_farad=SWITCH_DELTA_FARAD):
    """Known reflections of the three standards, the load from the DC readings."""
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    switch_ohm = switch_resistance(rfin_off_ohm, rfin_on_ohm)
    return {"short": np.full(frequency_hz.shape, -1.0 + 0j),
            "air": gamma(electrode_impedance(frequency_hz)),
            "load": load_standard_gamma(frequency_hz, switch_ohm, switch_delta_farad)}


# ----------------------------------------------------------------------------
# Touchstone one-port files
# ----------------------------------------------------------------------------

TOUCHSTONE_OPTIONS = "# Hz S RI R 50"


def write_touchstone(path, frequency_hz, gamma_values, comment=""):
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    gamma_values = _band(gamma_values)
    if frequency_hz.ndim != 1 or frequency_hz.shape != gamma_values.shape:
        raise ValueError("frequency and reflection must be equal 1-D arrays")
    if frequency_hz.size == 0 or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("frequencies must rise")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(gamma_values))):
        raise ValueError("non-finite value")

    lines = [f"! {line}".rstrip() for line in comment.splitlines()]
    lines.append(TOUCHSTONE_OPTIONS)
    lines += [f"{f:.9e} {g.real: .9e} {g.imag: .9e}"
              for f, g in zip(frequency_hz, gamma_values)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_touchstone(path):
    """Frequency and reflection of a file that write_touchstone wrote."""
    options = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("!", 1)[0].strip()
            if not text:
                continue
            if text.startswith("#"):
                if options is not None or " ".join(text.split()).upper() != TOUCHSTONE_OPTIONS.upper():
                    raise ValueError(f"{path}:{number}: unexpected option line")
                options = text
                continue
            fields = text.split()
            if options is None or len(fields) != 3:
                raise ValueError(f"{path}:{number}: unparsed line")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed value") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite or unordered data")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
