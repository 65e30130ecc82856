# ============================================================================
# __init__.py  SAVOR phasor extraction and one-port correction
# ============================================================================

from savor.correction import (ErrorTerms, correct, error_terms, measure,
                              read_touchstone, standard_reflections,
                              write_touchstone)
from savor.phasor import read_wrdata, tone_phasor
from savor.standards import (electrode_impedance, gamma, load_standard_gamma,
                             switch_resistance)

__all__ = ["ErrorTerms", "correct", "error_terms", "measure", "read_touchstone",
           "standard_reflections", "write_touchstone", "read_wrdata", "tone_phasor",
           "electrode_impedance", "gamma", "load_standard_gamma",
           "switch_resistance"]
