#!/usr/bin/env python3
# ============================================================================
# startup_post.py  Settling of bias and IF common mode per start-up case
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402
from savor.alive import IF_CM_WINDOW_V, final_value, relative_window, window_misses  # noqa: E402
from savor.settle import settle_time  # noqa: E402

# case: file, time of the event that settling is counted from
CASES = {"fast": ("startup_fast.txt", 1e-6),
         "late_lo": ("startup_late_lo.txt", 6e-6),
         "slow": ("startup_slow.txt", 100e-6)}
SMOOTH = 20e-9

# Bias gate operating points (ibuf, iif), V, printed by the latch bench on the
# schematic bias block at bd0a18d (make latch, and the same deck at the
# ss_hot_low corner of savor_cases). A dead mirror sits near 0 V and a stuck
# one near vdd.
BIAS_GATES_V = {"tt":         (0.770, 0.872),
                "ss_cold":    (0.796, 0.853),
                "ff_hot":     (0.757, 0.909),
                "ss_hot_low": (0.828, 0.932)}
BIAS_FRACTION  = 0.25
VCM_FRACTION   = 0.02
VCM_RATIO      = 0.3


def case_signals(run):
    return {"vcm": run["v(xrx.vcm)"],
            "ibuf": run["v(xrx.ibuf)"],
            "iif": run["v(xrx.iif)"],
            "if_cm": (run["v(ifp)"] + run["v(ifn)"]) / 2}


def final_windows(finals, vdd, corner):
    """Window of each signal's final value, from the corner and the final vcm."""
    if corner not in BIAS_GATES_V:
        raise ValueError(f"no bias operating point for corner {corner}")
    ibuf, iif = BIAS_GATES_V[corner]
    return {"vcm": relative_window(VCM_RATIO * vdd, VCM_FRACTION),
            "if_cm": (finals["vcm"] - IF_CM_WINDOW_V, finals["vcm"] + IF_CM_WINDOW_V),
            "ibuf": relative_window(ibuf, BIAS_FRACTION),
            "iif": relative_window(iif, BIAS_FRACTION)}


def startup_figures(runs, vdd, corner):
    """Settling times and final values of every case, and the signals that end out of their window."""
    figures = {}
    misses = []
    for case, (_, event) in CASES.items():
        run = runs[case]
        signals = case_signals(run)
        finals = {label: final_value(run["time"], signal, SMOOTH)
                  for label, signal in signals.items()}
        times = {label: settle_time(run["time"], signal, event, smooth=SMOOTH)
                 for label, signal in signals.items()}
        for label in signals:
            figures[f"settle_{case}_{label}_us"] = times[label] * 1e6
            figures[f"final_{case}_{label}_v"] = finals[label]
        misses += [f"{case} {label}" for label in
                   window_misses(finals, final_windows(finals, vdd, corner))]
    figures["settle_us"] = max(value for name, value in figures.items()
                               if name.startswith("settle_"))
    return figures, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    runs = {case: read_wrdata(folder / name) for case, (name, _) in CASES.items()}
    figures, misses = startup_figures(runs, vdd, corner)
    for name, value in figures.items():
        if name != "settle_us":
            print(f"{name} = {value:.3f}" if name.startswith("settle") else f"{name} = {value:.4f}")
    if misses:
        sys.exit("final value outside its window: " + ", ".join(misses))
    print(f"settle_us = {figures['settle_us']:.3f}")


if __name__ == "__main__":
    main()
