#!/usr/bin/env python3
# ============================================================================
# agreement.py  Model's power-up values against the transistor array
# ============================================================================
"""The array powers up at k = 15 in the stability bench's deck, on its 1 ns
step, which also writes VVDD and every device's drawn shift (the stability
bench's own power-up at the corner, the same deck). The model takes
one cell's weights on that VVDD and predicts each cell from the sign of its
offset. match_pct is the share of cells whose prediction is their power-up
state.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from array_log import LogError, ones_pct  # noqa: E402
import stability  # noqa: E402
from model.devices import MapError, array_map  # noqa: E402
from model.draws import read_shifts  # noqa: E402
from model.offsets import agreement_pct, offsets  # noqa: E402
from model.sensitivities import read_waveform, sensitivities  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        cells, _ = array_map(netlist)
        names = sorted(cells.values())
        log = stability.simulate(folder, "power_up",
                                 stability.deck(header, netlist, extra=stability.after_power_up(netlist)))
        states = stability.states(log)
        drawn = read_shifts(log, names)
        shifts = {key: drawn[name] for key, name in cells.items()}
        found = sensitivities(folder, header, netlist, stability.CODE, read_waveform(folder / "vvdd.txt"))
        grid = np.array(offsets(shifts, found["power_up"], found["flip_alone_mv"] / 1000.0))
    except (KeyError, OSError, ValueError, LogError, MapError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    predicted = (grid > 0).tolist()
    missed = [abs(volts) for volts, state in zip(grid.flat, np.array(states).flat) if (volts > 0) != bool(state)]
    print(f"match_pct = {agreement_pct(grid.tolist(), states):.6g}")
    print(f"ones_pct = {ones_pct(states):.6g}")
    print(f"predicted_ones_pct = {ones_pct(predicted):.6g}")
    print(f"largest_missed_offset_mv = {1000 * max(missed, default=0.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
