# ============================================================================
# test_powerdown.py  Windows, currents and failures of the power-down bench
# ============================================================================
import pytest

import powerdown
from energy import SimulationError


def test_windows_follow_done_and_en_falling():
    idle, off = powerdown.windows(3.825e-6, 4.95e-6)
    # DONE on the OFF-entry edge, then 1 us
    assert idle == pytest.approx((4.825e-6, 4.925e-6))
    assert off == pytest.approx((5.95e-6, 6.15e-6))


def test_current_is_charge_over_time():
    assert powerdown.current_na(-20e-15, (5.95e-6, 6.15e-6)) == pytest.approx(100.0)
    assert powerdown.current_na(-40e-15, (5.95e-6, 6.15e-6)) == pytest.approx(200.0)


def logs(core_done=3.8256e-6, sequencer_done=3.8257e-6):
    core = f"idle_charge = -2e-15\nt_done = {core_done}\n"
    sequencer = f"idle_charge = -3e-15\nt_done = {sequencer_done}\n"
    return core, sequencer


def test_currents_add_core_and_sequencer():
    idle, off = powerdown.windows(3.825e-6, 4.95e-6)
    core, sequencer = logs()
    numbers = powerdown.currents(core, sequencer, -1e-15, -4e-15, idle, off)
    assert numbers["idle_core_na"] == pytest.approx(20.0)
    assert numbers["idle_sequencer_na"] == pytest.approx(30.0)
    assert numbers["idle_na"] == pytest.approx(50.0)
    assert numbers["idd_core_na"] == pytest.approx(5.0)
    assert numbers["idd_sequencer_na"] == pytest.approx(20.0)
    assert numbers["idd_na"] == pytest.approx(25.0)
    assert numbers["done_us"] == pytest.approx(3.8257)


def test_done_late_or_missing_fails():
    idle, off = powerdown.windows(3.825e-6, 4.95e-6)
    for core, sequencer in (logs(sequencer_done=4.2e-6), logs(core_done=4.9e-6),
                            ("idle_charge = -2e-15\n", logs()[1])):
        with pytest.raises(SimulationError):
            powerdown.currents(core, sequencer, -1e-15, -4e-15, idle, off)


def test_core_body_stops_after_the_power_down_window():
    lines = powerdown.core_body(6.2e-6).split("\n")
    assert [line for line in lines if line.startswith(".tran")] == [".tran 10n 6.2e-06"]
    assert not [line for line in lines if line.lower().startswith(".meas")]
    assert any("powerdown_timing.inc" in line for line in lines)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert powerdown.main() == 1
