# ============================================================================
# flips.py  Flip probability, Hamming distance and unstable bits
# ============================================================================
"""p_i = Phi(-|V_os,i| / sigma), HD = mean_i 2 p_i (1 - p_i), and a bit is
unstable above p_i = 1 %. Enrollment is one power-up at the same corner and
code, so a bit differs from it with probability 2 p (1 - p)."""

import numpy as np
from scipy.special import ndtr

UNSTABLE_ABOVE = 0.01


def in_sigmas(offsets, sigma):
    """Each cell's offset over the noise, both in volts."""
    offsets = np.asarray(offsets, dtype=float)
    if not sigma > 0 or not np.isfinite(sigma):
        raise ValueError(f"noise sigma must be positive, not {sigma}")
    if np.any(~np.isfinite(offsets)):
        raise ValueError("an offset is not a number")
    return offsets / sigma


def probabilities(offsets, sigma):
    """Flip probability of each cell from its offset and the noise, in volts."""
    return ndtr(-np.abs(in_sigmas(offsets, sigma)))


def hd_pct(probabilities):
    """Expected intra-chip Hamming distance against one enrollment, in %."""
    probabilities = np.asarray(probabilities, dtype=float)
    return float(100.0 * np.mean(2 * probabilities * (1 - probabilities)))


def unstable(probabilities, limit=UNSTABLE_ABOVE):
    return int(np.count_nonzero(np.asarray(probabilities) > limit))
