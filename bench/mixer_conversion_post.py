#!/usr/bin/env python3
# ============================================================================
# mixer_conversion_post.py  Mixer conversion from a short transient
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata, tone_phasor  # noqa: E402

RF_HZ = 2.01e9
LO_HZ = 2.0e9
IF_HZ = RF_HZ - LO_HZ
# starts after the coupling capacitors have settled
WINDOW = (20e-9, 50e-9)


def if_amplitude(time, signal):
    """10 MHz amplitude from a window shorter than one IF period.

    Each LO period is averaged first, which removes the LO harmonics, and a
    constant and the IF tone are then fitted to the averages.
    """
    period = 1 / LO_HZ
    starts = np.arange(WINDOW[0], WINDOW[1] - period / 2, period)
    centres = starts + period / 2
    means = np.array([np.mean(signal[(time >= start) & (time < start + period)])
                      for start in starts])
    omega = 2 * np.pi * IF_HZ
    basis = np.column_stack([np.ones_like(centres), np.cos(omega * centres),
                             np.sin(omega * centres)])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    # the period average scales a tone by sinc(f T)
    return np.hypot(solution[1], solution[2]) / np.sinc(IF_HZ * period)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = read_wrdata(folder / "mixer_conversion.txt")
    time = run["time"]
    # The load nodes also carry the 1.99 GHz image that the ring sends back,
    # which a 30 ns window cannot part from 2.01 GHz, so the source is the
    # reference.
    source = tone_phasor(time, run["v(sourcep)"] - run["v(sourcen)"], RF_HZ, *WINDOW)
    output = if_amplitude(time, run["v(ifp)"] - run["v(ifn)"])
    print(f"rf_mv = {abs(source) * 1e3:.3f}")
    print(f"if_mv = {output * 1e3:.3f}")
    print(f"conversion_db = {20 * np.log10(output / abs(source)):.3f}")


if __name__ == "__main__":
    main()
