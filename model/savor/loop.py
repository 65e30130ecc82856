# ============================================================================
# loop.py  Loop gain from a double injection and its phase margin
# ============================================================================

import numpy as np


def double_injection(voltage_return, voltage_forward, current_probe):
    """Return ratio from a series voltage and a shunt current injection.

    Voltage run: voltage_return and voltage_forward are the node voltages on
    the amplifier and feedback sides of the series source. Current run:
    current_probe is the current into the series source's feedback-side
    terminal, with a unit current injected on the amplifier side.
    """
    voltage_ratio = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    current_probe = np.asarray(current_probe)
    current_ratio = -(1 + current_probe) / current_probe
    return ((voltage_ratio * current_ratio - 1)
            / (voltage_ratio + current_ratio + 2))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|.

    The phase is counted from the DC side, so a loop whose DC return ratio
    is negative (positive feedback) starts at -180 degrees and gets a margin
    of zero or less. A loop that is below unity at the lowest frequency has
    no gain to judge, which in a feedback amplifier means a dead or latched
    stage, and raises an error.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through two points or more")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] < 0:
        raise ValueError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    below = np.nonzero(magnitude_db < 0)[0]
    if below.size == 0:
        raise ValueError("loop gain stays above unity over the sweep")
    index = below[0]
    share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
    log_frequency = np.log10(frequency)
    crossing = log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1])
    phase_at = np.interp(crossing, log_frequency[index - 1:index + 1], phase[index - 1:index + 1])
    return 180.0 + phase_at
