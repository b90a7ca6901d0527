# ============================================================================
# test_modes.py  Known answers of the voted and masked model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

from model import modes

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model_hd  # noqa: E402


def pair(*chances):
    one = np.array(chances, dtype=float)
    return one, 1.0 - one


# ----------------------------------------------------------------------------
# Majority of N power-ups
# ----------------------------------------------------------------------------
def test_majority_of_three_and_five_by_hand():
    # Q_3 = 3 q^2 - 2 q^3, Q_5 = 10 q^3 (1 - q)^2 + 5 q^4 (1 - q) + q^5
    assert modes.majority(*pair(0.1, 0.3), 3) == pytest.approx([0.028, 0.216])
    assert modes.majority(*pair(0.1, 0.3), 5) == pytest.approx([0.00856, 0.16308])
    assert modes.majority(*pair(0.1, 0.3), 1) == pytest.approx([0.1, 0.3])


def test_majority_is_symmetric():
    one, zero = pair(0.2, 0.45, 0.9)
    assert modes.majority(one, zero, 7) + modes.majority(zero, one, 7) == pytest.approx(np.ones(3))


def test_voted_hd_at_the_ends():
    assert modes.hd_voted_pct(*pair(0.0, 1.0), 5) == 0.0
    assert modes.hd_voted_pct(*pair(0.5, 0.5), 5) == pytest.approx(50.0)
    # one vote is the model's HD, 2 q (1 - q)
    assert modes.hd_voted_pct(*pair(0.1, 0.3), 1) == pytest.approx(100 * (0.18 + 0.42) / 2)


def test_voting_lowers_the_hd_of_a_weak_cell():
    weak = pair(0.2)
    assert modes.hd_voted_pct(*weak, 7) < modes.hd_voted_pct(*weak, 5) < modes.hd_voted_pct(*weak, 3) \
        < modes.hd_voted_pct(*weak, 1)


def test_far_cell_keeps_its_small_side():
    one, zero = modes.chances([0.012], 0.001)
    assert modes.majority(zero, one, 5)[0] > 0.0
    assert modes.hd_voted_pct(one, zero, 5) > 0.0


# ----------------------------------------------------------------------------
# Mask
# ----------------------------------------------------------------------------
def test_mask_catches_a_planted_weak_cell():
    # 255 cells far from their flip point, one at it
    offsets = np.r_[np.full(128, 0.05), np.full(127, -0.05), 0.0]
    read = modes.chances(offsets, 0.001)
    hd, share = modes.masked([read], read, 7, 5)
    kept = 2 * 0.5 ** 7
    assert share == pytest.approx(100 * (1 - kept) / 256)
    assert hd == pytest.approx(100 * kept * 0.5 / (255 + kept))
    assert hd < modes.hd_voted_pct(*read, 5) / 50


def test_mask_across_enrollments_needs_every_one_unanimous():
    cold, hot = pair(1.0, 1.0), pair(1.0, 0.0)
    hd, share = modes.masked([cold, hot], cold, 7, 5)
    assert share == pytest.approx(50.0)
    assert hd == 0.0


def test_mask_of_a_cell_that_flips_with_temperature():
    # unanimous 1 at both enrollments, read at a corner where it is 0 half the time
    hd, share = modes.masked([pair(1.0), pair(1.0)], pair(0.5), 7, 1)
    assert (hd, share) == (pytest.approx(50.0), 0.0)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [0, 2, -3, 1.0, True])
def test_bad_vote_count_fails(count):
    with pytest.raises(ValueError):
        modes.majority(*pair(0.2), count)


def test_bad_chances_fail():
    with pytest.raises(ValueError):
        modes.majority(np.array([1.2]), np.array([-0.2]), 3)
    with pytest.raises(ValueError):
        modes.majority(np.array([0.3]), np.array([0.3]), 3)
    with pytest.raises(ValueError):
        modes.majority(np.array([np.nan]), np.array([0.5]), 3)
    with pytest.raises(ValueError):
        modes.chances([0.001], 0.0)
    with pytest.raises(ValueError):
        modes.masked([pair(0.5, 0.5)], pair(0.5), 7, 5)
    with pytest.raises(ValueError):
        modes.masked([], pair(0.5), 7, 5)


def test_mask_that_keeps_nothing_fails():
    with pytest.raises(ValueError):
        modes.masked([pair(1.0), pair(0.0)], pair(0.5), 7, 5)


# ----------------------------------------------------------------------------
# Enrollment headers
# ----------------------------------------------------------------------------
HEADER = ".param MC_MM_SWITCH=1\n.include fet.spice\n.option seed=2\n.temp -40\n.param vdd=1.62\n"


def test_enrollment_header_moves_temperature_and_supply_alone():
    text = model_hd.at_temperature(HEADER, 85)
    assert text.split("\n")[:3] == HEADER.split("\n")[:3]
    assert model_hd.corner_setting(text) == (85.0, 1.8)
    assert text.count(".temp") == 1 and text.count(".param vdd") == 1


def test_header_without_temperature_fails():
    with pytest.raises(ValueError):
        model_hd.at_temperature(".param vdd=1.8\n", 27)
    with pytest.raises(ValueError):
        model_hd.corner_setting(".temp 27\n")


def test_enrollment_of_another_die_fails():
    shifts = {(0, 0, "PL"): 0.001, (0, 0, "PR"): -0.002}
    model_hd.same_die(shifts, dict(shifts), "hot")
    with pytest.raises(model_hd.MapError):
        model_hd.same_die(shifts, {**shifts, (0, 0, "PR"): -0.0021}, "hot")
