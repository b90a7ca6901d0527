# ============================================================================
# test_model.py  Known answers of the cell model and the trim
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import die, flips, sensitivities, trim, window
from model.devices import MapError

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Flip probability and Hamming distance
# ----------------------------------------------------------------------------
def test_flip_probability_of_one_sigma_offset():
    chances = flips.probabilities([0.001, -0.001, 0.0], 0.001)
    assert chances == pytest.approx([0.158655, 0.158655, 0.5], abs=1e-6)


def test_hd_and_unstable_of_a_known_set():
    assert flips.hd_pct([0.0, 0.5, 0.1]) == pytest.approx(100 * (0 + 0.5 + 0.18) / 3)
    assert flips.unstable([0.0, 0.01, 0.0101, 0.3]) == 2


def test_bad_noise_or_offset_fails():
    with pytest.raises(ValueError):
        flips.probabilities([0.001], 0.0)
    with pytest.raises(ValueError):
        flips.probabilities([float("nan")], 0.001)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
FREQUENCIES = np.logspace(0, 12, 241)


def test_white_noise_through_the_window():
    # integral of 1 / (1 + (2 pi f tau)^2)^2 df is 1 / (8 tau); the high-pass at 1000 tau takes 0.2 %
    tau, white = 1e-8, 1e-12
    sigma = window.windowed_sigma(FREQUENCIES, np.full_like(FREQUENCIES, white), tau, 1000 * tau)
    assert sigma == pytest.approx(math.sqrt(white / (8 * tau)), rel=0.005)


def test_flicker_plus_white_has_its_optimum_where_expected():
    # With T = m tau^2, sigma^2 = S_w / (8 tau) + K ln(m tau) + const, least at tau = S_w / (8 K).
    white, flicker, spread = 8e-12, 1e-5, 1e10
    density = white + flicker / FREQUENCIES
    taus = np.logspace(np.log10(2e-8), np.log10(5e-7), 301)
    sigmas = [window.windowed_sigma(FREQUENCIES, density, tau, spread * tau * tau) for tau in taus]
    assert taus[int(np.argmin(sigmas))] == pytest.approx(white / (8 * flicker), rel=0.05)


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        window.windowed_sigma([1.0, 10.0], [1e-12], 1e-8, 1e-6)
    with pytest.raises(ValueError):
        window.windowed_sigma([10.0, 1.0], [1e-12, 1e-12], 1e-8, 1e-6)
    with pytest.raises(ValueError):
        window.windowed_sigma([1.0, 10.0], [1e-12, -1e-12], 1e-8, 1e-6)
    with pytest.raises(ValueError):
        window.windowed_sigma([1.0, 10.0], [1e-12, 1e-12], 0.0, 1e-6)


