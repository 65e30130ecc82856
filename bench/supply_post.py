#!/usr/bin/env python3
# ============================================================================
# supply_post.py  Gain from the vdd pin to the differential IF, per tone
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402
from savor.rejection import tone_gains_db  # noqa: E402

TONES_HZ = (1e6, 2e6, 5e6, 10e6, 20e6)
WINDOW = (0.2e-6, 1.2e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = read_wrdata(folder / "supply_tones.txt")
    gains = tone_gains_db(run["time"], run["v(vdd)"], run["v(ifp)"] - run["v(ifn)"],
                          TONES_HZ, WINDOW)
    for tone, gain in zip(TONES_HZ, gains):
        print(f"gain_{tone / 1e6:g}mhz_db = {gain:.2f}")
    print(f"gain_db = {max(gains):.2f}")


if __name__ == "__main__":
    main()
