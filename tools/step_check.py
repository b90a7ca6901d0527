#!/usr/bin/env python3
# ============================================================================
# step_check.py  Cells that change when the power-up step is halved
# ============================================================================
"""Power the array up with the stability bench's deck at k = 15 (or the code
given) on its maximum step and on half of it, at each corner, and print the
cells whose final state differs. With --deck, run a whole deck (bench/evaluate.sp, bench/ramp.sp) on
its own step and on half of it, and print its figures from both runs and the
cells whose state at the read differs.

    python3 tools/step_check.py [--corners tt,ss_cold] [--seed 1] [--code 0] [--step 1e-9] [--jobs 5]
    python3 tools/step_check.py --deck bench/evaluate.sp [--corners ...]
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CORNERS, ROOT, deck_inputs, run_deck

sys.path.insert(0, str(ROOT / "bench"))
from array_log import COLUMNS, ROWS, LogError, logic, ones_pct, read_cells, read_value  # noqa: E402
import stability  # noqa: E402

POSTS = {"evaluate": "bench/evaluate_post.py", "ramp": "bench/ramp_post.py"}
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?\s*$", re.M | re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def seconds(word):
    return float(word[:-1]) * SCALE[word[-1].lower()] if word[-1].lower() in SCALE else float(word)


def halved(deck, folder):
    """A copy of the deck whose transient step is half its own, and that step:
    the maximum step where the .tran line gives one, else the print step."""
    text = (ROOT / deck).read_text()
    found = TRAN.search(text)
    if not found:
        raise RuntimeError(f"{deck} has no plain .tran line")
    if found[4]:
        step = seconds(found[4])
        line = f".tran {seconds(found[1]) / 2:.4g} {found[2]} {found[3]} {step / 2:.4g}"
    else:
        step = seconds(found[1])
        line = f".tran {step / 2:.4g} {found[2]}"
    copy = folder / f"{Path(deck).stem}_half_step.sp"
    copy.write_text(text[:found.start()] + line + text[found.end():])
    return copy, step


def deck_run(corner, seed, deck, folder):
    """(figures printed, cell states at the read or None) of one run of the deck."""
    place = folder / corner / Path(deck).stem
    log, printed = run_deck(str(deck), corner, seed, place, POSTS[Path(deck).stem.replace("_half_step", "")])
    figures = {name: float(value) for name, value in FIGURE.findall(printed)}
    states = None
    if "state_r00c00" in log:
        states = logic(read_cells(log, ("state",))["state"], read_value(log, "vdd_v"))
    return figures, states


def deck_check(args, corners):
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    copy, step = halved(args.deck, folder)
    cases = [(corner, deck) for corner in corners for deck in (args.deck, copy)]

    def attempt(case):
        try:
            return deck_run(case[0], args.seed, case[1], folder)
        except (OSError, RuntimeError, LogError) as error:
            return str(error)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(cases, pool.map(attempt, cases)))
    failed = 0
    print(f"| corner | step ns | figure | own step | half step |")
    print("|---|---|---|---|---|")
    for corner in corners:
        full, half = results[(corner, args.deck)], results[(corner, copy)]
        if isinstance(full, str) or isinstance(half, str):
            failed += 1
            print(f"run failed: {corner}: {full if isinstance(full, str) else half}")
            continue
        for name in full[0]:
            print(f"| {corner} | {step * 1e9:g} | {name} | {full[0][name]:.6g} | {half[0].get(name, float('nan')):.6g} |")
        if full[1] is not None and half[1] is not None:
            differ = [f"r{row:02d}c{column:02d}" for row in range(ROWS) for column in range(COLUMNS)
                      if full[1][row][column] != half[1][row][column]]
            print(f"| {corner} | {step * 1e9:g} | cells that differ | {len(differ)} | {' '.join(differ)} |")
    return 1 if failed else 0


def power_up(corner, seed, step, folder, code=stability.CODE):
    """Every cell's logic state and the run's wall time, at the corner and code on the step."""
    place = folder / corner / f"k{code}_step_{step * 1e12:.0f}ps"
    place.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs(corner, seed, place)
    begun = time.monotonic()
    log = stability.simulate(place, "power_up",
                             stability.deck(header, netlist, code=code, max_step=step, cells=True))
    return stability.states(log), time.monotonic() - begun


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--step", type=float, default=stability.MAX_STEP)
    parser.add_argument("--code", type=int, default=stability.CODE, choices=range(16))
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--deck", help="a whole deck run on its own step and on half of it")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "step_check")
    args = parser.parse_args(argv[1:])
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"step_check: unknown corner {unknown[0]}", file=sys.stderr)
        return 1
    if args.deck:
        if Path(args.deck).stem not in POSTS:
            print(f"step_check: no post script for {args.deck}", file=sys.stderr)
            return 1
        try:
            return deck_check(args, corners)
        except (OSError, RuntimeError) as error:
            print(f"step_check: {error}", file=sys.stderr)
            return 1
    cases = [(corner, step) for corner in corners for step in (args.step, args.step / 2)]

    def attempt(case):
        try:
            return power_up(case[0], args.seed, case[1], args.folder, args.code)
        except (OSError, RuntimeError, LogError) as error:
            return str(error)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(cases, pool.map(attempt, cases)))

    failed = 0
    print(f"| corner | code | step ns | ones_pct | run s | half-step ones_pct | run s | cells that differ |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in corners:
        full, half = results[(corner, args.step)], results[(corner, args.step / 2)]
        if isinstance(full, str) or isinstance(half, str):
            failed += 1
            print(f"run failed: {corner}: {full if isinstance(full, str) else half}")
            continue
        differ = [f"r{row:02d}c{column:02d}" for row in range(ROWS) for column in range(COLUMNS)
                  if full[0][row][column] != half[0][row][column]]
        print(f"| {corner} | {args.code} | {args.step * 1e9:g} | {ones_pct(full[0]):.2f} | {full[1]:.0f} "
              f"| {ones_pct(half[0]):.2f} | {half[1]:.0f} | {len(differ)} {' '.join(differ)} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
