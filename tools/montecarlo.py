#!/usr/bin/env python3
# ============================================================================
# montecarlo.py  Array power-up over seeds and corners
# ============================================================================
"""Power the array up at k = 15 with the stability bench's deck for seeds 1 to
16 at the five corners, and print ones_pct and keep_pct (against the same seed
at tt) as least, mean and greatest, with the worst seed. A second table gives,
at each corner over the seeds, the inter-die HD of every seed pair, each bit
position's share of ones (bit aliasing), and the correlation of horizontally
and vertically adjacent bits beside the 95 % bound for no correlation.

    python3 tools/montecarlo.py [--jobs 6] [--seeds 16] [--folder build/montecarlo]
"""

import argparse
import itertools
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CORNERS, ROOT, deck_inputs

sys.path.insert(0, str(ROOT / "bench"))
from array_log import COLUMNS, ROWS, LogError, agreeing, ones_pct  # noqa: E402
import stability  # noqa: E402


def power_up(corner, seed, folder):
    """The logic state of every cell after one power-up at the corner and seed."""
    place = folder / corner / f"seed{seed}"
    place.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs(corner, seed, place)
    log = stability.simulate(place, "power_up", stability.deck(header, netlist))
    return stability.states(log)


def inter_die_hd(dies):
    """HD in % of every pair of dies, each die a 16 x 16 grid of bits."""
    if len(dies) < 2:
        raise ValueError("inter-die HD needs two dies")
    return [100.0 * (ROWS * COLUMNS - agreeing(first, second)) / (ROWS * COLUMNS)
            for first, second in itertools.combinations(dies, 2)]


def aliasing(dies):
    """Each bit position's share of ones over the dies, in %, row-major."""
    if not dies:
        raise ValueError("bit aliasing needs a die")
    return [100.0 * sum(bool(die[row][column]) for die in dies) / len(dies)
            for row in range(ROWS) for column in range(COLUMNS)]


def correlation(first, second):
    """Pearson correlation of two equally long sequences of bits."""
    if len(first) != len(second) or len(first) < 2:
        raise ValueError("correlation needs two sequences of one length, at least two long")
    mean_first, mean_second = statistics.fmean(first), statistics.fmean(second)
    spread = math.sqrt(sum((a - mean_first) ** 2 for a in first) * sum((b - mean_second) ** 2 for b in second))
    if spread == 0:
        raise ValueError("a sequence of bits has no spread")
    return sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second)) / spread


def adjacent_correlation(dies, horizontal):
    """Correlation of each bit with its right (or lower) neighbour over every
    die, with the count of pairs and its 95 % bound for no correlation."""
    pairs = [(die[row][column], die[row][column + 1] if horizontal else die[row + 1][column])
             for die in dies for row in range(ROWS - (0 if horizontal else 1))
             for column in range(COLUMNS - (1 if horizontal else 0))]
    first, second = zip(*((int(a), int(b)) for a, b in pairs))
    return correlation(first, second), len(pairs), 1.96 / math.sqrt(len(pairs))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "montecarlo")
    args = parser.parse_args(argv[1:])
    cases = [(corner, seed) for seed in range(1, args.seeds + 1) for corner in CORNERS]

    def attempt(case):
        try:
            return power_up(*case, args.folder)
        except (OSError, RuntimeError, LogError) as error:
            return str(error)

    with ThreadPoolExecutor(args.jobs) as pool:
        states = dict(zip(cases, pool.map(attempt, cases)))

    broken = [f"{corner} seed {seed}: {result}" for (corner, seed), result in states.items() if isinstance(result, str)]
    print("| corner | ones_pct least | mean | greatest | keep_pct least | mean | greatest | worst seed (keep) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        seeds = [seed for seed in range(1, args.seeds + 1)
                 if not isinstance(states[(corner, seed)], str) and not isinstance(states[("tt", seed)], str)]
        if not seeds:
            continue
        ones = [ones_pct(states[(corner, seed)]) for seed in seeds]
        keep = [100.0 * agreeing(states[(corner, seed)], states[("tt", seed)]) / (ROWS * COLUMNS) for seed in seeds]
        worst = seeds[keep.index(min(keep))]
        print(f"| {corner} | {min(ones):.1f} | {statistics.mean(ones):.1f} | {max(ones):.1f} "
              f"| {min(keep):.1f} | {statistics.mean(keep):.1f} | {max(keep):.1f} | {worst} |")
    print()
    print("| corner | dies | inter-die HD least | mean | greatest | ones share of a bit least | greatest "
          "| horizontal correlation | vertical correlation | 95 % bound |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        dies = [states[(corner, seed)] for seed in range(1, args.seeds + 1)
                if not isinstance(states[(corner, seed)], str)]
        if len(dies) < 2:
            continue
        distances, shares = inter_die_hd(dies), aliasing(dies)
        across, _, bound = adjacent_correlation(dies, True)
        down, _, bound_down = adjacent_correlation(dies, False)
        print(f"| {corner} | {len(dies)} | {min(distances):.1f} | {statistics.mean(distances):.1f} "
              f"| {max(distances):.1f} | {min(shares):.1f} | {max(shares):.1f} | {across:+.3f} "
              f"| {down:+.3f} | {bound:.3f} (vertical {bound_down:.3f}) |")
    for line in broken:
        print(f"run failed: {line}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
