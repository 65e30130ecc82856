# ============================================================================
# rejection.py  Gain from supply tones to an output
# ============================================================================

import numpy as np

from savor.phasor import tone_phasor


def tone_gains_db(time, supply, output, tones, window):
    """Output over supply amplitude at each tone, fitted jointly, in dB."""
    gains = []
    for tone in tones:
        others = tuple(other for other in tones if other != tone)
        source = tone_phasor(time, supply, tone, *window, others=others)
        response = tone_phasor(time, output, tone, *window, others=others)
        if abs(source) == 0:
            raise ValueError(f"no supply tone at {tone:g} Hz")
        gains.append(20 * np.log10(abs(response) / abs(source)))
    return gains
