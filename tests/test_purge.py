# ============================================================================
# test_purge.py  Residual, timing and deck of the purge bench
# ============================================================================
import pytest

import purge
from array_log import LogError
from logs import cell_log

CHECKER = [[(row + column) % 2 == 0 for column in range(16)] for row in range(16)]


def purged_log(q=lambda row, column: 0.0, qb=lambda row, column: 0.0, held=None, skip=()):
    """A purge run's log: Q and QB at the end of OFF, and held Q at OFF entry
    (by default the checkerboard preload at 1.8 V)."""
    held = held or (lambda row, column: 1.8 if CHECKER[row][column] else 0.0)
    values = {"q": q, "qb": qb, "held": held}
    return cell_log(["q", "qb", "held"], value=lambda kind, row, column: values[kind](row, column), skip=skip)


# ----------------------------------------------------------------------------
# Residual
# ----------------------------------------------------------------------------
def test_residual_of_a_clean_purge_is_zero():
    numbers, _ = purge.residual(purged_log(), CHECKER)
    assert numbers["residual_mv"] == 0.0
    assert numbers["node_max_mv"] == 0.0


def test_residual_is_the_largest_difference_in_mv():
    # r02c03 is 0.3 mV apart, r09c11 0.05 mV, every other cell 0.01 mV
    def q(row, column):
        return {(2, 3): 0.4e-3, (9, 11): 0.15e-3}.get((row, column), 0.11e-3)

    numbers, worst = purge.residual(purged_log(q=q, qb=lambda row, column: 0.1e-3), CHECKER)
    assert numbers["residual_mv"] == pytest.approx(0.3)
    assert numbers["node_max_mv"] == pytest.approx(0.4)
    assert numbers["node_min_mv"] == pytest.approx(0.1)
    assert worst == (2, 3)


@pytest.mark.parametrize("first, second", [((1, 1), (14, 14)), ((14, 14), (1, 1))])
def test_worst_cell_is_found_in_either_order(first, second):
    def q(row, column):
        return {first: 0.2e-3, second: 0.5e-3}.get((row, column), 0.0)

    numbers, worst = purge.residual(purged_log(q=q), CHECKER)
    assert worst == second
    assert numbers["residual_mv"] == pytest.approx(0.5)


def test_residual_counts_qb_above_q():
    numbers, worst = purge.residual(purged_log(qb=lambda row, column: 0.7e-3 if (row, column) == (5, 6) else 0.0),
                                    CHECKER)
    assert numbers["residual_mv"] == pytest.approx(0.7)
    assert worst == (5, 6)


def test_kept_residual_follows_the_held_value():
    # r00c00 held Q high and r00c01 Q low: Q above QB leans toward the old
    # value in the first and away from it in the second.
    def q(row, column):
        return {(0, 0): 0.2e-3, (0, 1): 0.6e-3}.get((row, column), 0.0)

    numbers, _ = purge.residual(purged_log(q=q), CHECKER)
    assert numbers["residual_kept_mv"] == pytest.approx(0.2)
    numbers, _ = purge.residual(purged_log(qb=q), CHECKER)
    assert numbers["residual_kept_mv"] == pytest.approx(0.6)


def test_missing_or_garbled_cell_fails():
    with pytest.raises(LogError):
        purge.residual(purged_log(skip={("qb", 7, 7)}), CHECKER)
    garbled = purged_log().replace("q_r03c04        =  0.000000e+00", "q_r03c04        =  failed")
    assert garbled != purged_log()
    with pytest.raises(LogError):
        purge.residual(garbled, CHECKER)


# ----------------------------------------------------------------------------
# Preload
# ----------------------------------------------------------------------------
def test_preload_is_the_complement_of_the_reference():
    grid = purge.complement(CHECKER)
    assert grid[0][0] is False and grid[0][1] is True
    assert purge.complement(grid) == CHECKER


def test_held_preload_passes():
    purge.check_held(purged_log(), CHECKER)


def test_cell_that_lost_its_preload_fails():
    with pytest.raises(LogError, match="r04c04"):
        purge.check_held(purged_log(held=lambda row, column: 0.0 if (row, column) == (4, 4) or not CHECKER[row][column]
                                    else 1.8), CHECKER)
    with pytest.raises(LogError):
        purge.check_held(purged_log(), purge.complement(CHECKER))


# ----------------------------------------------------------------------------
# Purge timing
# ----------------------------------------------------------------------------
def timing_log(rises, entry=100e-9, sg=140e-9):
    lines = [f"t_pd = {entry:.6e}", f"t_sg = {sg:.6e}"]
    lines += [f"t_wl{line} = {time:.6e}" for line, time in enumerate(rises)]
    return "\n".join(lines) + "\n"


