# ============================================================================
# alive.py  Windows that a dead or rail-stuck block misses
# ============================================================================

import numpy as np

from savor.phasor import tone_phasor

# fundamental at each mixer gate below which the ring no longer switches
LO_SWING_MIN_V = 0.9

# IF common mode about vcm, on every mismatch seed; a rail-stuck amplifier
# sits 0.49 V or more away
IF_CM_WINDOW_V = 0.030


def final_value(time, signal, span):
    """Mean of the signal over the last span seconds of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays")
    tail = time >= time[-1] - span
    if tail.sum() < 2:
        raise ValueError("span shorter than two samples")
    value = signal[tail].mean()
    if not np.isfinite(value):
        raise ValueError("non-finite samples in the final span")
    return float(value)


def relative_window(centre, fraction):
    """Closed window of plus or minus fraction about centre."""
    spread = abs(centre) * fraction
    return (centre - spread, centre + spread)


def window_misses(values, windows):
    """Names whose value lies outside its closed (low, high) window, in window order."""
    misses = []
    for name, (low, high) in windows.items():
        if name not in values:
            raise ValueError(f"no value for {name}")
        value = values[name]
        if not (np.isfinite(value) and low <= value <= high):
            misses.append(name)
    return misses


def lo_swing(time, gates, frequency, start, stop):
    """Smallest fundamental amplitude over the mixer gate waveforms, in volts."""
    if not gates:
        raise ValueError("no gate waveform")
    return min(abs(tone_phasor(time, gate, frequency, start, stop, others=(2 * frequency,)))
               for gate in gates)
