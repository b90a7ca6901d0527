# ============================================================================
# test_voted_energy.py  Window, figures and failures of the voted energy bench
# ============================================================================
import pytest

import voted_energy
from energy import SimulationError


def test_powerup_cycles_at_both_ends_of_the_code():
    assert voted_energy.powerup_cycles(15) == 102
    assert voted_energy.powerup_cycles(0) == 27


def test_window_holds_one_powerup_before_both_arm_edges():
    start, stop = voted_energy.window(15)
    assert start == pytest.approx(0.61e-6)
    assert stop == pytest.approx(5.71e-6)
    assert stop - start == pytest.approx(102 * 50e-9)
    assert start < voted_energy.FIRST_ARM < start + 50e-9


def test_timing_holds_votes_and_trim():
    timing = voted_energy.timing_parameters()
    assert timing["votes"] == 3
    assert timing["code"] == 15
    assert timing["recode"] == timing["code"]
    assert timing["en_rise"] == pytest.approx(0.2e-6)
    assert timing["en_fall"] > voted_energy.window(15)[1] + voted_energy.TAIL


def test_timing_reads_units_and_refuses_missing_or_garbled_values():
    text = ".param en_rise=0.2u en_fall=20u\n.param code=15 recode=15 t_recode=3u votes=3\n"
    timing = voted_energy.timing_parameters(text)
    assert timing["en_fall"] == pytest.approx(20e-6)
    assert timing["recode"] == 15
    assert timing["t_recode"] == pytest.approx(3e-6)
    with pytest.raises(SimulationError, match="votes"):
        voted_energy.timing_parameters(text.replace(" votes=3", ""))
    with pytest.raises(SimulationError, match="code"):
        voted_energy.timing_parameters(text.replace(" code=15", " code=fifteen"))
    with pytest.raises(SimulationError):
        voted_energy.timing_parameters("")


def test_figures_from_known_charges():
    # 40 pC in the core and 80 pC in the sequencer at 1.8 V, seven votes
    numbers = voted_energy.figures(-40e-12, -80e-12, 1.8, 15, 3)
    assert numbers["core_powerup_nj"] == pytest.approx(0.072)
    assert numbers["sequencer_powerup_nj"] == pytest.approx(0.144)
    assert numbers["fingerprint_nj"] == pytest.approx(112 * 0.216)
    assert numbers["sequencer_pj_per_cycle"] == pytest.approx(144 / 102)
    assert numbers["powerup_cycles"] == 102
    assert numbers["window_start_us"] == pytest.approx(0.61)
    assert numbers["window_stop_us"] == pytest.approx(5.71)


def test_figures_keep_core_and_sequencer_apart():
    numbers = voted_energy.figures(-80e-12, -40e-12, 1.8, 15, 3)
    assert numbers["core_powerup_nj"] == pytest.approx(0.144)
    assert numbers["sequencer_pj_per_cycle"] == pytest.approx(72 / 102)


def test_figures_scale_with_votes():
    three = voted_energy.figures(-40e-12, -80e-12, 1.8, 15, 1)
    assert three["fingerprint_nj"] == pytest.approx(48 * 0.216)


def test_edges_just_after_both_arm_edges_pass():
    voted_energy.check_edges("core", 0.6253e-6, 5.7253e-6, 15)


@pytest.mark.parametrize("first, following", [
    (0.6253e-6, 5.2753e-6),   # second power-up where an unvoted run reads its row
    (5.7253e-6, 0.6253e-6),   # swapped
    (0.6247e-6, 5.7253e-6),   # before the edge
    (0.6253e-6, 5.7553e-6),   # a cycle late
])
def test_edges_elsewhere_fail(first, following):
    with pytest.raises(SimulationError, match="PD fell"):
        voted_energy.check_edges("core", first, following, 15)


def test_core_body_runs_past_the_window_without_the_evaluate_figures():
    body = voted_energy.core_body(15)
    lines = body.split("\n")
    assert [line for line in lines if line.startswith(".tran")] == [".tran 10n 5.81e-06"]
    assert not [line for line in lines if line.lower().startswith(".meas")]
    assert "bench/voted_timing.inc" in body
    assert "evaluation_timing.inc" not in body
    assert "array_probes" not in body
    assert ".save v(pd)" in lines
    # the evaluate deck's breakpoints follow the timing's OFF entry, one edge
    # after the read's end, 5.325 us
    assert any(line.startswith("Vwindow off_entry_window 0 pulse(0 0 {t_off_entry-5n}") for line in lines)
    assert voted_energy.timing_parameters()["t_off_entry"] == pytest.approx(
        voted_energy.FIRST_ARM + (voted_energy.powerup_cycles(15) - voted_energy.OFF_CYCLES + 1) * 50e-9)


