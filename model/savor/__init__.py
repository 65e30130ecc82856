# ============================================================================
# __init__.py  SAVOR phasor extraction and one-port correction
# ============================================================================

from savor.correction import correct, error_terms
from savor.phasor import read_wrdata, tone_phasor
from savor.standards import (electrode_impedance, gamma, load_standard_gamma,
                             switch_resistance)

__all__ = ["correct", "error_terms", "read_wrdata", "tone_phasor",
           "electrode_impedance", "gamma", "load_standard_gamma",
           "switch_resistance"]
