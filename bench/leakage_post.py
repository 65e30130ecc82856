#!/usr/bin/env python3
# ============================================================================
# leakage_post.py  LO power delivered to 50 ohm at the test port
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata, tone_phasor  # noqa: E402
from savor.alive import LO_SWING_MIN_V, lo_swing  # noqa: E402

LO_HZ = 2.0e9
# after the LO driver's input bias has settled (50 to 60 ns)
WINDOW = (60e-9, 160e-9)


def leakage_figures(run):
    """LO power at the port, dBm, and the weaker gate's LO fundamental, V."""
    port = run["v(port)"] - run["v(vss)"]
    volt = tone_phasor(run["time"], port, LO_HZ, *WINDOW, others=(2 * LO_HZ,))
    power_w = abs(volt) ** 2 / (2 * 50)
    swing = lo_swing(run["time"], [run["v(xrx.lop)"], run["v(xrx.lon)"]], LO_HZ, *WINDOW)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power_w * 1e3), swing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lo_dbm, swing = leakage_figures(read_wrdata(folder / "leakage_port.txt"))
    print(f"lo_swing_v = {swing:.3f}")
    # a driver that stops toggling leaks nothing, so its reading is no figure
    if swing < LO_SWING_MIN_V:
        sys.exit(f"LO at the mixer gates {swing:.3f} V, below {LO_SWING_MIN_V} V")
    print(f"lo_dbm = {lo_dbm:.2f}")


if __name__ == "__main__":
    main()
