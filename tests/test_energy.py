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
    assert rise == pytest.approx(0.2e-6)
    assert fall == pytest.approx(8e-6)
    assert rise < energy.timing_value("t_off_entry") < fall


def test_a_timing_without_the_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(energy, "ROOT", tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "evaluation_timing.inc").write_text(".param en_rise=0.2u\n")
    assert energy.timing_value("en_rise") == pytest.approx(0.2e-6)
    with pytest.raises(energy.SimulationError, match="en_fall"):
        energy.enable_edges()


def test_timing_reads_param_lines_only_and_refuses_a_garbled_value():
    text = "* en_fall=9u in a comment\n.param en_rise=0.2u en_fall=8u pulses=1000\n"
    assert energy.timing_parameters(text=text) == pytest.approx({"en_rise": 0.2e-6, "en_fall": 8e-6, "pulses": 1000})
    with pytest.raises(energy.SimulationError, match="en_fall"):
        energy.timing_parameters(text=".param en_fall=1.2.3u\n")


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


def test_off_entry_window_starts_at_the_edge():
    lines = energy.off_entry_measures(7.525e-6)
    assert "from=7.525e-06 to=7.725e-06" in lines[0]
    assert lines[1].startswith(".meas tran off_entry_peak max par('-i(vdd)')")
    assert "rise=1 td=7.515e-06" in lines[2]


def test_clamp_must_rise_just_after_the_edge():
    assert energy.clamp_delay(7.525e-6, 7.5257e-6) == pytest.approx(0.7e-9)
    # a rise before the edge, or one far after it, means the window missed the OFF entry
    for late in (7.52e-6, 7.535e-6, 7.575e-6):
        with pytest.raises(energy.SimulationError, match="outside the window"):
            energy.clamp_delay(7.525e-6, late)


def test_ramp_cycles_leave_out_the_edges_that_enter_and_leave_ramp():
    # START on the edge at 0.825 us, FULLON 9 cycles later at k = 0
    assert energy.ramp_edges(0) == pytest.approx((0.825e-6, 1.275e-6))
    begin, end, cycles = energy.ramp_cycles(0)
    assert (begin, end) == pytest.approx((0.865e-6, 1.215e-6))
    assert cycles == 7 == round((end - begin) / energy.CYCLE)
    assert energy.ramp_wait(15) - energy.ramp_wait(0) == 75


def test_ramp_cycle_charge_is_the_window_over_its_cycles():
    log = "ramp_charge = -7e-12\nt_start = 8.256e-07\nt_fullon = 1.2756e-06\n"
    assert energy.ramp_cycle_charge(log, 0) == pytest.approx(-1e-12)


def test_ramp_off_its_edges_fails():
    # START a cycle late, FULLON before its edge, each in turn
    for log in ("ramp_charge = -7e-12\nt_start = 8.756e-07\nt_fullon = 1.2756e-06\n",
                "ramp_charge = -7e-12\nt_start = 8.256e-07\nt_fullon = 1.2740e-06\n",
                "ramp_charge = -7e-12\nt_fullon = 1.2756e-06\n"):
        with pytest.raises(energy.SimulationError):
            energy.ramp_cycle_charge(log, 0)


def test_sequencer_alone_runs_in_its_own_timing():
    body = energy.sequencer_alone(2e-6, "energy_sequencer_timing.inc")
    assert body.startswith(".include $ROOT/bench/energy_sequencer_timing.inc\n")
    assert ".tran 10n 2e-06" in body
    assert "v(start) v(fullon)" in body
    rise, fall = energy.enable_edges("energy_sequencer_timing.inc")
    # CLK stops low on the edge where EN falls: the 34th clock falls at 1.7 us
    assert fall == pytest.approx(25e-9 + 33 * 50e-9 + 25e-9)
    # the run reaches the end of its second row's read before EN falls
    assert energy.state_windows(rise, fall)["read"][1] < fall


def test_state_windows_hold_each_state_from_10_ns_before_its_edges():
    windows = energy.state_windows(0.2e-6, 1.7e-6)
    expected = {"sync": (0.2, 0.265, 0), "purge": (0.265, 0.615, 7), "arm": (0.615, 0.815, 4),
                "ramp": (0.815, 1.265, 9), "fullon": (1.265, 1.365, 2), "read": (1.365, 1.665, 6),
                "tail": (2.0, 2.1, 0)}
    assert list(windows) == list(expected)
    for name, (begin, end, cycles) in expected.items():
        assert windows[name][0] == pytest.approx(begin * 1e-6)
        assert windows[name][1] == pytest.approx(end * 1e-6)
        assert windows[name][2] == cycles
    # the windows follow one another with no gap up to the read's end
    names = list(expected)[:-1]
    for first, second in zip(names, names[1:]):
        assert windows[first][1] == pytest.approx(windows[second][0])


def test_sequencer_charge_counts_every_state_of_the_evaluation():
    windows = energy.state_windows(0.2e-6, 1.7e-6)
    charges = {name: 0.0 for name in windows}
    # 7 pC over the purge's 7 cycles: the run's purge, and DONE's 8 counting cycles
    charges["purge"] = -7e-12
    assert energy.sequencer_charge(charges, 0.0, windows, 15, 9e-6) == pytest.approx(-15e-12)
    charges["purge"] = 0.0
    # 1 pC a RAMP cycle: the 75 further cycles of k = 15
    assert energy.sequencer_charge(charges, -1e-12, windows, 15, 9e-6) == pytest.approx(-75e-12)
    assert energy.sequencer_charge(charges, -1e-12, windows, 0, 9e-6) == pytest.approx(0.0)
    # 6 pC over two rows: 49 read cycles
    charges["read"] = -6e-12
    assert energy.sequencer_charge(charges, 0.0, windows, 15, 9e-6) == pytest.approx(-49e-12)
    charges["read"] = 0.0
    # 10 nA of leakage from DONE's count (7.965 us) to the window's end
    charges["tail"] = -10e-9 * 0.1e-6
    assert energy.sequencer_charge(charges, 0.0, windows, 15, 9e-6) == pytest.approx(-10e-9 * 1.035e-6)
    with pytest.raises(energy.SimulationError, match="before the sequencer"):
        energy.sequencer_charge(charges, 0.0, windows, 15, 7e-6)


def test_sequencer_measures_have_names_of_their_own():
    windows = energy.state_windows(0.2e-6, 1.7e-6)
    lines = [*energy.ramp_measures(0), *energy.state_measures(windows)]
    names = [line.split()[2] for line in lines]
    assert len(names) == len(set(names))
