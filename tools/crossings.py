#!/usr/bin/env python3
# ============================================================================
# crossings.py  Shortest benches at the crossings of the ranges
# ============================================================================
"""Run each block's shortest bench once, seed 1, at the crossings of the
specification's ranges that the locked corners leave out, and print a table of
the figures against their rows' limits.

    python3 tools/crossings.py [--jobs 4] [--benches ramp,stability] [--folder build/crossings]
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CROSSINGS, ROOT, command_environment, run_deck

# bench: (deck or command, post script, blocks it holds)
BENCHES = {
    "ramp": ("bench/ramp.sp", "bench/ramp_post.py", "ramp bias, ramp driver, header at k = 0"),
    "stability": ("python3 bench/stability.py", None, "array, ramp blocks at k = 7 and 15"),
    "evaluate": ("bench/evaluate.sp", "bench/evaluate_post.py", "decoder, word lines, precharge, sense amplifiers"),
}
# figure: (bench, least, most), from the rows that hold it at the locked corners
LIMITS = {
    "ramp_us": ("ramp", 0.2, 0.3),
    "slope_ratio": ("ramp", 0.67, 1.5),
    "stability.ramp_us": ("stability", 3.2, 4.8),
    "stability.slope_ratio": ("stability", 0.67, 1.5),
    "t7_over_t15": ("stability", 0.45, 0.55),
    "ones_pct": ("evaluate", 35, 65),
    "bits_correct": ("evaluate", 256, None),
    "readout_us": ("evaluate", None, 8),
    "vvdd_fullon_pct": ("evaluate", 70, None),
    "vvdd_low_margin_mv": ("evaluate", 0, None),
    "vvdd_high_margin_mv": ("evaluate", 0, None),
}
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run(corner, bench, folder):
    """{figure: value} printed by the bench at the corner; an error string when it failed."""
    source, post, _ = BENCHES[bench]
    place = folder / corner / bench
    place.mkdir(parents=True, exist_ok=True)
    try:
        if source.endswith(".sp"):
            log, printed = run_deck(source, corner, 1, place, post)
            printed = log + printed
        else:
            done = subprocess.run(source.split(), cwd=ROOT, capture_output=True, text=True,
                                  env=command_environment(corner, 1, place))
            if done.returncode:
                raise RuntimeError(done.stderr.strip().split("\n")[-1])
            printed = done.stdout
    except RuntimeError as error:
        return str(error)
    return {name: float(value) for name, value in FIGURE.findall(printed)}


def verdict(value, least, most):
    if value is None:
        return "no value"
    return "met" if (least is None or value >= least) and (most is None or value <= most) else "missed"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    args = parser.parse_args(argv[1:])
    benches = args.benches.split(",")
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"crossings: unknown bench {unknown[0]}", file=sys.stderr)
        return 1
    cases = [(corner, bench) for corner in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case, args.folder), cases)))

    missed = broken = 0
    print("| crossing | figure | value | limit | verdict |")
    print("|---|---|---|---|---|")
    for corner in CROSSINGS:
        for key, (bench, least, most) in LIMITS.items():
            if bench not in benches:
                continue
            figures = results[(corner, bench)]
            if isinstance(figures, str):
                continue
            value = figures.get(key.split(".")[-1])
            limit = f"{'' if least is None else least} to {'' if most is None else most}"
            state = verdict(value, least, most)
            missed += state != "met"
            print(f"| {corner} | {bench}.{key.split('.')[-1]} | {value if value is None else f'{value:.4g}'} "
                  f"| {limit} | {state} |")
        for bench in benches:
            if isinstance(results[(corner, bench)], str):
                broken += 1
                print(f"| {corner} | {bench} | run failed: {results[(corner, bench)]} | | failed |")
    print(f"crossings: {missed} figures missed, {broken} runs failed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
