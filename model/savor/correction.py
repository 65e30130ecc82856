# ============================================================================
# correction.py  One-port error terms from three known standards
# ============================================================================

import numpy as np

STANDARDS = ("short", "air", "load")


def error_terms(measured, actual):
    """Directivity e00, source match e11 and delta = e00 e11 - e01 e10.

    measured and actual map each standard's name to its raw reading and its
    known reflection. The model is M = e00 + e01 e10 G / (1 - e11 G), which
    is linear in the three unknowns: e00 + G M e11 - G delta = M.
    """
    missing = [name for name in STANDARDS
               if name not in measured or name not in actual]
    if missing:
        raise ValueError(f"missing standard: {', '.join(missing)}")
    readings = np.array([measured[name] for name in STANDARDS], dtype=complex)
    known = np.array([actual[name] for name in STANDARDS], dtype=complex)
    matrix = np.column_stack([np.ones(3), known * readings, -known])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 3:
        raise ValueError("standards are not distinct enough to solve")
    e00, e11, delta = np.linalg.solve(matrix, readings)
    return e00, e11, delta


def correct(reading, terms):
    e00, e11, delta = terms
    return (reading - e00) / (reading * e11 - delta)