def test_window_marks_are_timepoints_at_both_ends():
    marks = voted_energy.window_marks(15)
    assert marks == "Vmarks window_marks 0 pwl(0 0 6.1e-07 0 6.6e-07 0 5.71e-06 0 5.76e-06 0)"
    assert marks in voted_energy.core_body(15).split("\n")
    assert voted_energy.window_marks(0) == "Vmarks window_marks 0 pwl(0 0 6.1e-07 0 6.6e-07 0 1.96e-06 0 2.01e-06 0)"


def test_sequencer_timing_runs_the_fastest_code_with_the_same_votes():
    timing = voted_energy.timing_parameters(timing=voted_energy.SEQUENCER_TIMING)
    assert timing["code"] == timing["recode"] == voted_energy.SEQUENCER_CODE == 0
    assert timing["votes"] == voted_energy.timing_parameters()["votes"]
    assert voted_energy.check_timing(timing, voted_energy.SEQUENCER_TIMING, 0) == 3
    with pytest.raises(SimulationError, match="TRIM"):
        voted_energy.check_timing(timing, voted_energy.SEQUENCER_TIMING, 15)


def test_measures_find_both_arm_edges_and_the_core_peak():
    core = voted_energy.measures(15, True)
    assert core[0] == ".meas tran t_arm_first when v(pd)='vdd/2' fall=1"
    assert core[1] == ".meas tran t_arm_next when v(pd)='vdd/2' fall=2"
    assert "from=6.1e-07 to=6.6e-07" in core[2]
    assert "from=5.71e-06 to=5.76e-06" in core[3]
    assert "max v(xcore.vvdd) from=6.1e-07 to=5.71e-06" in core[4]
    assert len(voted_energy.measures(15, False)) == 4


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert voted_energy.main() == 1


def environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "blocks.spice"))


def fake_runs(monkeypatch, tmp_path, vvdd_peak, sequencer_arm=1.9753e-06):
    environment(monkeypatch, tmp_path)

    def simulate(folder, name, header, netlist, body, window, measures):
        log = ("t_arm_first = 6.253e-07\nt_arm_next = 5.7253e-06\nfirst_cycle_charge = -3e-12\n"
               f"next_cycle_charge = -1e-12\nvvdd_peak = {vvdd_peak}\n")
        return -40e-12, 1.8, log

    def sequencer_run(folder, header, netlist, timing, stop, window, measures, code):
        assert (timing, code) == ("voted_sequencer_timing.inc", 0)
        log = (f"t_arm_first = 6.253e-07\nt_arm_next = {sequencer_arm}\nfirst_cycle_charge = -2e-12\n"
               "next_cycle_charge = -1.5e-12\n")
        return -30e-12, -0.5e-12, 1.8, log

    monkeypatch.setattr(voted_energy, "simulate", simulate)
    monkeypatch.setattr(voted_energy, "sequencer_run", sequencer_run)


def test_failed_measure_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    log = "supply_charge = -1e-10\nvdd_v = 1.8\nt_arm_first = failed\n"
    monkeypatch.setattr(voted_energy, "simulate", lambda *args: (-1e-10, 1.8, log))
    monkeypatch.setattr(voted_energy, "sequencer_run", lambda *args: (-1e-10, -1e-12, 1.8, log))
    assert voted_energy.main() == 1


def test_main_prints_the_fingerprint(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, 1.79)
    assert voted_energy.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # core 40 pC; sequencer 30 pC at k = 0 and 75 more RAMP cycles of 0.5 pC, at 1.8 V
    assert float(printed["core_powerup_nj"]) == pytest.approx(0.072)
    assert float(printed["sequencer_powerup_nj"]) == pytest.approx(0.1215)
    assert float(printed["sequencer_k0_powerup_nj"]) == pytest.approx(0.054)
    assert float(printed["ramp_cycle_pj"]) == pytest.approx(0.9)
    assert float(printed["fingerprint_nj"]) == pytest.approx(112 * 0.1935)
    # (3 + 2) pC against (1 + 1.5) pC at 1.8 V
    assert float(printed["first_cycle_excess_pj"]) == pytest.approx(4.5)
    assert float(printed["vvdd_peak_pct"]) == pytest.approx(99.444, abs=1e-3)


def test_sequencer_out_of_step_fails(monkeypatch, tmp_path):
    # PD's second fall at k = 15's place in a run at k = 0
    fake_runs(monkeypatch, tmp_path, 1.79, sequencer_arm=5.7253e-06)
    assert voted_energy.main() == 1


def test_core_that_never_powers_up_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 0.9)
    assert voted_energy.main() == 1
