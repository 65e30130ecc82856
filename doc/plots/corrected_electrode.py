#!/usr/bin/env python3
# ============================================================================
# corrected_electrode.py  Corrected electrode reflection against the true one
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

from savor import electrode_impedance, gamma, read_touchstone  # noqa: E402

FILE = "electrode.s1p"


def find_files(run):
    """One electrode.s1p per corner, labelled by the folder that holds it."""
    run = Path(run)
    if run.is_file():
        return {run.parent.name: run}
    files = sorted(run.rglob(FILE))
    if not files:
        raise FileNotFoundError(f"no {FILE} under {run}")
    labels = [path.parent.name for path in files]
    if len(set(labels)) != len(labels):
        labels = [str(path.parent.relative_to(run)) for path in files]
    return dict(zip(labels, files))


def curves(files):
    result = {}
    for label, path in files.items():
        frequency, corrected = read_touchstone(path)
        result[label] = (frequency, corrected, gamma(electrode_impedance(frequency, sample=True)))
    return result


def plot(curves_by_label, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    frequency = next(iter(curves_by_label.values()))[0]
    true = gamma(electrode_impedance(frequency, sample=True))
    upper.plot(frequency / 1e9, true.real, color="black", linewidth=2, label="true, real")
    upper.plot(frequency / 1e9, true.imag, color="gray", linewidth=2, label="true, imaginary")
    for label, (frequency, corrected, true) in curves_by_label.items():
        upper.plot(frequency / 1e9, corrected.real, linestyle="--", label=f"{label}, real")
        upper.plot(frequency / 1e9, corrected.imag, linestyle=":", label=f"{label}, imaginary")
        lower.semilogy(frequency / 1e9, np.maximum(np.abs(corrected - true), 1e-12), label=label)
    upper.set_ylabel("Reflection")
    upper.set_title("Electrode with sample, corrected by three standards")
    upper.legend(fontsize=6, ncol=2)
    upper.grid(True, alpha=0.3)
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("|error|")
    lower.legend(fontsize=6)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="+", type=Path,
                        help="run folder with one electrode.s1p per corner, or the files")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "corrected_electrode.png")
    arguments = parser.parse_args(argv)

    files = {}
    for run in arguments.run:
        files.update(find_files(run))
    data = curves(files)
    plot(data, arguments.out)
    for label, (frequency, corrected, true) in data.items():
        print(f"{label}: worst |corrected - true| {np.abs(corrected - true).max():.3e}")


if __name__ == "__main__":
    main()
