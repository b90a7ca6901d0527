# ============================================================================
# test_logic.py  Reading and failure paths of the logic bench
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
from logic import LogError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/isaprint_seq.sv", "bench/isaprint_seq_tb.sv", "bench/isaprint_seq_reset_tb.sv",
           "bench/isaprint_seq_dut.svh"]

BENCH_OUTPUT = """readout at k 15: 142 cycles from EN rising to DONE
mismatch at 2080 ns: start is 0001, model gives 0000
checks = 783040
complete = 211
failures = 3
isaprint_seq_tb.sv:439: $finish called at 2423388000 (1ps)
"""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_result_reads_the_figure():
    assert logic.result(BENCH_OUTPUT, "failures", ("checks", "complete")) == 3


def test_figures_reads_every_count():
    assert logic.figures(BENCH_OUTPUT) == {"checks": 783040, "complete": 211, "failures": 3}


def test_a_missing_figure_fails():
    text = BENCH_OUTPUT.replace("failures = 3\n", "")
    with pytest.raises(LogError, match="failures"):
        logic.result(text, "failures", ("checks", "complete"))


def test_a_garbled_figure_fails():
    for value in ("x", "-3", "3.5", ""):
        text = BENCH_OUTPUT.replace("failures = 3", f"failures = {value}")
        with pytest.raises(LogError, match="garbled"):
            logic.result(text, "failures", ("checks", "complete"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(LogError, match="twice"):
        logic.result(BENCH_OUTPUT + "failures = 0\n", "failures", ("checks",))


def test_a_bench_that_checked_nothing_fails():
    text = BENCH_OUTPUT.replace("checks = 783040", "checks = 0")
    with pytest.raises(LogError, match="checks"):
        logic.result(text, "failures", ("checks", "complete"))


def test_an_empty_output_fails():
    with pytest.raises(LogError):
        logic.result("", "unknown_outputs", ("samples",))


# ----------------------------------------------------------------------------
# Runs on a copy
# ----------------------------------------------------------------------------
def copy_project(folder, patch=None):
    for source in SOURCES:
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(ROOT / patch)], check=True)
    return folder


def test_reset_test_sees_a_flop_left_out_of_reset(tmp_path, capsys):
    root = copy_project(tmp_path / "copy", "tests/cases/seq_row_without_reset.patch")
    assert logic.main(["--root", str(root), str(tmp_path / "run")]) == 0
    assert "unknown_outputs = 4" in capsys.readouterr().out.splitlines()


def test_a_compile_error_fails_with_no_figure(tmp_path, capsys):
    root = copy_project(tmp_path / "copy")
    rtl = root / "rtl/isaprint_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert logic.main(["--root", str(root), str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out


def test_a_missing_bench_fails_with_no_figure(tmp_path, capsys):
    root = copy_project(tmp_path / "copy")
    (root / "bench/isaprint_seq_reset_tb.sv").unlink()
    assert logic.main(["--root", str(root), str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out
