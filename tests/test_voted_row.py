# ============================================================================
# test_voted_row.py  Figures of the voted-row bench
# ============================================================================
from pathlib import Path

import pytest

import make_vote_probes
import voted_row_post

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TIMES = {"t_fullon1": 1.275e-6, "t_fullon2": 2.625e-6, "t_fullon3": 3.975e-6, "t_valid": 4.225e-6}

# States of row 0 in the three power-ups: column 2 is high once, column 8
# twice, column 12 once in the last power-up, and the rest never split.
BASE = [column % 2 == 1 for column in range(16)]
STATES = [list(BASE) for _ in range(3)]
STATES[0][2] = True
STATES[1][8] = STATES[2][8] = True
STATES[2][12] = True
MAJORITY = [bit or column == 8 for column, bit in enumerate(BASE)]
SPLIT = [column in (2, 8, 12) for column in range(16)]


def volts(bit):
    return VDD if bit else 0.0


def vote_log(states=STATES, dout=MAJORITY, dmask=SPLIT, times=TIMES, row=0, split=None, swing=None, skip=()):
    """A log as the deck prints it. swing(powerup, column) sets |Q - QB| in volts."""
    lines = ["Circuit: synthetic", f"vdd_v               =  {VDD:.6e}"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in times.items()]
    lines += [f"row_pin{bit:<13}=  {volts(row >> bit & 1):.6e}" for bit in range(4)]
    for column in range(16):
        name = f"r00c{column:02d}"
        for powerup, state in enumerate(states, 1):
            gap = swing(powerup, column) if swing else VDD
            high, low = (VDD + gap) / 2, (VDD - gap) / 2
            lines.append(f"q{powerup}_{name}          =  {high if state[column] else low:.6e}")
            lines.append(f"qb{powerup}_{name}         =  {low if state[column] else high:.6e}")
        lines.append(f"split_{name}        =  {(split(column) if split else 0.2):.6e}")
        lines.append(f"dout_{name}         =  {volts(dout[column]):.6e}")
        lines.append(f"dmask_{name}        =  {volts(dmask[column]):.6e}")
    return "\n".join(line for line in lines if not any(line.startswith(name + " ") for name in skip)) + "\n"


def test_matching_vote_scores_every_bit():
    numbers, words = voted_row_post.figures(vote_log())
    assert numbers["bits_voted"] == 16
    assert numbers["cells_split"] == 3
    assert numbers["row_read"] == 0
    assert numbers["valid_us"] == pytest.approx(4.225)
    assert words["majority"] == 0xAAAA | (1 << 8)
    assert words["split"] == (1 << 2) | (1 << 8) | (1 << 12)


def test_mask_stuck_at_zero_misses_the_split_bits():
    numbers, _ = voted_row_post.figures(vote_log(dmask=[False] * 16))
    assert numbers["bits_voted"] == 13


def test_first_read_instead_of_majority_is_caught():
    numbers, _ = voted_row_post.figures(vote_log(dout=STATES[0]))
    assert numbers["bits_voted"] == 14


def test_inverted_output_scores_only_the_mask():
    numbers, _ = voted_row_post.figures(vote_log(dout=[not bit for bit in MAJORITY], dmask=[not bit for bit in SPLIT]))
    assert numbers["bits_voted"] == 0


def test_state_is_q_against_qb():
    flipped = [[not bit for bit in state] for state in STATES]
    numbers, words = voted_row_post.figures(vote_log(states=flipped, dout=[not bit for bit in MAJORITY]))
    assert numbers["bits_voted"] == 16
    assert words["powerup 1"] == 0xFFFF ^ voted_row_post.word(STATES[0])


def test_split_in_either_power_up_order_is_counted():
    first = [list(BASE) for _ in range(3)]
    last = [list(BASE) for _ in range(3)]
    first[0][4] = True
    last[2][4] = True
    for states in (first, last):
        numbers, words = voted_row_post.figures(vote_log(states=states, dout=BASE, dmask=[c == 4 for c in range(16)]))
        assert (numbers["bits_voted"], numbers["cells_split"], words["split"]) == (16, 1, 1 << 4)


def test_valid_before_the_last_power_up_scores_zero():
    early = dict(TIMES, t_valid=1.525e-6)
    assert voted_row_post.figures(vote_log(times=early))[0]["bits_voted"] == 0


def test_power_ups_out_of_order_score_zero():
    swapped = dict(TIMES, t_fullon2=TIMES["t_fullon3"], t_fullon3=TIMES["t_fullon2"])
    assert voted_row_post.figures(vote_log(times=swapped))[0]["bits_voted"] == 0


def test_result_for_another_row_scores_zero():
    numbers, _ = voted_row_post.figures(vote_log(row=2))
    assert (numbers["bits_voted"], numbers["row_read"]) == (0, 2)


def test_split_rms_is_distance_from_half_of_vvdd():
    numbers, _ = voted_row_post.figures(vote_log(split=lambda column: 0.25 if column % 2 else 0.15))
    assert numbers["split_rms_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("narrow", [(1, 2), (3, 14)])
def test_least_swing_is_the_smallest_in_any_order(narrow):
    def swing(powerup, column):
        if (powerup, column) == narrow:
            return 0.05
        return 0.3 if (powerup, column) in ((1, 2), (3, 14)) else VDD

    numbers, _ = voted_row_post.figures(vote_log(swing=swing))
    assert numbers["least_swing_mv"] == pytest.approx(50.0)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(vote_log())
    assert voted_row_post.main(["voted_row_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "bits_voted = 16" in printed
    assert "cells_split = 3" in printed
    assert "row 0 dmask: 1104" in printed


@pytest.mark.parametrize("skip", [("dmask_r00c07",), ("q3_r00c15",), ("t_valid",), ("t_fullon3",), ("row_pin2",)])
def test_missing_measure_fails(tmp_path, skip, capsys):
    (tmp_path / "run.log").write_text(vote_log(skip=skip))
    assert voted_row_post.main(["voted_row_post.py", str(tmp_path)]) == 1
    assert "voted_row_post:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["dout_r00c05", "qb2_r00c00", "t_valid"])
def test_garbled_measure_fails(tmp_path, name):
    lines = [f"{name}   =  failed" if line.startswith(name + " ") else line for line in vote_log().split("\n")]
    (tmp_path / "run.log").write_text("\n".join(lines))
    assert voted_row_post.main(["voted_row_post.py", str(tmp_path / "run.log")]) == 1


def test_missing_folder_fails(tmp_path):
    assert voted_row_post.main(["voted_row_post.py", str(tmp_path / "absent")]) == 1


def test_probe_file_is_current():
    assert (ROOT / "bench" / "vote_probes.inc").read_text() == make_vote_probes.probes()


def test_probes_read_each_power_up_and_the_first_valid():
    text = make_vote_probes.probes()
    assert ".meas tran q3_r00c11 find v(xcore.xarray.xr00c11_q) when v(fullon)=0.8 rise=3" in text
    assert ".meas tran qb1_r00c00 find v(xcore.xarray.xr00c00_qb) when v(fullon)=0.8 rise=1" in text
    assert ".meas tran dmask_r00c15 find v(dmask15) when v(valid)=0.8 fall=1" in text
    assert text.count(".meas tran q2_r00c") == 16
    assert text.count(".meas tran dout_r00c") == 16
