# ============================================================================
# phasor.py  Tone phasors from sampled simulator waveforms
# ============================================================================

import numpy as np


def numeric_table(path, header, rows):
    """Rows of text fields as a float array, each row as long as the header."""
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name, and is
    returned as one complex array.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    data = numeric_table(path, header, rows)
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise ValueError(f"{path}: {name} written twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def tone_phasor(time, signal, frequency, start=None, stop=None, others=()):
    """Complex amplitude X of one tone, so that signal ~ Re(X exp(j 2 pi f t)).

    The tone is fitted by least squares together with a constant, a linear
    drift and any other known tones, over start <= t <= stop.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be equal 1-D arrays")
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    window = np.ones_like(time, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    time, signal = time[window], signal[window]
    if time.size < 8 or np.ptp(time) * frequency < 0.9:
        raise ValueError("window shorter than one period of the tone")

    centre = time - time.mean()
    columns = [np.ones_like(time), centre]
    for tone in (frequency, *others):
        omega = 2 * np.pi * tone
        columns += [np.cos(omega * time), np.sin(omega * time)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(solution[2], -solution[3])
