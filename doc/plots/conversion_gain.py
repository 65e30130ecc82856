#!/usr/bin/env python3
# ============================================================================
# conversion_gain.py  Plot of model conversion gain and transistor points
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sweep_files import corner_folders, read_table  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the model_sweep bench folder holding one folder a corner")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent
                                             / "conversion_gain.png"))
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, folder in corner_folders(arguments.folder).items():
        model = read_table(folder / "conversion_gain.csv")
        points = read_table(folder / "transistor_gain.csv")
        colour = COLOURS[corner]
        frequency = [value / 1e9 for value in model["frequency_hz"]]
        axes.plot(frequency, model["gain_code20_db"], color=colour, label=f"{corner} model")
        axes.plot(frequency, model["gain_code0_db"], color=colour, linestyle=":")
        simulated = [flag == 1 for flag in points["mixer_simulated"]]
        for kind, face in ((True, colour), (False, "none")):
            picked = [index for index, flag in enumerate(simulated) if flag == kind]
            if picked:
                axes.plot([points["rf_hz"][index] / 1e9 for index in picked],
                          [points["transistor_gain_db"][index] for index in picked], "o",
                          color=colour, markerfacecolor=face,
                          label=f"{corner} transistors" if kind else None)
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Stimulus frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain, top code (solid) and lowest code (dotted)\n"
                   "Transistor points hollow where the mixer term is interpolated", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"conversion_gain: {error}")
