#!/usr/bin/env python3
# ============================================================================
# directivity.py  Raw directivity against frequency at each corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from savor import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CURVES = "directivity_curves.txt"
LIMIT_DB = 20.0
STRETCH_DB = 25.0


def directivity_db(curves):
    """Short response over 50 ohm response at each frequency, in dB."""
    for name in ("frequency", "short_mag", "load_mag"):
        if name not in curves:
            raise ValueError(f"no column {name}")
    short, load = np.abs(curves["short_mag"]), np.abs(curves["load_mag"])
    if np.any(short <= 0) or np.any(load <= 0):
        raise ValueError("zero response")
    return np.real(curves["frequency"]), 20 * np.log10(short / load)


def plot(curves_by_corner, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (frequency, value) in curves_by_corner.items():
        worst = int(np.argmin(value))
        axes.plot(frequency / 1e9, value,
                  label=f"{corner}, worst {value[worst]:.2f} dB at {frequency[worst] / 1e9:.2f} GHz")
    axes.axhline(LIMIT_DB, color="black", linewidth=1, label="limit")
    axes.axhline(STRETCH_DB, color="black", linewidth=1, linestyle="--", label="stretch")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Directivity (dB)")
    axes.set_title("Raw directivity at the buffer outputs, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "savor",
                        help="sign-off run folder holding spec/directivity/CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "directivity.png")
    arguments = parser.parse_args(argv)

    curves = {}
    for corner in CORNERS:
        curves[corner] = directivity_db(
            read_wrdata(arguments.run / "spec" / "directivity" / corner / CURVES))
    plot(curves, arguments.out)
    for corner, (frequency, value) in curves.items():
        print(f"{corner}: worst directivity {value.min():.2f} dB")


if __name__ == "__main__":
    main()
