#!/usr/bin/env python3
# ============================================================================
# model_sweep.py  Cell model at every code and corner
# ============================================================================
"""At each corner, the model of one die at every ramp code from one cell's
figures at k = 0 and k = 15, written to model_codes.csv in the corner's
folder with the code that the trim at tt picks marked. At tt, VVDD of the
transistor ramp at k = 3 and 7 goes beside those of k = 0 and 15.

    python3 tools/model_sweep.py [--corners tt,ss_cold] [--seed 1] [--jobs 5] [--half-step]

--half-step halves the one-cell step and the ramp deck's largest step, to
show what the steps decide.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CORNERS, ROOT, deck_inputs

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import die, trim  # noqa: E402
from model.devices import MapError  # noqa: E402
from model import sensitivities  # noqa: E402
from model.sensitivities import vvdd_waveform  # noqa: E402

PLOTTED_CODES = (3, 7)


def corner_rows(corner, seed, folder):
    place = (folder / corner).resolve()
    place.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs(corner, seed, place)
    rows = die.table(*die.simulate(place, header, netlist))
    if corner == "tt":
        for code in PLOTTED_CODES:
            vvdd_waveform(place, header, netlist, code)
    return place, rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--half-step", action="store_true")
    args = parser.parse_args(argv[1:])
    if args.half_step:
        sensitivities.ONE_CELL_STEP /= 2
        sensitivities.RAMP_STEP_PER_CODE /= 2
    corners = args.corners.split(",")
    if "tt" not in corners:
        corners.insert(0, "tt")

    def attempt(corner):
        try:
            return corner_rows(corner, args.seed, args.folder)
        except (OSError, MapError, ValueError) as error:
            print(f"model_sweep: {corner}: {error}", file=sys.stderr)
            return None

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(corners, pool.map(attempt, corners)))
    if any(result is None for result in results.values()):
        return 1
    chosen = trim.choose((row["code"], row["unstable"], row["hd_pct"]) for row in results["tt"][1])
    print("| corner | code | sigma mV | HD % | unstable bits | mean flip probability % |")
    print("|---|---|---|---|---|---|")
    for corner, (place, rows) in results.items():
        die.write_table(place / "model_codes.csv", rows, chosen, corner)
        row = rows[chosen]
        print(f"| {corner} | {chosen} | {1000 * row['sigma_v']:.3f} | {row['hd_pct']:.3f} | {row['unstable']} "
              f"| {100 * float(row['probabilities'].mean()):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
