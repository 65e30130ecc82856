# ============================================================================
# terms.py  Block terms of the receiver model from simulator waveforms
# ============================================================================

from dataclasses import dataclass

import numpy as np

from savor.large_signal import BufferCurve, SwingCurve
from savor.phasor import tone_phasor
from savor.receiver import CODES, TERMINATIONS, Blocks, BridgeRuns, gamma_of, pair_transfer

TERMINATION_OHM = {"short": 1e-6, "open": 1e12, "match": 50.0}

# A running ring converts within a few dB of 0 dB. Far below that the LO is
# not switching and the transient holds no mixer term.
DEAD_CONVERSION = 0.1

# fit of the buffer's output network, relative to |Z| at every point
FIT_TOLERANCE = 0.05


@dataclass
class SourceNetwork:
    """One side of the buffer's output: series_farad in series with
    shunt_ohm parallel shunt_farad, and its worst relative misfit."""
    series_farad: float
    shunt_ohm: float
    shunt_farad: float
    misfit: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (1j * omega * self.series_farad) \
            + 1 / (1 / self.shunt_ohm + 1j * omega * self.shunt_farad)


@dataclass
class LoadNetwork:
    """One side of the IF amplifier's input at the IF: ohm in parallel with
    henry (inductive input) or farad (capacitive input), the other left 0."""
    ohm: float
    henry: float = 0.0
    farad: float = 0.0


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

def column(run, name):
    if name not in run:
        raise ValueError(f"no vector {name}")
    values = np.asarray(run[name])
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"vector {name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"vector {name} is not finite")
    return values


def split_ac(run, if_hz, band):
    """The IF point and the band from one AC sweep."""
    frequency = np.real(column(run, "frequency"))
    at_if = np.flatnonzero(abs(frequency - if_hz) < 1)
    in_band = (frequency > band[0] - 1) & (frequency < band[1] + 1)
    if at_if.size != 1 or np.count_nonzero(in_band) < 2:
        raise ValueError("AC sweep lacks the IF point or the band")
    return ({name: np.asarray(values)[in_band] for name, values in run.items()},
            {name: np.asarray(values)[at_if] for name, values in run.items()})


def tones(rf_hz, lo_hz, target):
    known = [lo_hz, rf_hz, 2 * lo_hz - rf_hz, 2 * lo_hz, rf_hz + lo_hz, 3 * lo_hz,
             rf_hz - lo_hz]
    return tuple(tone for tone in known if abs(tone - target) > 1e3)


# ----------------------------------------------------------------------------
# Bridge, buffer and IF amplifier from the AC sweep
# ----------------------------------------------------------------------------

def bridge_runs(band):
    frequency = np.real(column(band, "frequency"))
    tables = {key: {} for key in ("port", "ref", "port_amp", "gate_p", "gate_n")}
    for name in TERMINATIONS:
        tables["port"][name] = column(band, f"v(port_{name})")
        tables["ref"][name] = column(band, f"v(xrx_{name}.ref)")
        tables["port_amp"][name] = column(band, f"vsense_{name}#branch")
        tables["gate_p"][name] = column(band, f"v(xrx_{name}.xbuffer.gatep)")
        tables["gate_n"][name] = column(band, f"v(xrx_{name}.xbuffer.gaten)")
    gamma = {name: gamma_of(TERMINATION_OHM[name]) for name in TERMINATIONS}
    return BridgeRuns(frequency=frequency, gamma=gamma, **tables)


def buffer_terms(band):
    """Open-circuit differential output per volt on inp and on inn."""
    drives, outputs = [], []
    for drive in ("dm", "cm"):
        drives.append((column(band, f"v(inp_{drive})"), column(band, f"v(inn_{drive})")))
        outputs.append(column(band, f"v(outp_{drive})") - column(band, f"v(outn_{drive})"))
    return pair_transfer(drives, outputs)


def differential_impedance(volt_p, volt_n, amp_p, amp_n):
    """Differential voltage over the differential current into the pair."""
    current = (np.asarray(amp_p) - np.asarray(amp_n)) / 2
    if np.any(current == 0):
        raise ValueError("no current into the pair")
    return (np.asarray(volt_p) - np.asarray(volt_n)) / current


def buffer_impedance(band):
    """Differential output impedance, driven by a source on each output.

    A source's branch current flows into its positive node, which is the
    buffer's output, so the current into the buffer is its negative.
    """
    return differential_impedance(column(band, "v(outp_z)"), column(band, "v(outn_z)"),
                                  -column(band, "voutp_z#branch"),
                                  -column(band, "voutn_z#branch"))


def if_gains(if_run):
    gains = {}
    for code in CODES:
        inputs = column(if_run, f"v(inp_g{code})") - column(if_run, f"v(inn_g{code})")
        outputs = column(if_run, f"v(outp_g{code})") - column(if_run, f"v(outn_g{code})")
        if inputs[0] == 0:
            raise ValueError(f"no IF input at code {code}")
        gains[code] = complex(outputs[0] / inputs[0])
    return gains


def if_input_impedance(if_run, code):
    """Differential input impedance at one code; the source currents leave
    through rifsp and rifsn into the pins."""
    return complex(differential_impedance(column(if_run, f"v(inp_g{code})"),
                                          column(if_run, f"v(inn_g{code})"),
                                          -column(if_run, f"vifp_g{code}#branch"),
                                          -column(if_run, f"vifn_g{code}#branch"))[0])


# ----------------------------------------------------------------------------
# Networks for the mixer's own transient
# ----------------------------------------------------------------------------

