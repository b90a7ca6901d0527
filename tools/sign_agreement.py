#!/usr/bin/env python3
# ============================================================================
# sign_agreement.py  Cell offsets' signs against the array's power-up
# ============================================================================
"""At each corner: power the array up with the stability bench's deck at
k = 15, read every device's drawn shift, find the power-up and static weights
of one cell on the same ramp, and print the share of cells whose V_os sign
is their power-up state, for the power-up weights, the static weights and
the pull-ups alone.

    python3 tools/sign_agreement.py [--corners tt,ss_cold] [--seed 1] [--jobs 5]
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_bench import CORNERS, ROOT, deck_inputs

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from array_log import LogError  # noqa: E402
import stability  # noqa: E402
from model.devices import MapError  # noqa: E402
from model.draws import cell_shifts  # noqa: E402
from model.offsets import PULL_UPS, agreement_pct, offsets  # noqa: E402
from model.sensitivities import sensitivities  # noqa: E402


def corner_figures(corner, seed, folder):
    place = (folder / corner).resolve()
    place.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs(corner, seed, place)
    states = stability.states(stability.simulate(place, "power_up", stability.deck(header, netlist)))
    shifts = cell_shifts(place, header, netlist)
    found = sensitivities(place, header, netlist, stability.CODE)
    return {
        "power_up": agreement_pct(offsets(shifts, found["power_up"], found["flip_alone_mv"] / 1000.0), states),
        "static": agreement_pct(offsets(shifts, found["static"]), states),
        "pull_ups": agreement_pct(offsets(shifts, PULL_UPS), states),
        "weights": found,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sign_agreement")
    args = parser.parse_args(argv[1:])
    corners = args.corners.split(",")

    def attempt(corner):
        try:
            return corner_figures(corner, args.seed, args.folder)
        except (OSError, LogError, MapError, ValueError) as error:
            return str(error)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(corners, pool.map(attempt, corners)))

    print("| corner | power-up weights % | static weights % | pull-ups alone % "
          "| s_NL | s_AL | static PL | static NL | split VVDD V |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = [corner for corner in corners if isinstance(results[corner], str)]
    for corner in corners:
        if corner in failed:
            print(f"run failed: {corner}: {results[corner]}")
            continue
        result = results[corner]
        weights = result["weights"]
        print(f"| {corner} | {result['power_up']:.1f} | {result['static']:.1f} | {result['pull_ups']:.1f} "
              f"| {weights['power_up']['NL']:+.3f} | {weights['power_up']['AL']:+.4f} "
              f"| {weights['static']['PL']:.3f} | {weights['static']['NL']:.3f} | {weights['split_vvdd']:.3f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
