# ============================================================================
# test_run_bench.py  The hand runner's header against sign-off's form
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_bench  # noqa: E402


def test_header_of_a_sampled_corner_in_sign_off_order():
    lines = run_bench.header("ss_cold", 2)
    assert lines[0] == ".param MC_MM_SWITCH=1"
    files = [line.split("/combined/")[1] for line in lines if line.startswith(".include")]
    assert files == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                     "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
                     "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                     "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
                     "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                     "rescap/res_high__cap_high__lin.spice"]
    assert lines[-3:] == [".option seed=2", ".temp -40", ".param vdd=1.62"]


def test_header_without_mismatch_and_with_typical_passives():
    lines = run_bench.header("fs_hot", 0)
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert any(line.endswith("rescap/res_typical__cap_typical.spice") for line in lines)
    assert any(line.endswith("continuous/parameters_cap_nom.spice") for line in lines)
    assert ".option seed=1" in lines


def test_every_included_kit_file_exists():
    for corner in run_bench.EVERY_CORNER:
        for line in run_bench.header(corner, 1):
            if line.startswith(".include"):
                assert Path(line.split()[1]).is_file(), line