def test_noise_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MapError, match="unreadable"):
        sensitivities.spectrum(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("1 2e-6\n10 oops\n")
    with pytest.raises(MapError, match="unreadable"):
        sensitivities.spectrum(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("1 2e-6\n10 1e-6\n")
    with pytest.raises(MapError, match="usable"):
        sensitivities.spectrum(tmp_path / "short.txt")


def test_missing_parting_fails():
    with pytest.raises(MapError, match="near"):
        sensitivities.partings("part_far = 2.1e-06 0.66\n")


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
def test_fewest_unstable_bits_win_over_hd():
    assert trim.choose([(1, 1, 3.0), (2, 2, 0.5)]) == 1


def test_tie_goes_to_the_lower_hd_in_either_order():
    assert trim.choose([(3, 2, 1.5), (7, 2, 1.2)]) == 7
    assert trim.choose([(7, 2, 1.2), (3, 2, 1.5)]) == 7
    assert trim.choose([(3, 2, 1.2), (7, 2, 1.5)]) == 3
    assert trim.choose([(7, 2, 1.5), (3, 2, 1.2)]) == 3


def test_full_tie_goes_to_the_lower_code():
    assert trim.choose([(9, 0, 0.4), (4, 0, 0.4)]) == 4


def test_no_codes_fails():
    with pytest.raises(ValueError):
        trim.choose([])


# ----------------------------------------------------------------------------
# Codes between the ends
# ----------------------------------------------------------------------------
def end(scale, s_nl):
    weights = {"PL": 1.0, "PR": -1.0, "NL": s_nl, "NR": -s_nl, "AL": 0.0, "AR": 0.0}
    return {"regeneration_s": 1e-8 * scale, "conduction_s": 1e-7 * scale, "slope_v_per_s": 1e7 / scale,
            "split_vvdd": 0.9, "frequencies": FREQUENCIES[:5],
            "density": {"PL": np.full(5, 1e-12 * scale), "NL": np.full(5, 4e-12 * scale)},
            "power_up": weights, "flip_alone_mv": 0.0}


def test_codes_between_scale_by_k_plus_one():
    ends = {0: end(1.0, 0.10), 15: end(16.0, 0.12)}
    middle = die.code_inputs(ends, 3)   # ln 4 / ln 16 = 1 / 2
    assert middle["regeneration_s"] == pytest.approx(4e-8)
    assert middle["slope_v_per_s"] == pytest.approx(1e7 / 4)
    assert middle["weights"]["NL"] == pytest.approx(0.11)
    assert die.code_inputs(ends, 15)["conduction_s"] == pytest.approx(1.6e-6)


def test_ends_on_different_frequencies_fail():
    ends = {0: end(1.0, 0.1), 15: {**end(16.0, 0.1), "frequencies": FREQUENCIES[1:6]}}
    with pytest.raises(MapError, match="frequencies"):
        die.code_inputs(ends, 3)


def test_cell_noise_adds_both_sides_by_weight():
    inputs = die.code_inputs({0: end(1.0, 0.5), 15: end(16.0, 0.5)}, 0)
    inputs["frequencies"] = FREQUENCIES
    inputs["density"] = {"PL": np.full_like(FREQUENCIES, 1e-12), "NL": np.full_like(FREQUENCIES, 4e-12)}
    single = window.windowed_sigma(FREQUENCIES, inputs["density"]["PL"], 1e-8, 1e-7)
    # NL's density is four times PL's and its weight a half: the same share as PL
    assert die.cell_sigma(inputs) == pytest.approx(2 * single)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["model_hd.py", "agreement.py"])
def test_bench_fails_on_a_missing_netlist(tmp_path, bench):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / bench)], env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert "absent.spice" in done.stderr
    assert "= " not in done.stdout


def test_channel_noise_sits_between_drain_and_source():
    import noise_check
    loads = [("q", "0", 1e-15), ("qb", "0", 1e-15)]
    lines = sensitivities.cell_lines(loads, "c0_")
    noise = {role: "0 0 1e-9 0.001" for role in noise_check.NOISY}
    out = noise_check.drain_noise(lines, "c0_", noise, {"PL": 14.0, "NL": 25.0})
    currents = [line for line in out if line.startswith("B")]
    assert len(currents) == 4
    # PL sits between Q and VVDD, NR between QB and ground, each scaled by its own sense source
    assert "Bc0_npl c0_q vvdd I = v(c0_z_pl) * abs(i(Vc0_ipl)) * 14" in currents
    assert "Bc0_nnr c0_qb 0 I = v(c0_z_nr) * abs(i(Vc0_inr)) * 25" in currents
    assert "Vc0_ipl c0_q c0_d_pl 0" in out
    assert any(line.startswith("Xc0_PL c0_d_pl ") for line in out)
    # the access devices keep their drains
    assert any(line.startswith("Xc0_AL c0_bl ") for line in out)


def test_supply_comes_from_the_header():
    # the conduction time starts at 10 % of this VDD, not of a shortened waveform's top
    assert sensitivities.supply(".lib x tt\n.param vdd=1.62\n") == 1.62
    with pytest.raises(MapError):
        sensitivities.supply(".lib x tt\n")
