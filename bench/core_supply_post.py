#!/usr/bin/env python3
# ============================================================================
# core_supply_post.py  Peak of the core supply impedance in the band
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402

BAND = (0.1e9, 2.01e9)


def supply_peak(frequency, impedance, band=BAND):
    """Largest impedance in the band, ohm, and its frequency, GHz."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise ValueError(f"{inside.sum()} points in the band")
    if not np.all(np.isfinite(impedance[inside])) or np.any(impedance[inside] <= 0):
        raise ValueError("impedance must be finite and positive")
    index = np.argmax(impedance[inside])
    return impedance[inside][index], frequency[inside][index] / 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = read_wrdata(folder / "core_supply.txt")
    peak_ohm, peak_ghz = supply_peak(run["frequency"], run["impedance"])
    print(f"peak_ohm = {peak_ohm:.3f}")
    print(f"peak_ghz = {peak_ghz:.4f}")


if __name__ == "__main__":
    main()
