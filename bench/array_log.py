# ============================================================================
# array_log.py  Per-cell measures read from an ngspice log
# ============================================================================
"""Read per-cell measures (KIND_rRRcCC = volts) from an ngspice log, and the figures
that several benches print from them."""

import math
import os
import re
import sys
from pathlib import Path

ROWS = COLUMNS = 16
EARLY_VVDD = 0.4
MEASURE = re.compile(r"^\s*([a-z]+\d*)_r(\d\d)c(\d\d)\s*=\s*(\S+)", re.M)


class LogError(Exception):
    """The log lacks a measure, or holds one that is not a finite number."""


def read_cells(text, kinds, rows=ROWS):
    """{kind: rows x 16 list of volts} for each kind asked for, from row 0 on;
    every cell of those rows must be there."""
    values = {kind: [[None] * COLUMNS for _ in range(rows)] for kind in kinds}
    for kind, row, column, word in MEASURE.findall(text):
        if kind not in values or int(row) >= rows or int(column) >= COLUMNS:
            continue
        try:
            number = float(word)
        except ValueError:
            raise LogError(f"{kind}_r{row}c{column} is not a number: {word}") from None
        if not math.isfinite(number):
            raise LogError(f"{kind}_r{row}c{column} is not finite")
        values[kind][int(row)][int(column)] = number
    missing = [f"{kind}_r{row:02d}c{column:02d}" for kind, grid in values.items()
               for row in range(rows) for column in range(COLUMNS) if grid[row][column] is None]
    if missing:
        raise LogError(f"{len(missing)} measures missing, first {missing[0]}")
    return values


def post_main(argv, name, figures, word_lines):
    """Run a bench's post script: read run.log in the folder given, or in
    $SIGNOFF_DIR, print the lines made of its words, then its figures."""
    place = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = place / "run.log" if place.is_dir() else place
    try:
        numbers, words = figures(path.read_text(errors="replace"))
    except (OSError, LogError) as error:
        print(f"{name}: {path}: {error}", file=sys.stderr)
        return 1
    for line in word_lines(words):
        print(line)
    for figure, number in numbers.items():
        print(f"{figure} = {number:.6g}")
    return 0


def read_value(text, name):
    """The last value printed as NAME = number."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise LogError(f"no {name} in the log")
    try:
        number = float(found[-1])
    except ValueError:
        raise LogError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(number):
        raise LogError(f"{name} is not finite")
    return number


def logic(grid, vdd):
    """Each cell's volts as a logic value against half the supply."""
    return [[volts > vdd / 2 for volts in row] for row in grid]


def split_rms_mv(grid):
    """RMS distance of Q from half of VVDD as VVDD passes EARLY_VVDD, in mV."""
    cells = [volts for row in grid for volts in row]
    return 1000.0 * math.sqrt(sum((volts - EARLY_VVDD / 2) ** 2 for volts in cells) / len(cells))


def split_slope_ratio(part, volts, t_vvdd10, t_vvdd90, vdd):
    """Mean VVDD slope between the first and the median cell to part, over the
    10 to 90 % slope of the same ramp. part and volts are 16 x 16 grids of each
    cell's parting time and of VVDD at that time."""
    cells = sorted(zip((t for row in part for t in row), (v for row in volts for v in row)))
    (t_first, v_first), (t_median, v_median) = cells[0], cells[len(cells) // 2 - 1]
    if t_median <= t_first:
        raise LogError("the first and the median cell part at the same time")
    if t_vvdd90 <= t_vvdd10:
        raise LogError("VVDD reaches 90 % before 10 %")
    return ((v_median - v_first) / (t_median - t_first)) / (0.8 * vdd / (t_vvdd90 - t_vvdd10))


def split_figures(part, volts, t_vvdd10, t_vvdd90, vdd):
    """The split slope ratio, and VVDD as the first and the median cell part."""
    ordered = sorted(v for row in volts for v in row)
    return {"slope_ratio": split_slope_ratio(part, volts, t_vvdd10, t_vvdd90, vdd),
            "split_first_v": ordered[0], "split_median_v": ordered[len(ordered) // 2 - 1]}


def ones_pct(states):
    return 100.0 * sum(map(sum, states)) / (ROWS * COLUMNS)


def agreeing(first, second):
    """How many cells hold the same logic value in both grids."""
    return sum(a == b for row_a, row_b in zip(first, second) for a, b in zip(row_a, row_b))
