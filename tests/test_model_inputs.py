# ============================================================================
# test_model_inputs.py  Shifts, weights and offsets of the cell model
# ============================================================================
from pathlib import Path

import pytest

from model import draws, offsets, sensitivities
from model.devices import MapError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "puf_array.spice"


def test_shifts_read_from_echoed_lines():
    log = "shift X0 -0.0199083\nshift X12 4.1e-02\nother 1\n"
    assert draws.read_shifts(log, ["X0", "X12"]) == {"X0": -0.0199083, "X12": 0.041}


def test_missing_or_garbled_shift_fails():
    with pytest.raises(MapError, match="not printed"):
        draws.read_shifts("shift X0 0.01\n", ["X0", "X1"])
    with pytest.raises(MapError, match="not a number"):
        draws.read_shifts("shift X0 nan?\n", ["X0"])


def test_probe_names_the_device_inside_the_kit_subcircuit():
    assert draws.probe("X12", "nfet") == "@m.xarray.x12.msky130_fd_pr__nfet_01v8[delvto]"
    assert draws.probe("X2", "pfet") == "@m.xarray.x2.msky130_fd_pr__pfet_01v8[delvto]"


def test_mismatch_switched_off_in_both_header_forms():
    assert sensitivities.no_mismatch(".lib /k/sky130.lib.spice ss_mm\n") == ".lib /k/sky130.lib.spice ss\n"
    assert ".param MC_MM_SWITCH=0" in sensitivities.no_mismatch(".param MC_MM_SWITCH=1\n.option seed=2\n")
    assert sensitivities.no_mismatch(".lib /k/sky130.lib.spice tt\n") == ".lib /k/sky130.lib.spice tt\n"


def test_weights_from_flip_points():
    # +20 mV on NL moves PL's flip point 2 mV down, AL's not at all
    weights = sensitivities.weights_from_flips({"alone": 0.001, "NL": -0.001, "AL": 0.001})
    assert weights["PL"] == 1.0 and weights["PR"] == -1.0
    assert weights["NL"] == pytest.approx(0.1) and weights["NR"] == pytest.approx(-0.1)
    assert weights["AL"] == 0.0
    # the opposite move gives the opposite sign
    assert sensitivities.weights_from_flips({"alone": 0.0, "NL": 0.004, "AL": 0.0})["NL"] == pytest.approx(-0.2)


def test_flip_point_at_the_search_edge_fails():
    log = "flip_alone = -0.1 -0.0999985\nflip_NL = 0 1e-6\nflip_AL = 0 1e-6\n"
    with pytest.raises(MapError, match="outside"):
        sensitivities.flip_points(log)


def test_missing_flip_point_fails():
    with pytest.raises(MapError, match="no flip point for AL"):
        sensitivities.flip_points("flip_alone = 0 1e-6\nflip_NL = 0 1e-6\n")


def test_static_weights_from_switching_points():
    weights = sensitivities.weights_from_static({"alone": 0.60, "PL": 0.608, "NL": 0.611})
    assert weights["PL"] == pytest.approx(0.4) and weights["NL"] == pytest.approx(0.55)
    assert weights["NR"] == pytest.approx(-0.55) and weights["AL"] == 0.0


def test_offsets_and_agreement():
    shifts = {(row, column, role): 0.0 for row in range(16) for column in range(16)
              for role in ("PL", "PR", "NL", "NR", "AL", "AR")}
    shifts[(0, 0, "PL")] = 0.010   # stronger left pull-up: Q high
    shifts[(0, 1, "PR")] = 0.010   # stronger right pull-up: Q low
    shifts[(0, 2, "NL")] = 0.010   # weaker left pull-down: Q high with a positive weight
    grid = offsets.offsets(shifts, {"PL": 1, "PR": -1, "NL": 0.5, "NR": -0.5, "AL": 0, "AR": 0})
    assert grid[0][0] == pytest.approx(0.010) and grid[0][1] == pytest.approx(-0.010)
    assert grid[0][2] == pytest.approx(0.005)
    states = [[column in (0, 2) for column in range(16)] for _ in range(16)]
    # cells with no offset sit at 0, which counts as low
    assert offsets.agreement_pct(grid, states) == pytest.approx(100.0 * (256 - 15 * 2) / 256)


def test_interior_cell_loads_match_the_extraction():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make extract"
    loads = sensitivities.node_loads(EXTRACTED)
    on_q = sum(farads for first, second, farads in loads if "q" in (first, second) and "qb" not in (first, second))
    on_qb = sum(farads for first, second, farads in loads if "qb" in (first, second) and "q" not in (first, second))
    # Q and QB of an interior cell carry the same load, about 0.8 fF each
    assert on_q == pytest.approx(on_qb, rel=1e-3)
    assert 0.7e-15 < on_q < 0.9e-15
    assert any({first, second} == {"q", "qb"} for first, second, _ in loads)


def test_loads_of_a_missing_cell_fail(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(".subckt puf_array VVDD VSS\nCw0 VVDD VSS 1e-15\n.ends puf_array\n")
    with pytest.raises(MapError, match="no capacitors"):
        sensitivities.node_loads(path)
