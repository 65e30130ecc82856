# ============================================================================
# figures.py  Figures of the receiver model at one frequency
# ============================================================================

import numpy as np

from savor.large_signal import compression_curve
from savor.receiver import CODES, TOP_CODE

MODEL_LEVELS = np.arange(-30.0, 10.01, 0.5)


def decibel(value):
    return float(20 * np.log10(abs(value)))


def model_figures(model, buffer_dc, swing_dc, transistor_gain_db=None, rf_hz=2.01e9,
                  band_top=2.0e9):
    """Figures of the model at rf_hz, and its error against the transistors'
    gain there if given."""
    gain = {code: float(model.gain_at(rf_hz, code)[0]) for code in CODES}
    in_band = model.frequency <= band_top + 1
    blocks = model.blocks
    buffer_open = model.at((blocks.buffer_p - blocks.buffer_n) / 2, rf_hz)[0]
    conversion = model.at(model.mixer(), rf_hz)[0]
    loading = model.at(model.ring_loading(), rf_hz)[0]
    output = model.at(blocks.buffer_impedance, rf_hz)[0]
    ring = model.at(model.ring_impedance(), rf_hz)[0]
    short = model.at((model.bridge.port["short"] - model.bridge.ref["short"])
                     / model.incident("short"), rf_hz)[0]
    common = model.at((blocks.buffer_p + blocks.buffer_n) / (blocks.buffer_p - blocks.buffer_n)
                      * 2, rf_hz)[0]

    figures = {}
    if transistor_gain_db is not None:
        figures = {"gain_error_db": abs(gain[TOP_CODE] - transistor_gain_db),
                   "transistor_gain_db": float(transistor_gain_db)}
    figures |= {"gain_db": gain[TOP_CODE],
                "gain_code10_db": gain[10],
                "gain_code0_db": gain[0],
                "directivity_db": float(np.min(model.raw_directivity_db()[in_band])),
                "bridge_db": decibel(short),
                "buffer_open_gain_db": decibel(buffer_open),
                "buffer_gain_db": decibel(buffer_open * loading),
                "buffer_cm_to_dm_db": decibel(common),
                "buffer_output_re_ohm": float(output.real),
                "buffer_output_im_ohm": float(output.imag),
                "ring_re_ohm": float(ring.real),
                "ring_im_ohm": float(ring.imag),
                "ring_loading_db": decibel(loading),
                "mixer_db": decibel(conversion)}
    for code in CODES:
        figures[f"if_gain_code{code}_db"] = decibel(blocks.if_gain[code])
    for name in ("short", "open"):
        _, _, p1db, compressed = compression_curve(model, name, MODEL_LEVELS, buffer_dc,
                                                   swing_dc, rf_hz)
        figures[f"p1db_{name}_dbm"] = p1db
        figures[f"compressed_{name}"] = int(compressed)
    figures["p1db_dbm"] = figures["p1db_short_dbm"]
    return figures
