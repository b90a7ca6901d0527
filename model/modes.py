# ============================================================================
# modes.py  Voted, masked and across-temperature Hamming distance
# ============================================================================
"""q_i = Phi(V_os,i / sigma) is the chance that cell i powers up to 1, and
the votes of a row are independent power-ups. N and M are odd.

    Q_N(q)  = sum over j >= (N + 1) / 2 of C(N, j) q^j (1 - q)^(N - j)
    HD_N    = mean_i 2 Q_N(q_i) (1 - Q_N(q_i))
    keep1_i = prod_e q_i,e^M,   keep0_i = prod_e (1 - q_i,e)^M
    HD_mask = sum_i [keep1_i (1 - Q_N(q_i,r)) + keep0_i Q_N(q_i,r)] / sum_i (keep1_i + keep0_i)
    masked  = 1 - mean_i (keep1_i + keep0_i)

For odd N, 1 - Q_N(q) = Q_N(1 - q), so both sides are summed from their own
chance and a cell far from its flip point keeps its small side.
"""

from math import comb

import numpy as np
from scipy.special import ndtr

from .flips import in_sigmas


def chances(offsets, sigma):
    """(q, 1 - q) of every cell from its offset and the noise, in volts."""
    ratio = in_sigmas(offsets, sigma)
    return ndtr(ratio), ndtr(-ratio)


def votes(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1 or count % 2 == 0:
        raise ValueError(f"a vote count must be odd and positive, not {count}")
    return count


def split(one, zero):
    """Checked (q, 1 - q) arrays of the same shape."""
    one, zero = np.asarray(one, dtype=float), np.asarray(zero, dtype=float)
    if one.shape != zero.shape:
        raise ValueError("the chances of 1 and of 0 differ in shape")
    if np.any(~np.isfinite(one)) or np.any(~np.isfinite(zero)):
        raise ValueError("a chance is not a number")
    if np.any(one < 0) or np.any(one > 1) or np.any(zero < 0) or np.any(zero > 1):
        raise ValueError("a chance lies outside 0 to 1")
    if np.any(np.abs(one + zero - 1) > 1e-9):
        raise ValueError("the chances of 1 and of 0 do not add up to one")
    return one, zero


def majority(one, zero, count):
    """Q_N: the chance that the majority of count power-ups is 1."""
    one, zero = split(one, zero)
    count = votes(count)
    return sum(comb(count, j) * one ** j * zero ** (count - j) for j in range((count + 1) // 2, count + 1))


def hd_voted_pct(one, zero, count):
    """HD_N in %, read and enrollment both voted count times."""
    return float(100.0 * np.mean(2 * majority(one, zero, count) * majority(zero, one, count)))


def kept(enrollments, count):
    """(keep1, keep0) of every cell: unanimous and equal at every enrollment
    of count votes. enrollments holds a (q, 1 - q) pair for each."""
    enrollments = [split(one, zero) for one, zero in enrollments]
    if not enrollments:
        raise ValueError("no enrollment to keep bits from")
    if len({one.shape for one, _ in enrollments}) != 1:
        raise ValueError("the enrollments hold different numbers of cells")
    count = votes(count)
    keep1 = np.prod([one ** count for one, _ in enrollments], axis=0)
    keep0 = np.prod([zero ** count for _, zero in enrollments], axis=0)
    return keep1, keep0


def masked(enrollments, read, enrolled_votes, read_votes):
    """(HD_mask %, masked share %) of a read of read_votes at the read's
    (q, 1 - q), against enrollments of enrolled_votes each."""
    keep1, keep0 = kept(enrollments, enrolled_votes)
    one, zero = split(*read)
    if one.shape != keep1.shape:
        raise ValueError("the read and the enrollments hold different numbers of cells")
    unmasked = keep1 + keep0
    if not np.sum(unmasked) > 0:
        raise ValueError("the mask leaves no bit")
    differ = keep1 * majority(zero, one, read_votes) + keep0 * majority(one, zero, read_votes)
    return float(100.0 * np.sum(differ) / np.sum(unmasked)), float(100.0 * (1.0 - np.mean(unmasked)))