def test_purge_delay_is_the_first_word_line():
    rises = [150e-9 + 3e-9 * (line // 4) for line in range(16)]
    numbers = purge.purge_timing(timing_log(rises))
    assert numbers["purge_delay_ns"] == pytest.approx(50.0)
    assert numbers["purge_last_ns"] == pytest.approx(59.0)
    assert numbers["sg_delay_ns"] == pytest.approx(40.0)


def test_purge_delay_in_either_order():
    rises = [160e-9 - 1e-9 * line for line in range(16)]
    numbers = purge.purge_timing(timing_log(rises))
    assert numbers["purge_delay_ns"] == pytest.approx(45.0)
    assert numbers["purge_last_ns"] == pytest.approx(60.0)


def test_word_line_before_pd_fails():
    with pytest.raises(LogError):
        purge.purge_timing(timing_log([90e-9] + [150e-9] * 15))


def test_missing_word_line_fails():
    text = timing_log([150e-9] * 16).replace("t_wl9 = 1.500000e-07\n", "t_wl9 = failed\n")
    with pytest.raises(LogError):
        purge.purge_timing(text)
    with pytest.raises(LogError):
        purge.purge_timing(timing_log([150e-9] * 16).replace("t_pd", "t_other"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def reference_log(states):
    return cell_log(["state"], value=lambda kind, row, column: 1.8 if states[row][column] else 0.0)


def test_figures_from_both_runs():
    ones = [[column < 4 for column in range(16)] for row in range(16)]
    full = purged_log(q=lambda row, column: 2e-5) + timing_log([150e-9] * 16) + "vvdd_purged = 1.0e-04\n"
    numbers, worst = purge.figures(reference_log(ones), full, CHECKER)
    assert numbers["reference_ones_pct"] == pytest.approx(25.0)
    assert numbers["vvdd_purged_mv"] == pytest.approx(0.1)
    assert numbers["residual_mv"] == pytest.approx(0.02)
    assert numbers["purge_delay_ns"] == pytest.approx(50.0)
    assert worst == (0, 0)


def test_figures_fail_on_a_lost_preload():
    full = purged_log() + timing_log([150e-9] * 16) + "vvdd_purged = 1.0e-04\n"
    with pytest.raises(LogError):
        purge.figures(reference_log(CHECKER), full, purge.complement(CHECKER))
    with pytest.raises(LogError):
        purge.figures(reference_log(CHECKER), full.replace("vvdd_purged", "vvdd_other"), CHECKER)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
HEADER = ".lib models tt_mm\n.option seed=1\n.temp 27\n.param vdd=1.62\n"


def devices(text):
    """Instance lines outside subcircuit definitions."""
    found, inside = [], False
    for line in text.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        inside = (inside or word == ".subckt") and word != ".ends"
        if not inside and word[:1] in ("x", "m"):
            found.append(word)
    return found


def test_purge_deck_holds_the_preload_without_uic():
    text = purge.deck(HEADER, "/tmp/cells.spice", CHECKER)
    assert text.count("\n.ic ") == 256
    assert ".ic v(xcore.xarray.xr00c00_q)=1.62 v(xcore.xarray.xr00c00_qb)=0" in text
    assert ".ic v(xcore.xarray.xr00c01_q)=0 v(xcore.xarray.xr00c01_qb)=1.62" in text
    assert "uic" not in text.lower()
    assert ".param powered=1 " in text


def test_purge_deck_measures_after_the_shortest_off():
    text = purge.deck(HEADER, "/tmp/cells.spice", CHECKER)
    # OFF entered at 100 ns, eight cycles of 50 ns
    assert "q_r15c15 find v(xcore.xarray.xr15c15_q) at=5e-07" in text
    assert "qb_r00c00 find v(xcore.xarray.xr00c00_qb) at=5e-07" in text
    assert "held_r00c00 find v(xcore.xarray.xr00c00_q) at=1e-07" in text
    assert text.count(".meas tran t_wl") == 16
    assert ".meas tran state_" not in text
    assert text.rstrip().endswith(".end")


def test_core_is_the_first_device():
    for preload in (None, CHECKER):
        text = purge.deck(HEADER, "/tmp/cells.spice", preload)
        assert devices(text)[0] == "xcore"


def test_reference_deck_starts_in_off_with_no_preload():
    text = purge.deck(HEADER, "/tmp/cells.spice")
    assert ".ic" not in text
    assert ".param powered=0 " in text
    assert text.count(".meas tran state_") == 256
    assert "state_r15c15 find v(xcore.xarray.xr15c15_q) at=1.25e-06" in text
    assert "t_wl" not in text


def test_step_and_timing():
    assert ".tran 1n 5.02e-07 0 5e-10" in purge.deck(HEADER, "/tmp/cells.spice", CHECKER)
    assert ".tran 1n 5.02e-07 0 2.5e-10" in purge.deck(HEADER, "/tmp/cells.spice", CHECKER, max_step=0.25e-9)
    assert ".tran 1n 1.3e-06 0 1e-09" in purge.deck(HEADER, "/tmp/cells.spice")
    assert purge.T_ARM - purge.T_OFF == pytest.approx(400e-9)
    assert purge.T_FULL - purge.T_START == pytest.approx(450e-9)


def test_header_without_supply_fails():
    with pytest.raises(LogError):
        purge.deck(".option seed=1\n", "/tmp/cells.spice", CHECKER)
    assert purge.supply(".param vdd=1.8\n.param vdd=1.98\n") == pytest.approx(1.98)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert purge.main([]) == 1
