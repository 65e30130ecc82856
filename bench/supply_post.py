#!/usr/bin/env python3
# ============================================================================
# supply_post.py  Gain from the vdd pin to the differential IF, per tone
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402
from savor.alive import IF_CM_WINDOW_V, LO_SWING_MIN_V, lo_swing, window_misses  # noqa: E402
from savor.rejection import tone_gains_db  # noqa: E402

TONES_HZ = (1e6, 2e6, 5e6, 10e6, 20e6)
WINDOW = (0.2e-6, 1.2e-6)
LO_HZ = 1.0e9


def supply_figures(run):
    """Gain per tone in dB, and the checks that the IF amplifier and the LO are alive."""
    gains = tone_gains_db(run["time"], run["v(vdd)"], run["v(ifp)"] - run["v(ifn)"],
                          TONES_HZ, WINDOW)
    window = (run["time"] >= WINDOW[0]) & (run["time"] <= WINDOW[1])
    if_cm = float(((run["v(ifp)"] + run["v(ifn)"]) / 2)[window].mean())
    vcm = float(run["v(xrx.vcm)"][window].mean())
    swing = lo_swing(run["time"], [run["v(xrx.lop)"], run["v(xrx.lon)"]], LO_HZ, *WINDOW)
    alive = {"if_cm_offset_v": if_cm - vcm, "lo_swing_v": swing}
    misses = window_misses(alive, {"if_cm_offset_v": (-IF_CM_WINDOW_V, IF_CM_WINDOW_V),
                                   "lo_swing_v": (LO_SWING_MIN_V, float("inf"))})
    return gains, alive, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains, alive, misses = supply_figures(read_wrdata(folder / "supply_tones.txt"))
    for tone, gain in zip(TONES_HZ, gains):
        print(f"gain_{tone / 1e6:g}mhz_db = {gain:.2f}")
    for name, value in alive.items():
        print(f"{name} = {value:.4f}")
    # an IF stuck at a rail or a stopped LO rejects the supply well, so the
    # reading is no figure then
    if misses:
        sys.exit("outside the live window: " + ", ".join(misses))
    print(f"gain_db = {max(gains):.2f}")


if __name__ == "__main__":
    main()
