# ============================================================================
# test_plots.py  Datasheet plot scripts on small known inputs
# ============================================================================

import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import corrected_electrode  # noqa: E402
import directivity  # noqa: E402
from savor import electrode_impedance, gamma, write_touchstone  # noqa: E402

BAND = np.linspace(0.1e9, 2.0e9, 5)


def write_curves(path, short, load):
    rows = [f"{f:.6e} {s:.6e} {l:.6e}" for f, s, l in zip(BAND, short, load)]
    path.write_text("frequency short_mag load_mag\n" + "\n".join(rows) + "\n")


def directivity_run(tmp_path):
    for index, corner in enumerate(directivity.CORNERS):
        folder = tmp_path / "spec" / "directivity" / corner
        folder.mkdir(parents=True)
        load = np.full(BAND.size, 0.01 * (index + 1))
        load[index] *= 2
        write_curves(folder / directivity.CURVES, np.full(BAND.size, 0.5), load)
    return tmp_path


def test_directivity_known_answer():
    curves = {"frequency": BAND, "short_mag": np.full(5, 0.5), "load_mag": np.full(5, 0.05)}
    frequency, value = directivity.directivity_db(curves)
    assert np.allclose(value, 20.0)
    curves["short_mag"], curves["load_mag"] = curves["load_mag"], curves["short_mag"]
    assert np.allclose(directivity.directivity_db(curves)[1], -20.0)


def test_directivity_plot_and_worst(tmp_path, capsys):
    out = tmp_path / "directivity.png"
    directivity.main([str(directivity_run(tmp_path)), "--out", str(out)])
    assert matplotlib.image.imread(out).shape[:2] == (400, 600)
    printed = capsys.readouterr().out.splitlines()
    # tt: 0.5 / 0.02 at its worst point; ss_cold: 0.5 / 0.04
    assert printed[0] == "tt: worst directivity 27.96 dB"
    assert printed[1] == "ss_cold: worst directivity 21.94 dB"


def test_directivity_missing_corner_fails(tmp_path):
    run = directivity_run(tmp_path)
    (run / "spec" / "directivity" / "ff_hot" / directivity.CURVES).unlink()
    with pytest.raises(FileNotFoundError):
        directivity.main([str(run), "--out", str(tmp_path / "x.png")])


def test_directivity_garbled_curves_fail(tmp_path):
    run = directivity_run(tmp_path)
    (run / "spec" / "directivity" / "tt" / directivity.CURVES).write_text("frequency short_mag\n1 x\n")
    with pytest.raises(ValueError):
        directivity.main([str(run), "--out", str(tmp_path / "x.png")])


def test_corrected_electrode_plot(tmp_path, capsys):
    true = gamma(electrode_impedance(BAND, sample=True))
    for corner, offset in (("tt", 0.001), ("ss_cold", 0.004)):
        (tmp_path / corner).mkdir()
        write_touchstone(tmp_path / corner / "electrode.s1p", BAND, true + offset)
    out = tmp_path / "corrected.png"
    corrected_electrode.main([str(tmp_path), "--out", str(out)])
    assert matplotlib.image.imread(out).shape[:2] == (400, 600)
    printed = capsys.readouterr().out
    assert "ss_cold: worst |corrected - true| 4.000e-03" in printed
    assert "tt: worst |corrected - true| 1.000e-03" in printed


def test_corrected_electrode_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corrected_electrode.main([str(tmp_path), "--out", str(tmp_path / "x.png")])
