# ============================================================================
# standards.py  Electrode model and calibration standard values
# ============================================================================

import numpy as np

Z0 = 50.0

# electrode model
ELECTRODE_SERIES_OHM = 5.0
AIR_FARAD = 100e-15
SAMPLE_FARAD = 200e-15
SAMPLE_OHM = 2e3

# bridge ratio Rref/Rb, as drawn (8 units 2% longer against 16 units)
BRIDGE_REF_RATIO = 2 * 1.02


def gamma(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def electrode_impedance(frequency, sample=False):
    omega = 2 * np.pi * frequency
    if sample:
        body = 1 / (1 / SAMPLE_OHM + 1j * omega * SAMPLE_FARAD)
    else:
        body = 1 / (1j * omega * AIR_FARAD)
    return ELECTRODE_SERIES_OHM + body


def switch_resistance(rfin_off_ohm, rfin_on_ohm, ref_ratio=BRIDGE_REF_RATIO):
    """Termination switch resistance from two DC readings at rfin.

    Switch off, rfin sees Rb + Rref = Rb (1 + ref_ratio). Switch on, it sees
    that in parallel with Ra + Rsw, and Ra equals Rb by construction.
    """
    if not 0 < rfin_on_ohm < rfin_off_ohm:
        raise ValueError("need 0 < R(on) < R(off)")
    arm = rfin_off_ohm / (1 + ref_ratio)
    return 1 / (1 / rfin_on_ohm - 1 / rfin_off_ohm) - arm


def load_standard_gamma(frequency, switch_ohm, switch_delta_farad):
    """Reflection of the electrode in air with the termination switch on."""
    omega = 2 * np.pi * frequency
    admittance = (1 / electrode_impedance(frequency) + 1 / switch_ohm
                  + 1j * omega * switch_delta_farad)
    return gamma(1 / admittance)

# Admittance that the termination switch adds at port when on, as a
# capacitance beside its DC resistance. Taken from the extracted switch at tt
# with `signoff sim signoff/savor_term_switch.toml term_switch_off --corner tt`
# (step_ff, at 2.01 GHz), on the drawing with strapped source columns. The
# schematic gave -18.5 fF and the first drawing -24.7 fF.
SWITCH_DELTA_FARAD = -25.6e-15
