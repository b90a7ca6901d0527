#!/usr/bin/env python3
# ============================================================================
# montecarlo.py  Array power-up over seeds and corners
# ============================================================================
"""Power the array up at k = 15 with the stability bench's deck for seeds 1 to
16 at the five corners, and print ones_pct and keep_pct (against the same seed
at tt) as least, mean and greatest, with the worst seed.

    python3 tools/montecarlo.py [--jobs 6] [--seeds 16] [--folder build/montecarlo]
"""

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CORNERS, ROOT, command_environment

sys.path.insert(0, str(ROOT / "bench"))
from array_log import COLUMNS, ROWS, LogError, agreeing, ones_pct  # noqa: E402
import stability  # noqa: E402


def power_up(corner, seed, folder):
    """The logic state of every cell after one power-up at the corner and seed."""
    place = folder / corner / f"seed{seed}"
    place.mkdir(parents=True, exist_ok=True)
    environment = command_environment(corner, seed, place)
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    log = stability.simulate(place, "power_up", stability.deck(header, environment["SIGNOFF_NETLIST"]))
    return stability.states(log)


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
    for line in broken:
        print(f"run failed: {line}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
