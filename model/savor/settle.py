# ============================================================================
# settle.py  Settling time of a sampled waveform after an event
# ============================================================================

import numpy as np


def settle_time(time, signal, event, smooth, tolerance=0.01, floor=1e-3):
    """Time from event until the smoothed signal stays within tolerance of its end value.

    The signal is averaged over a sliding window of length smooth, which
    removes LO-rate ripple. The end value is the mean over the last smooth
    seconds, and the band is tolerance times its magnitude, at least floor
    volts. A signal still outside the band within the last 10% of the record
    has not settled, and the whole span after the event is returned.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("time and signal must be equal arrays of 16 samples or more")
    if not time[0] <= event < time[-1]:
        raise ValueError("event outside the record")
    step = np.median(np.diff(time))
    width = max(1, int(round(smooth / step)))
    kernel = np.ones(width) / width
    smoothed = np.convolve(signal, kernel, mode="valid")
    centres = time[width - 1:]
    final = smoothed[centres >= time[-1] - smooth].mean()
    band = max(tolerance * abs(final), floor)
    outside = (np.abs(smoothed - final) > band) & (centres >= event)
    if not outside.any():
        return 0.0
    last = centres[outside][-1]
    if last > time[-1] - 0.1 * (time[-1] - event):
        return time[-1] - event
    return last - event
