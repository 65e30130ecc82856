# ============================================================================
# compression.py  Incident power and 1 dB compression point
# ============================================================================

import numpy as np

Z0 = 50.0


def incident_dbm(port_volt, port_amp, z0=Z0):
    """Incident power from the port voltage and current phasors (peak)."""
    wave = (port_volt + z0 * port_amp) / 2
    return 10 * np.log10(abs(wave) ** 2 / (2 * z0) * 1e3)


def compression_point(points, drop_db=1.0):
    """Incident level where gain has fallen drop_db below its small-signal value.

    points are (incident dBm, output amplitude). The lowest level sets the
    small-signal gain. Returns (level, True) interpolated on the first
    crossing, or (top level, False) when the sweep never compresses.
    """
    ordered = sorted(points)
    levels = np.array([level for level, _ in ordered])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("incident levels must be distinct")
    outputs = np.array([output for _, output in ordered])
    if np.any(outputs <= 0):
        raise ValueError("output amplitudes must be positive")
    gain_db = 20 * np.log10(outputs) - levels
    drop = gain_db[0] - gain_db
    for index in range(1, len(levels)):
        if drop[index] >= drop_db:
            share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1]), True
    return levels[-1], False
