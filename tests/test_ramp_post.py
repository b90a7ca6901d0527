# ============================================================================
# test_ramp_post.py  Split figures of the ramp and stability benches
# ============================================================================
import pytest

import ramp_post
import stability
from array_log import LogError
from logs import cell_log


def split_log(slope=0.45e6, vdd=1.8, extra=""):
    """Cells parting 1 ns apart on a ramp of the given V/s, 10 to 90 % over the nominal time."""
    def value(kind, row, column):
        t = 1e-6 + 1e-9 * (16 * row + column)
        return t if kind == "part" else 0.3 + slope * (t - 1e-6)
    text = cell_log(["part", "vpart"], vdd=vdd, value=value)
    return text + f"t_vvdd10 = 0\nt_vvdd90 = {0.8 * vdd / 0.45e6:.6e}\n" + extra


def test_ramp_post_reads_the_slope_ratio_and_the_split_voltages():
    numbers = ramp_post.figures(split_log(slope=0.9e6))
    assert numbers["slope_ratio"] == pytest.approx(2.0, rel=1e-5)
    assert numbers["split_first_v"] == pytest.approx(0.3)
    assert numbers["split_median_v"] == pytest.approx(0.3 + 0.9e6 * 127e-9, rel=1e-5)


def test_ramp_post_fails_without_the_ramp_times():
    text = split_log().replace("t_vvdd90", "t_other")
    with pytest.raises(LogError, match="t_vvdd90"):
        ramp_post.figures(text)


def test_ramp_post_fails_on_a_missing_cell():
    text = "\n".join(line for line in split_log().split("\n") if not line.startswith("vpart_r08c08"))
    with pytest.raises(LogError, match="vpart_r08c08"):
        ramp_post.figures(text)


def stability_logs():
    corner = split_log(vdd=1.62, extra=("vg_arm = 0.812\ntarget_arm = 0.800\n"
                                       "vg_late_max = 0.813\nvg_late_min = 0.811\n"))
    corner += cell_log(["state", "split"], vdd=1.62, value=lambda kind, row, column: 1.62 if row < 8 else 0.0)
    corner += "t_vvdd10 = 0.8e-6\nt_vvdd90 = 4e-6\n"
    typical = cell_log(["state"], value=lambda kind, row, column: 1.8 if row < 7 else 0.0)
    middle = "vdd_v = 1.62\nt_vvdd10 = 0.8e-6\nt_vvdd90 = 2.4e-6\n"
    return corner, typical, middle


def test_stability_figures_know_their_answers():
    corner, typical, middle = stability_logs()
    numbers = stability.figures(corner, typical, middle)
    assert numbers["keep_pct"] == pytest.approx(100.0 * 240 / 256)
    assert numbers["ones_pct"] == pytest.approx(50.0)
    assert numbers["preset_error_mv"] == pytest.approx(12.0)
    assert numbers["preset_drift_mv"] == pytest.approx(2.0)
    assert numbers["ramp_us"] == pytest.approx(4.0)
    assert numbers["t7_over_t15"] == pytest.approx(0.5)


def test_stability_figures_fail_without_the_middle_ramp():
    corner, typical, _ = stability_logs()
    with pytest.raises(LogError):
        stability.figures(corner, typical, "vdd_v = 1.62\n")
