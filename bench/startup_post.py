#!/usr/bin/env python3
# ============================================================================
# startup_post.py  Settling of bias and IF common mode per start-up case
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402
from savor.settle import settle_time  # noqa: E402

# case: file, time of the event that settling is counted from
CASES = {"fast": ("startup_fast.txt", 1e-6),
         "late_lo": ("startup_late_lo.txt", 6e-6),
         "slow": ("startup_slow.txt", 100e-6)}
SMOOTH = 20e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for case, (name, event) in CASES.items():
        run = read_wrdata(folder / name)
        signals = {"vcm": run["v(xrx.vcm)"],
                   "ibuf": run["v(xrx.ibuf)"],
                   "iif": run["v(xrx.iif)"],
                   "if_cm": (run["v(ifp)"] + run["v(ifn)"]) / 2}
        times = {label: settle_time(run["time"], signal, event, smooth=SMOOTH)
                 for label, signal in signals.items()}
        for label, seconds in times.items():
            print(f"settle_{case}_{label}_us = {seconds * 1e6:.3f}")
        print(f"settle_us = {max(times.values()) * 1e6:.3f}")


if __name__ == "__main__":
    main()
