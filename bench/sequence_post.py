#!/usr/bin/env python3
# ============================================================================
# sequence_post.py  IF settling before each rise of ready
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata, tone_phasor  # noqa: E402

IF_HZ = 10e6
OTHERS = (100e6, 110e6)
WINDOW = 0.2e-6
GUARD = 10e-9
PINS = ("v(lo_en)", "v(g10)", "v(g20)", "v(term_en)")


def rises(time, signal, level):
    above = np.asarray(signal) > level
    return [float(time[index + 1]) for index in np.flatnonzero(~above[:-1] & above[1:])]


def edges(time, signal, level):
    above = np.asarray(signal) > level
    return [float(time[index + 1]) for index in np.flatnonzero(above[:-1] != above[1:])]


def sequence_figures(time, if_diff, ready, pins, supply_volt, window=WINDOW):
    """Reading error of the IF phasor just before each rise of ready.

    Each rise is judged against the phasor at the end of its state, the
    window that ends a guard time before the next change of a control pin,
    or at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    level = supply_volt / 2
    ready_rises = rises(time, ready, level)
    if not ready_rises:
        raise ValueError("ready never rises")
    changes = sorted(edge for signal in pins.values() for edge in edges(time, signal, level))

    figures = {}
    errors = []
    for number, rise in enumerate(ready_rises, start=1):
        later = [edge for edge in changes if edge > rise]
        end = later[0] - GUARD if later else float(time[-1])
        if end - rise < window or rise - window < time[0]:
            raise ValueError(f"ready rise {number} at {rise * 1e6:.3f} us has no room for its windows")
        before = tone_phasor(time, if_diff, IF_HZ, rise - window, rise, others=OTHERS)
        settled = tone_phasor(time, if_diff, IF_HZ, end - window, end, others=OTHERS)
        if abs(settled) == 0:
            raise ValueError(f"no IF at the end of state {number}")
        error = abs(before - settled) / abs(settled)
        earlier = [edge for edge in changes if edge < rise]
        figures[f"rise{number}_us"] = rise * 1e6
        figures[f"rise{number}_wait_us"] = (rise - earlier[-1]) * 1e6 if earlier else rise * 1e6
        figures[f"rise{number}_if_mv"] = abs(settled) * 1e3
        figures[f"rise{number}_error"] = error
        errors.append(error)

    figures["ready_rises"] = len(ready_rises)
    figures["settle_error"] = max(errors)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = read_wrdata(folder / "sequence.txt")
    missing = [name for name in ("v(ifp)", "v(ifn)", "v(ready)", *PINS) if name not in run]
    if missing:
        raise SystemExit(f"sequence_post: missing {', '.join(missing)}")
    figures = sequence_figures(run["time"], run["v(ifp)"] - run["v(ifn)"], run["v(ready)"],
                               {name: run[name] for name in PINS},
                               float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
