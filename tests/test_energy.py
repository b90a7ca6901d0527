# ============================================================================
# test_energy.py  Energy sum and window of the energy bench
# ============================================================================
import pytest

import energy


def test_energy_is_supply_charge_times_vdd():
    # 1 nC drawn by the core and 0.5 nC by the sequencer at 1.8 V
    assert energy.energy_nj(-1e-9, -0.5e-9, 1.8) == pytest.approx(2.7)
    assert energy.energy_nj(-0.5e-9, -1e-9, 1.8) == pytest.approx(2.7)
    assert energy.energy_nj(-1e-9, 0.0, 1.62) == pytest.approx(1.62)


def test_window_follows_the_evaluation_timing():
    rise, fall = energy.enable_edges()
    assert rise == pytest.approx(1.3e-6)
    assert fall == pytest.approx(8.7e-6)
    assert fall > rise


def test_value_reads_the_last_print():
    assert energy.value("supply_charge = -2e-10\nsupply_charge = -3e-10\n", "supply_charge") == pytest.approx(-3e-10)
    with pytest.raises(energy.SimulationError):
        energy.value("supply_charge = failed\n", "supply_charge")
    with pytest.raises(energy.SimulationError):
        energy.value("other = 1\n", "supply_charge")


def test_whole_circuit_keeps_no_cell_probes():
    body = energy.whole_circuit()
    assert "array_probes" not in body
    assert ".save vdd#branch" in body
    assert ".tran" in body


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert energy.main() == 1


def test_off_entry_window_starts_at_en_falling():
    lines = energy.off_entry_measures(8.7e-6)
    assert "from=8.7e-06 to=8.9e-06" in lines[0]
    assert lines[1].startswith(".meas tran off_entry_peak max par('-i(vdd)')")
    assert "rise=1 td=8.7e-06" in lines[2]
