# ============================================================================
# test_evaluate_post.py  Figures of the evaluate bench
# ============================================================================
from pathlib import Path

import pytest

import evaluate_post
from logs import cell_log

CASES = Path(__file__).resolve().parent / "cases"


def pattern(row, column):
    return (row * 7 + column * 3) % 5 < 2


def volts(kind, row, column):
    if kind == "split":
        return 0.25 if pattern(row, column) else 0.15
    return 1.8 if pattern(row, column) else 0.0


def test_matching_read_scores_every_bit():
    numbers, words = evaluate_post.figures(cell_log(["state", "split", "bit"], value=volts))
    assert numbers["bits_correct"] == 256
    ones = sum(pattern(r, c) for r in range(16) for c in range(16))
    assert numbers["ones_pct"] == pytest.approx(100.0 * ones / 256)
    assert numbers["split_rms_mv"] == pytest.approx(50.0)
    assert words[1] == sum(1 << c for c in range(16) if pattern(1, c))


def test_read_that_compares_nothing_scores_zero():
    def inverted(kind, row, column):
        value = volts(kind, row, column)
        return 1.8 - value if kind == "bit" else value

    numbers, _ = evaluate_post.figures(cell_log(["state", "split", "bit"], value=inverted))
    assert numbers["bits_correct"] == 0


def test_one_wrong_bit_counts_once():
    def one_wrong(kind, row, column):
        value = volts(kind, row, column)
        return 1.8 - value if (kind, row, column) == ("bit", 9, 4) else value

    numbers, words = evaluate_post.figures(cell_log(["state", "split", "bit"], value=one_wrong))
    assert numbers["bits_correct"] == 255
    assert words[9] & (1 << 4) != (1 << 4 if pattern(9, 4) else 0)


def test_bit_order_is_column_order():
    def column_three(kind, row, column):
        return 1.8 if kind != "split" and column == 3 else 0.0

    _, words = evaluate_post.figures(cell_log(["state", "split", "bit"], value=column_three))
    assert words == [0x0008] * 16


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(cell_log(["state", "split", "bit"], value=volts))
    assert evaluate_post.main(["evaluate_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "bits_correct = 256" in printed
    assert "fingerprint row  0:" in printed


@pytest.mark.parametrize("case", ["evaluate_truncated.log", "evaluate_garbled.log"])
def test_broken_logs_fail(case, capsys):
    assert evaluate_post.main(["evaluate_post.py", str(CASES / case)]) == 1
    assert "evaluate_post:" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert evaluate_post.main(["evaluate_post.py", str(tmp_path / "absent")]) == 1
