"""What the ADPLL needs from its TDC, from the application, before either TDC is simulated.

In-band phase noise set by TDC quantisation (uniform error, LSB^2/12, sampled at f_ref):

    L = (2 pi)^2 / 12 * (LSB / T_DCO)^2 / f_ref

Random TDC jitter adds (2 pi f_DCO sigma_j)^2 / f_ref on top; it is kept 10 dB below the
quantisation floor. The range must hold the phase error in lock with margin; acquisition
errors beyond the range saturate the code (bang-bang behaviour) and are handled by the loop's
frequency acquisition, not by the TDC range.
"""
from __future__ import annotations

import numpy as np

F_REF = 100e6            # requirement: 100 MHz reference
F_DCO = 2.4e9            # the application assumed here: a 2.4 GHz ISM-band ADPLL (N = 24)
L_TARGET_DBC = -100.0    # in-band phase-noise target at 2.4 GHz for the whole loop
TDC_SHARE_DB = 1.0       # the TDC floor must sit at least this far below the target
JITTER_BELOW_DB = 10.0   # jitter noise kept this far below the quantisation noise
LOCK_SIGMA_PS = 3.0      # rms phase error in lock (DCO + reference jitter seen at the PD)


def floor_dbc(lsb_s: float, f_dco: float = F_DCO, f_ref: float = F_REF) -> float:
    return float(10 * np.log10((2 * np.pi) ** 2 / 12 * (lsb_s * f_dco) ** 2 / f_ref))


def lsb_for_floor(l_dbc: float, f_dco: float = F_DCO, f_ref: float = F_REF) -> float:
    return float(np.sqrt(10 ** (l_dbc / 10) * f_ref * 12 / (2 * np.pi) ** 2) / f_dco)


def jitter_limit(lsb_s: float) -> float:
    """Jitter whose noise is JITTER_BELOW_DB under the quantisation noise of lsb_s."""
    return float(lsb_s / np.sqrt(12) * 10 ** (-JITTER_BELOW_DB / 20))


def range_needed(lsb_s: float) -> float:
    """Codes needed to hold +-6 sigma of the lock phase error around mid-scale."""
    return float(2 * 6 * LOCK_SIGMA_PS * 1e-12 / lsb_s)
