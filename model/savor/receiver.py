# ============================================================================
# receiver.py  Frequency-domain model of the SAVOR receiver
# ============================================================================

from dataclasses import dataclass, field

import numpy as np

Z0 = 50.0
TERMINATIONS = ("short", "open", "match")
CODES = (0, 10, 20)
TOP_CODE = 20
LOWEST_CODE = 0


def gamma_of(ohm, z0=Z0):
    return (ohm - z0) / (ohm + z0)


# ----------------------------------------------------------------------------
# Linear algebra of the block terms
# ----------------------------------------------------------------------------

def bilinear_terms(gammas, readings):
    """A, B and C with reading = (A + B G) / (1 - C G) through three points.

    A linear network ended in G gives every node this form, with C its
    source match at the port, so three terminations fix it exactly. The
    form is linear in the unknowns: A + B G + C G reading = reading.
    """
    gammas = np.asarray(gammas, dtype=complex)
    readings = np.atleast_2d(np.asarray(readings, dtype=complex))
    if gammas.shape != (3,) or readings.shape[0] != 3:
        raise ValueError("need exactly three terminations")
    if min(abs(gammas[0] - gammas[1]), abs(gammas[1] - gammas[2]),
           abs(gammas[0] - gammas[2])) < 0.1:
        raise ValueError("terminations are not distinct enough")
    count = readings.shape[1]
    matrix = np.empty((count, 3, 3), dtype=complex)
    matrix[:, :, 0] = 1
    matrix[:, :, 1] = gammas
    matrix[:, :, 2] = (gammas[:, None] * readings).T
    solution = np.linalg.solve(matrix, readings.T[:, :, None])[:, :, 0]
    return solution[:, 0], solution[:, 1], solution[:, 2]


def pair_transfer(drives, outputs):
    """Hp and Hn with output = Hp vp + Hn vn, from two drive states.

    drives holds two (vp, vn) pairs of arrays and outputs the two matching
    output arrays, all over the same frequency points.
    """
    if len(drives) != 2 or len(outputs) != 2:
        raise ValueError("need two drive states")
    (p1, n1), (p2, n2) = [(np.asarray(p, complex), np.asarray(n, complex)) for p, n in drives]
    out1, out2 = (np.asarray(out, complex) for out in outputs)
    determinant = p1 * n2 - p2 * n1
    if np.any(abs(determinant) < 1e-12 * (abs(p1) + abs(n1)) * (abs(p2) + abs(n2))):
        raise ValueError("drive states are not independent")
    return (out1 * n2 - out2 * n1) / determinant, (p1 * out2 - p2 * out1) / determinant


def interpolate_complex(points, values, frequency):
    """Phasors at frequency, magnitude and unwrapped phase linear between
    points and held beyond the ends. Real values go through np.interp."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    values = np.atleast_1d(values)
    if not np.iscomplexobj(values):
        raise TypeError("real values are interpolated with np.interp")
    if points.shape != values.shape or points.size == 0:
        raise ValueError("points and values must be equal, non-empty arrays")
    order = np.argsort(points)
    points, values = points[order], values[order]
    magnitude = np.interp(frequency, points, abs(values))
    phase = np.interp(frequency, points, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def interpolate_period(points, values, frequency):
    """Phasors at frequency, linear in the period between points."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(points <= 0) or np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    return interpolate_complex(1 / points, values, 1 / frequency)


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

@dataclass
class BridgeRuns:
    """Bridge node phasors per volt of generator EMF, one set per port load.

    port_amp is the current into the port's load. Every dict is keyed by
    the names in TERMINATIONS.
    """
    frequency: np.ndarray
    gamma: dict
    port: dict
    ref: dict
    port_amp: dict
    gate_p: dict = field(default_factory=dict)
    gate_n: dict = field(default_factory=dict)


@dataclass
class Blocks:
    """Block terms, each from its own simulation.

    buffer_p and buffer_n give the buffer's open-circuit differential output
    per volt on inp and inn, and buffer_impedance its differential output
    impedance, over the bridge frequencies. mixer_conversion is the IF at the
    amplifier's pins over the RF across the running ring's inputs, and
    ring_impedance that ring's differential input impedance, both at
    mixer_frequency.
    """
    bridge: BridgeRuns
    buffer_p: np.ndarray
    buffer_n: np.ndarray
    buffer_impedance: np.ndarray
    mixer_frequency: np.ndarray
    mixer_conversion: np.ndarray
    ring_impedance: np.ndarray
    if_gain: dict
    emf: float = 0.065


