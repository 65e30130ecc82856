# ============================================================================
# large_signal.py  Compression from the blocks' DC transfer curves
# ============================================================================

from dataclasses import dataclass

import numpy as np

from savor.compression import compression_point
from savor.receiver import LOWEST_CODE, Z0

SAMPLES = 64


@dataclass
class BufferCurve:
    """Differential load voltage over a grid of gate offsets from the bias.

    output[i, j] belongs to offset_n[i] and offset_p[j].
    """
    offset_p: np.ndarray
    offset_n: np.ndarray
    output: np.ndarray


@dataclass
class SwingCurve:
    """IF amplifier differential output against its differential input."""
    input: np.ndarray
    output: np.ndarray


def check_axis(axis, name):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 3 or np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must rise over at least three points")
    if not axis[0] < 0 < axis[-1]:
        raise ValueError(f"{name} must span the bias point")
    return axis


def grid_value(x_axis, y_axis, table, x, y):
    """Bilinear interpolation of table[y, x]; outside the grid is an error."""
    if np.any(x < x_axis[0]) or np.any(x > x_axis[-1]) or np.any(y < y_axis[0]) \
            or np.any(y > y_axis[-1]):
        raise ValueError("drive leaves the simulated DC grid")
    column = np.clip(np.searchsorted(x_axis, x) - 1, 0, x_axis.size - 2)
    row = np.clip(np.searchsorted(y_axis, y) - 1, 0, y_axis.size - 2)
    u = (x - x_axis[column]) / (x_axis[column + 1] - x_axis[column])
    v = (y - y_axis[row]) / (y_axis[row + 1] - y_axis[row])
    return ((1 - u) * (1 - v) * table[row, column] + u * (1 - v) * table[row, column + 1]
            + (1 - u) * v * table[row + 1, column] + u * v * table[row + 1, column + 1])


def fundamental(samples):
    """Complex amplitude of the first harmonic of one period of samples."""
    phase = 2 * np.pi * np.arange(samples.shape[-1]) / samples.shape[-1]
    return 2 * np.mean(samples * np.exp(-1j * phase), axis=-1)


def buffer_compression(curve, gate_p, gate_n, amplitudes):
    """Fundamental of the buffer output over its linear value, per amplitude.

    gate_p and gate_n are the gate phasors per volt of incident wave.
    """
    offset_p = check_axis(curve.offset_p, "offset_p")
    offset_n = check_axis(curve.offset_n, "offset_n")
    table = np.asarray(curve.output, dtype=float)
    if table.shape != (offset_n.size, offset_p.size):
        raise ValueError("buffer table does not match its axes")

    # small-signal slopes at the bias point
    step_p, step_n = 0.5 * np.min(np.diff(offset_p)), 0.5 * np.min(np.diff(offset_n))
    slope_p = (grid_value(offset_p, offset_n, table, step_p, 0.0)
               - grid_value(offset_p, offset_n, table, -step_p, 0.0)) / (2 * step_p)
    slope_n = (grid_value(offset_p, offset_n, table, 0.0, step_n)
               - grid_value(offset_p, offset_n, table, 0.0, -step_n)) / (2 * step_n)
    linear = abs(slope_p * gate_p + slope_n * gate_n)
    if linear == 0:
        raise ValueError("buffer has no small-signal gain")

    rest = grid_value(offset_p, offset_n, table, 0.0, 0.0)
    carrier = np.exp(2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    factors = []
    for amplitude in np.atleast_1d(amplitudes):
        drive_p = np.real(amplitude * gate_p * carrier)
        drive_n = np.real(amplitude * gate_n * carrier)
        output = grid_value(offset_p, offset_n, table, drive_p, drive_n) - rest
        factors.append(abs(fundamental(output)) / (amplitude * linear))
    return np.array(factors)


def swing_compression(curve, amplitudes):
    """Fundamental of the IF amplifier output over its linear value."""
    inputs = check_axis(curve.input, "input")
    outputs = np.asarray(curve.output, dtype=float)
    if outputs.shape != inputs.shape:
        raise ValueError("swing curve does not match its axis")
    step = 0.5 * np.min(np.diff(inputs))
    slope = (np.interp(step, inputs, outputs) - np.interp(-step, inputs, outputs)) / (2 * step)
    if slope == 0:
        raise ValueError("IF amplifier has no small-signal gain")
    rest = np.interp(0.0, inputs, outputs)
    carrier = np.cos(2 * np.pi * np.arange(SAMPLES) / SAMPLES)
    factors = []
    for amplitude in np.atleast_1d(amplitudes):
        drive = amplitude * carrier
        if drive.min() < inputs[0] or drive.max() > inputs[-1]:
            raise ValueError("drive leaves the simulated swing curve")
        output = np.interp(drive, inputs, outputs) - rest
        factors.append(abs(fundamental(output)) / (amplitude * abs(slope)))
    return np.array(factors)


def gate_drive(model, name, frequency):
    """Gate phasors per volt of incident wave at one frequency."""
    incident = model.at(model.incident(name), frequency)[0]
    return (model.at(model.bridge.gate_p[name], frequency)[0] / incident,
            model.at(model.bridge.gate_n[name], frequency)[0] / incident)


def covered_levels(levels_dbm, gate_p, gate_n, buffer_curve):
    """The incident levels whose gate swing stays inside the buffer's DC grid."""
    reach = min(-buffer_curve.offset_p[0], buffer_curve.offset_p[-1],
                -buffer_curve.offset_n[0], buffer_curve.offset_n[-1])
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.sqrt(2 * Z0 * 1e-3 * 10 ** (levels_dbm / 10))
    return levels_dbm[amplitudes * max(abs(gate_p), abs(gate_n)) <= reach]


def compression_curve(model, name, levels_dbm, buffer_curve, swing_curve,
                      frequency=2.01e9, code=LOWEST_CODE):
    """Levels, output amplitudes and the 1 dB point for one port load.

    Each stage's small-signal term from the model is scaled by its own
    compression at the drive it sees, and the mixer is taken as linear.
    Levels that would drive the gates past the DC grid are dropped.
    """
    gate_p, gate_n = gate_drive(model, name, frequency)
    levels_dbm = covered_levels(levels_dbm, gate_p, gate_n, buffer_curve)
    if levels_dbm.size < 3:
        raise ValueError(f"the buffer's DC grid covers {levels_dbm.size} levels for the {name}")
    incident = model.at(model.incident(name), frequency)[0]
    mixer_out = abs(model.at(model.mixer() * model.buffer_output(name), frequency)[0] / incident)
    linear = abs(model.at(model.reading(name, code), frequency)[0] / incident)

    amplitudes = np.sqrt(2 * Z0 * 1e-3 * 10 ** (levels_dbm / 10))
    buffer_factor = buffer_compression(buffer_curve, gate_p, gate_n, amplitudes)
    swing_factor = np.array([swing_compression(swing_curve, [mixer_out * amplitude * factor])[0]
                             for amplitude, factor in zip(amplitudes, buffer_factor)])
    outputs = linear * amplitudes * buffer_factor * swing_factor
    p1db, compressed = compression_point(list(zip(levels_dbm, outputs)))
    return levels_dbm, outputs, p1db, compressed
