#!/usr/bin/env python3
# ============================================================================
# draw_check.py  Model's threshold draws against the transistor benches'
# ============================================================================
"""Print a few array devices' drawn shifts as the model reads them and as a
copy of the stability and evaluate decks draws them (same netlist, corner and
seed, same ngspice start-up file), with an operating point in place of the
transient.

    python3 tools/draw_check.py [--corner tt] [--seed 1]
"""

import argparse
import re
import sys
from pathlib import Path

from run_bench import ROOT, deck_inputs, deck as bench_deck

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import stability  # noqa: E402
from model.devices import MapError, array_map, kinds  # noqa: E402
from model.draws import cell_shifts, echo_lines, read_shifts, run  # noqa: E402

CHOSEN = [(0, 0, "PL"), (3, 4, "NR"), (7, 7, "PR"), (9, 3, "AR"), (15, 15, "NL"), (15, 6, "AL")]


def operating_point(text, names, kind_of, instance):
    """The deck with its transient replaced by an operating point that echoes the shifts."""
    kept = [line for line in text.split("\n")
            if not line.lower().startswith((".tran", ".meas", ".end")) or line.lower().startswith(".ends")]
    return "\n".join(kept + [".control", "op", *echo_lines(names, kind_of, instance), ".endc", ".end", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "draw_check")
    args = parser.parse_args(argv[1:])
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs(args.corner, args.seed, folder)
    try:
        cells, _ = array_map(netlist)
        kind_of = kinds(netlist)
        names = [cells[key] for key in CHOSEN]
        model = cell_shifts(folder, header, netlist)
        benches = {
            "stability": read_shifts(run(folder, "stability_op", operating_point(
                stability.deck(header, netlist), names, kind_of, "xarray")), names),
            "evaluate": read_shifts(run(folder, "evaluate_op", operating_point(
                bench_deck("bench/evaluate.sp", args.corner, args.seed, []), names, kind_of, "xcore.xarray")), names),
        }
    except (MapError, OSError, RuntimeError) as error:
        print(f"draw_check: {error}", file=sys.stderr)
        return 1
    print("| cell | role | device | model V | stability deck V | evaluate deck V | equal |")
    print("|---|---|---|---|---|---|---|")
    unequal = 0
    for key, name in zip(CHOSEN, names):
        values = [model[key], benches["stability"][name], benches["evaluate"][name]]
        same = len({f"{value:.6g}" for value in values}) == 1
        unequal += not same
        print(f"| r{key[0]:02d}c{key[1]:02d} | {key[2]} | {name} | "
              + " | ".join(f"{value:.6g}" for value in values) + f" | {'yes' if same else 'no'} |")
    return 1 if unequal else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