def check_blocks(blocks):
    bridge = blocks.bridge
    count = np.asarray(bridge.frequency).size
    if count < 2 or np.any(np.diff(bridge.frequency) <= 0):
        raise ValueError("bridge frequencies must rise")
    for name in TERMINATIONS:
        for table in (bridge.port, bridge.ref, bridge.port_amp):
            if name not in table or np.asarray(table[name]).shape != (count,):
                raise ValueError(f"bridge run '{name}' missing or of wrong length")
        if name not in bridge.gamma:
            raise ValueError(f"no reflection for '{name}'")
    for term in (blocks.buffer_p, blocks.buffer_n, blocks.buffer_impedance):
        if np.asarray(term).shape != (count,):
            raise ValueError("buffer terms must match the bridge frequencies")
    points = np.asarray(blocks.mixer_frequency).shape
    if len(points) != 1 or points[0] == 0 \
            or np.asarray(blocks.mixer_conversion).shape != points \
            or np.asarray(blocks.ring_impedance).shape != points:
        raise ValueError("mixer terms must match their frequencies")
    missing = [code for code in CODES if code not in blocks.if_gain]
    if missing:
        raise ValueError(f"no IF gain for code {missing}")
    values = [bridge.port[name] for name in TERMINATIONS]
    values += [blocks.buffer_p, blocks.buffer_n, blocks.buffer_impedance,
               blocks.mixer_conversion, blocks.ring_impedance,
               np.array(list(blocks.if_gain.values()))]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ValueError("non-finite block term")
    if np.any(np.real(blocks.buffer_impedance) <= 0) \
            or np.any(np.real(blocks.ring_impedance) <= 0):
        raise ValueError("buffer output or ring input impedance is not passive")


# ----------------------------------------------------------------------------
# Receiver model
# ----------------------------------------------------------------------------

class ReceiverModel:
    """IF reading = IF gain x mixer conversion x ring loading x (Hp v(port) + Hn v(ref)).

    The ring loading Zring / (Zring + Zout) divides the buffer's open-circuit
    output between its own output impedance and the running ring.
    """

    def __init__(self, blocks):
        check_blocks(blocks)
        self.blocks = blocks
        self.bridge = blocks.bridge
        self.frequency = np.asarray(blocks.bridge.frequency, dtype=float)

    # The mixer terms follow the buffer's coupling capacitors at the image
    # frequency, whose reactance goes as 1/f, so they are interpolated in the
    # period. Linear in frequency they read up to 0.8 dB high near 0.25 GHz.
    def ring_impedance(self):
        return interpolate_period(self.blocks.mixer_frequency,
                                  self.blocks.ring_impedance, self.frequency)

    def ring_loading(self):
        ring = self.ring_impedance()
        return ring / (ring + self.blocks.buffer_impedance)

    # per volt of generator EMF, over the bridge frequencies
    def buffer_output(self, name):
        return self.ring_loading() * (self.blocks.buffer_p * self.bridge.port[name]
                                      + self.blocks.buffer_n * self.bridge.ref[name])

    def mixer(self):
        return interpolate_period(self.blocks.mixer_frequency,
                                  self.blocks.mixer_conversion, self.frequency)

    def reading(self, name, code=TOP_CODE):
        return self.blocks.if_gain[code] * self.mixer() * self.buffer_output(name)

    def incident(self, name):
        return (self.bridge.port[name] + Z0 * self.bridge.port_amp[name]) / 2

    def conversion_gain_db(self, code=TOP_CODE):
        return 20 * np.log10(abs(self.reading("short", code)) / abs(self.incident("short")))

    def raw_directivity_db(self):
        """Short against 50 ohm at the buffer output, over frequency."""
        return 20 * np.log10(abs(self.buffer_output("short"))
                             / abs(self.buffer_output("match")))

    def error_terms(self, code=TOP_CODE):
        """Raw terms in IF phasor volts for the generator's EMF."""
        gammas = [self.bridge.gamma[name] for name in TERMINATIONS]
        readings = [self.blocks.emf * self.reading(name, code) for name in TERMINATIONS]
        a, b, c = bilinear_terms(gammas, readings)
        return {"directivity": a, "source_match": c, "reflection_tracking": b + a * c}

    def raw_terms(self, frequency, code=TOP_CODE):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ValueError(f"frequency outside {low:g} to {high:g} Hz")
        terms = self.error_terms(code)
        return {name: interpolate_complex(self.frequency, value, frequency)
                for name, value in terms.items()}

    def at(self, values, frequency):
        """Phasors over the bridge frequencies, interpolated to frequency."""
        return interpolate_complex(self.frequency, values, np.atleast_1d(frequency))

    def gain_at(self, frequency, code=TOP_CODE):
        return np.interp(np.atleast_1d(frequency), self.frequency,
                         self.conversion_gain_db(code))


def reading_from_terms(terms, gamma):
    return (terms["directivity"] + terms["reflection_tracking"] * gamma
            / (1 - terms["source_match"] * gamma))
