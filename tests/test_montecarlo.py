# ============================================================================
# test_montecarlo.py  Statistics of the array over seeds
# ============================================================================
import math

import pytest

import montecarlo


def die(bit):
    return [[bit(row, column) for column in range(16)] for row in range(16)]


def test_inter_die_hd_of_known_dies():
    zeros, ones = die(lambda r, c: 0), die(lambda r, c: 1)
    half = die(lambda r, c: c % 2)
    assert montecarlo.inter_die_hd([zeros, ones, half]) == [100.0, 50.0, 50.0]
    assert montecarlo.inter_die_hd([half, zeros]) == [50.0]


def test_inter_die_hd_needs_two_dies():
    with pytest.raises(ValueError):
        montecarlo.inter_die_hd([die(lambda r, c: 0)])


def test_aliasing_counts_each_position():
    first, second = die(lambda r, c: r == 0), die(lambda r, c: c == 0)
    shares = montecarlo.aliasing([first, second, first, first])
    assert shares[0] == 100.0          # r00c00 is one in every die
    assert shares[1] == 75.0           # r00c01 in the three copies of the first
    assert shares[16] == 25.0          # r01c00 only in the second
    assert shares[17] == 0.0


def test_correlation_known_answers_and_sign():
    assert montecarlo.correlation([0, 1, 0, 1], [0, 1, 0, 1]) == pytest.approx(1.0)
    assert montecarlo.correlation([0, 1, 0, 1], [1, 0, 1, 0]) == pytest.approx(-1.0)
    assert montecarlo.correlation([0, 0, 1, 1], [0, 1, 0, 1]) == pytest.approx(0.0)


def test_correlation_without_spread_fails():
    with pytest.raises(ValueError):
        montecarlo.correlation([1, 1, 1], [0, 1, 0])
    with pytest.raises(ValueError):
        montecarlo.correlation([1, 0], [0, 1, 0])


def test_adjacent_correlation_tells_rows_from_columns():
    stripes = die(lambda r, c: r % 2)     # equal along a row, opposite down a column
    other = die(lambda r, c: (r // 2) % 2)
    across, count, bound = montecarlo.adjacent_correlation([stripes, other], True)
    down, count_down, _ = montecarlo.adjacent_correlation([stripes, other], False)
    assert across == pytest.approx(1.0) and down < 0
    assert count == count_down == 2 * 16 * 15
    assert bound == pytest.approx(1.96 / math.sqrt(480))
