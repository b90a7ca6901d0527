# ============================================================================
# test_stability.py  Decks and failure paths of the stability bench
# ============================================================================
import stability


def test_deck_probes_every_cell_after_fullon():
    text = stability.deck(".param vdd=1.62\n", "/tmp/cells.spice")
    assert text.count(".meas tran state_") == 256
    assert text.count(".meas tran split_") == 256
    assert "state_r15c15 find v(xarray.xr15c15_q)" in text
    # FULLON at 0.7 us + 84 cycles, states 100 ns later
    assert "at=5.0e-06" in text or "at=5e-06" in text
    assert text.rstrip().endswith(".end")


def test_corner_supply_is_the_last_parameter():
    text = stability.deck(".param vdd=1.62\n", "/tmp/cells.spice")
    last = [line for line in text.split("\n") if line.startswith(".param vdd")][-1]
    assert last == ".param vdd=1.62"


def test_reference_is_typical_with_the_same_seed():
    header = stability.reference_header(2)
    assert ".param MC_MM_SWITCH=1" in header
    assert "parameters_fet_tt.spice" in header
    assert ".option seed=2" in header
    assert ".temp 27" in header


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main() == 1