def shunt_fit(frequency, impedance, series_farad):
    """Shunt conductance and capacitance left once the series capacitor is
    taken out, by least squares relative to each point."""
    omega = 2 * np.pi * frequency
    admittance = 1 / (impedance - 1 / (1j * omega * series_farad))
    weight = 1 / abs(admittance)
    basis = np.column_stack([np.ones_like(omega), 1j * omega]) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, admittance * weight, rcond=None)
    return solution.real


def source_network(frequency, impedance):
    """One side of a differential output impedance as series C and R
    parallel C, fitted over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    side = np.asarray(impedance, dtype=complex) / 2
    if frequency.shape != side.shape or frequency.size < 3:
        raise ValueError("need at least three impedance points")
    if np.any(side.real <= 0) or side[0].imag >= 0:
        raise ValueError("output impedance is not a coupled resistive source")

    # The series capacitor dominates at the lowest frequency, so the search
    # brackets that estimate and narrows twice.
    estimate = -1 / (2 * np.pi * frequency[0] * side[0].imag)
    low, high = 0.5 * estimate, 2 * estimate

    def misfit(series):
        conductance, shunt = shunt_fit(frequency, side, series)
        if conductance <= 0 or shunt < 0:
            return np.inf, conductance, shunt
        trial = SourceNetwork(series, 1 / conductance, shunt, 0.0).impedance(frequency)
        return float(np.max(abs(trial - side) / abs(side))), conductance, shunt

    for _ in range(3):
        candidates = np.geomspace(low, high, 81)
        errors = [misfit(series)[0] for series in candidates]
        best = int(np.argmin(errors))
        low, high = candidates[max(best - 1, 0)], candidates[min(best + 1, candidates.size - 1)]
    series = candidates[best]
    error, conductance, shunt = misfit(series)
    if not error <= FIT_TOLERANCE:
        raise ValueError(f"buffer output network misfits by {error:.3g}")
    return SourceNetwork(float(series), float(1 / conductance), float(shunt), error)


def load_network(impedance, if_hz):
    """One side of a differential input impedance, exact at the IF."""
    admittance = 2 / complex(impedance)
    if not admittance.real > 0:
        raise ValueError("IF amplifier input is not a resistive load")
    omega = 2 * np.pi * if_hz
    if admittance.imag < 0:
        return LoadNetwork(ohm=1 / admittance.real, henry=-1 / (omega * admittance.imag))
    return LoadNetwork(ohm=1 / admittance.real, farad=admittance.imag / omega)


# ----------------------------------------------------------------------------
# Mixer from its own transient
# ----------------------------------------------------------------------------

def ring_terms(run, rf_hz, lo_hz, window):
    """Conversion from the RF across the ring's inputs to the IF at its
    outputs, and the running ring's differential input impedance."""
    time = column(run, "time")
    if_hz = abs(rf_hz - lo_hz)

    def phasor(signal, tone):
        return tone_phasor(time, signal, tone, *window, others=tones(rf_hz, lo_hz, tone))

    ring = phasor(column(run, "v(rfp)") - column(run, "v(rfn)"), rf_hz)
    current = phasor((column(run, "vsensep#branch") - column(run, "vsensen#branch")) / 2,
                     rf_hz)
    intermediate = phasor(column(run, "v(ifp)") - column(run, "v(ifn)"), if_hz)
    if ring == 0 or current == 0:
        raise ValueError("no RF drive on the ring")
    conversion = intermediate / ring
    if abs(conversion) < DEAD_CONVERSION:
        raise ValueError(f"ring converts at {abs(conversion):.3g}, the LO is not switching")
    return conversion, ring / current


# ----------------------------------------------------------------------------
# DC transfer curves
# ----------------------------------------------------------------------------

def buffer_curve(run):
    gate_p = column(run, "v(xbuffer.gatep)") - column(run, "v(xbuffer.gbias)")
    gate_n = column(run, "v(xbuffer.gaten)") - column(run, "v(xbuffer.gbias)")
    output = column(run, "v(xbuffer.loadp)") - column(run, "v(xbuffer.loadn)")
    axis_p = np.unique(np.round(gate_p, 6))
    axis_n = np.unique(np.round(gate_n, 6))
    if axis_p.size * axis_n.size != output.size:
        raise ValueError("buffer DC sweep is not a full grid")

    # ngspice sweeps the first source fastest
    table = output.reshape(axis_n.size, axis_p.size)
    if not np.allclose(gate_p.reshape(table.shape)[0], axis_p, atol=1e-5):
        raise ValueError("buffer DC sweep is out of order")
    return BufferCurve(offset_p=axis_p, offset_n=axis_n, output=table)


def swing_curve(run):
    inputs = column(run, "v(swinp)") - column(run, "v(swinn)")
    outputs = column(run, "v(swoutp)") - column(run, "v(swoutn)")
    return SwingCurve(input=inputs, output=outputs)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def blocks_from_runs(ac_run, ring_runs, points, if_hz, band, window, emf):
    """Model blocks from the AC sweep and one ring transient per (rf, lo) point."""
    if len(ring_runs) != len(points) or not points:
        raise ValueError("need one ring transient for each point")
    band_run, if_run = split_ac(ac_run, if_hz, band)
    buffer_p, buffer_n = buffer_terms(band_run)
    conversions, impedances = [], []
    for run, (rf_hz, lo_hz) in zip(ring_runs, points):
        conversion, impedance = ring_terms(run, rf_hz, lo_hz, window)
        conversions.append(conversion)
        impedances.append(impedance)
    return Blocks(bridge=bridge_runs(band_run), buffer_p=buffer_p, buffer_n=buffer_n,
                  buffer_impedance=buffer_impedance(band_run),
                  mixer_frequency=np.array([rf for rf, _ in points], dtype=float),
                  mixer_conversion=np.array(conversions), ring_impedance=np.array(impedances),
                  if_gain=if_gains(if_run), emf=emf)
