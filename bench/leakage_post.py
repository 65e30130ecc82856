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

LO_HZ = 2.0e9
WINDOW = (50e-9, 150e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = read_wrdata(folder / "leakage_port.txt")
    volt = tone_phasor(run["time"], run["v(port)"], LO_HZ, *WINDOW, others=(2 * LO_HZ,))
    power_w = abs(volt) ** 2 / (2 * 50)
    print(f"lo_dbm = {10 * np.log10(power_w * 1e3):.2f}")


if __name__ == "__main__":
    main()
