# ============================================================================
# test_array_log.py  Per-cell measures and array figures
# ============================================================================
import math

import pytest

from array_log import LogError, agreeing, logic, ones_pct, read_cells, read_value, split_rms_mv, split_slope_ratio
from logs import cell_log


def test_cells_land_in_their_row_and_column():
    text = cell_log(["state"], value=lambda kind, row, column: row + column / 100)
    grid = read_cells(text, ["state"])["state"]
    assert grid[3][7] == pytest.approx(3.07)
    assert grid[7][3] == pytest.approx(7.03)


def test_missing_cell_fails():
    text = cell_log(["state"], skip={("state", 15, 15)})
    with pytest.raises(LogError, match="state_r15c15"):
        read_cells(text, ["state"])


def test_garbled_value_fails():
    text = cell_log(["state"]).replace("state_r02c02        =  0.000000e+00", "state_r02c02        =  failed")
    with pytest.raises(LogError, match="not a number"):
        read_cells(text, ["state"])


def test_value_needs_its_name():
    assert read_value("vdd_v = 1.62\n", "vdd_v") == pytest.approx(1.62)
    with pytest.raises(LogError):
        read_value("vdd = 1.62\n", "vdd_v")
    with pytest.raises(LogError):
        read_value("vdd_v = nan\n", "vdd_v")


def test_logic_is_against_half_the_supply():
    assert logic([[0.95, 0.85]], 1.8) == [[True, False]]
    assert logic([[0.95, 0.85]], 1.62) == [[True, True]]


def test_ones_and_agreement():
    ones = [[True] * 16 for _ in range(4)] + [[False] * 16 for _ in range(12)]
    assert ones_pct(ones) == pytest.approx(25.0)
    flipped = [row[:] for row in ones]
    flipped[0][0] = False
    flipped[15][15] = True
    assert agreeing(ones, flipped) == 254
    assert agreeing(flipped, ones) == 254


def test_split_is_rms_about_half_of_vvdd():
    grid = [[0.2 + (0.1 if (row + column) % 2 else -0.1) for column in range(16)] for row in range(16)]
    assert split_rms_mv(grid) == pytest.approx(100.0)
    assert split_rms_mv([[0.2] * 16 for _ in range(16)]) == pytest.approx(0.0)
    assert split_rms_mv([[0.4] * 16 for _ in range(16)]) == pytest.approx(200.0)
    assert not math.isnan(split_rms_mv(grid))


def ramp_cells(slope, start=1e-6, spread=1e-9):
    """Part times 1 ns apart in shuffled cell order on a ramp of the given V/s, and VVDD then."""
    order = [(7 * index) % 256 for index in range(256)]
    times = [[start + spread * order[16 * row + column] for column in range(16)] for row in range(16)]
    volts = [[slope * (t - start) + 0.3 for t in row] for row in times]
    return times, volts


def test_split_slope_of_a_straight_ramp_is_one():
    times, volts = ramp_cells(0.45e6)
    vdd = 1.8
    t10, t90 = 0.0, 0.8 * vdd / 0.45e6
    assert split_slope_ratio(times, volts, t10, t90, vdd) == pytest.approx(1.0)


def test_split_slope_catches_a_step_twice_as_steep():
    times, volts = ramp_cells(0.9e6)
    vdd = 1.8
    assert split_slope_ratio(times, volts, 0.0, 0.8 * vdd / 0.45e6, vdd) == pytest.approx(2.0)
    assert split_slope_ratio(times, volts, 0.0, 0.8 * vdd / 1.8e6, vdd) == pytest.approx(0.5)


def test_split_slope_takes_the_earliest_and_the_median_in_either_order():
    times, volts = ramp_cells(0.45e6)
    # the earliest cell moved to the far corner, and a late one to the first
    times[0][0], times[15][15] = times[15][15], times[0][0]
    volts[0][0], volts[15][15] = volts[15][15], volts[0][0]
    assert split_slope_ratio(times, volts, 0.0, 0.8 * 1.8 / 0.45e6, 1.8) == pytest.approx(1.0)


def test_split_slope_fails_when_the_cells_part_together():
    times = [[1e-6] * 16 for _ in range(16)]
    volts = [[0.3] * 16 for _ in range(16)]
    with pytest.raises(LogError, match="same time"):
        split_slope_ratio(times, volts, 0.0, 1e-6, 1.8)


def test_split_slope_fails_on_a_reversed_ramp():
    times, volts = ramp_cells(0.45e6)
    with pytest.raises(LogError, match="90 %"):
        split_slope_ratio(times, volts, 2e-6, 1e-6, 1.8)
