#!/usr/bin/env python3
# ============================================================================
# compression.py  Plot of the compression curve at the worst corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))

from savor.compression import compression_point  # noqa: E402
from sweep_files import corner_folders, read_table  # noqa: E402

COLOURS = {"short": "tab:blue", "open": "tab:orange"}


def transistor_points(table, load):
    return [(level, output) for name, level, output
            in zip(table["load"], table["incident_dbm"], table["output_v"]) if name == load]


def worst_corner(folders):
    """The corner whose transistor points compress at the lowest level."""
    worst = None
    for corner, folder in folders.items():
        table = read_table(folder / "transistor_compression.csv")
        level = min(compression_point(transistor_points(table, load))[0]
                    for load in ("short", "open"))
        if worst is None or level < worst[1]:
            worst = (corner, level)
    return worst[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the model_sweep bench folder holding one folder a corner")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent
                                             / "compression.png"))
    arguments = parser.parse_args()

    folders = corner_folders(arguments.folder)
    corner = worst_corner(folders)
    model = read_table(folders[corner] / "compression.csv")
    points = read_table(folders[corner] / "transistor_compression.csv")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for load, colour in COLOURS.items():
        chosen = [index for index, name in enumerate(model["load"]) if name == load]
        axes.plot([model["incident_dbm"][i] for i in chosen],
                  [model["gain_db"][i] for i in chosen], color=colour, label=f"{load}, model")
        chosen = [index for index, name in enumerate(points["load"]) if name == load]
        axes.plot([points["incident_dbm"][i] for i in chosen],
                  [points["gain_db"][i] for i in chosen], "o", color=colour,
                  label=f"{load}, transistors")
    axes.set_xlabel("Incident power at the port (dBm)")
    axes.set_ylabel("Conversion gain, lowest code (dB)")
    axes.set_title(f"Compression at {corner}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out} ({corner})")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"compression: {error}")
