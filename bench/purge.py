#!/usr/bin/env python3
# ============================================================================
# purge.py  Cell state left after the shortest purge in OFF
# ============================================================================
"""Preload the array with the complement of its own power-up and enter OFF from
the end of a read, then print the largest Q - QB left after the shortest OFF
(residual_mv) and the largest cell node (node_max_mv).

A reference power-up at k = 0 gives each cell's value. Both runs read
$SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import stability
from energy import KIT_CELLS
from sequencer_cycles import ARM_CYCLES, CYCLE, PURGE_CYCLES, ramp_wait
from array_log import COLUMNS, ROWS, LogError, logic, ones_pct, read_cells, read_value

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from run_bench import inlined  # noqa: E402  (the project's own tools folder)

CODE = 0
# EN low just before a clock edge and raised at once gives the shortest OFF:
# the purge counter's 8 cycles from that edge to the edge that enters ARM.
T_OFF = 100e-9
T_ARM = T_OFF + PURGE_CYCLES * CYCLE
T_START = T_ARM + ARM_CYCLES * CYCLE
T_FULL = T_START + ramp_wait(CODE) * CYCLE
T_STATE = T_FULL + 100e-9
# The reference keeps the stability deck's 1 ns step. At k = 0 that step
# still decides some cells (20 at tt against 0.25 ns), which does not matter
# for a preload. Near VSS the purge run resolves its nodes only as finely as
# its step: at tt (seed 1) the residual read 0.021, 0.0056 and 0.0031 mV on
# 1, 0.5 and 0.25 ns, so the purge run keeps 0.5 ns.
MAX_STEP = 1e-9
PURGE_STEP = 0.5e-9
PLACES = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
WORD_LINES = range(ROWS)


def node(row, column, side="q"):
    return f"xcore.xarray.xr{row:02d}c{column:02d}_{side}"


def supply(header):
    """The corner's VDD, from the header's last .param vdd."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*([\d.eE+-]+)\s*$", header, re.M | re.I)
    if not found:
        raise LogError("the header sets no .param vdd")
    return float(found[-1])


def deck(header, netlist, preload=None, max_step=None):
    """The reference power-up from OFF, or, with a 16 x 16 grid of the values to
    hold (True for Q high), the purge run from the end of a read to ARM."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    powered = preload is not None
    lines = [f"* purge, {'purge run' if powered else 'reference power-up'} at k = {CODE}", header.rstrip(),
             f".include {netlist}", f".include {pdk / KIT_CELLS}",
             *inlined(ROOT / "spice" / "isaprint_core.spice"),
             "",
             "* The core comes first, so its cells draw the mismatch of the other benches.",
             "Xcore vdd 0 iref t0 t1 t2 t3 pd clamp preset start fullon",
             "+ a0 a1 a2 a3 wlen purge preb blhold sae",
             "+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 isaprint_core",
             *inlined(ROOT / "bench" / "host.inc"),
             f".param powered={int(powered)} t_off={T_OFF:.4g} t_arm={T_ARM:.4g} t_start={T_START:.4g} "
             f"t_full={T_FULL:.4g}",
             *inlined(ROOT / "bench" / "purge_controls.inc")]

    if powered:
        # No uic: the operating point holds every cell at its .ic and settles
        # the rest of the core around it.
        vdd = supply(header)
        for row, column in PLACES:
            high = preload[row][column]
            lines.append(f".ic v({node(row, column)})={vdd if high else 0} "
                         f"v({node(row, column, 'qb')})={0 if high else vdd}")

    saved = [f"v({node(row, column)})" for row, column in PLACES]
    if powered:
        saved += ["v(pd)", "v(xcore.sg)", "v(xcore.vvdd)", *(f"v(xcore.wl{line})" for line in WORD_LINES),
                  *(f"v({node(row, column, 'qb')})" for row, column in PLACES)]
    lines += [".save " + " ".join(saved[start:start + 16]) for start in range(0, len(saved), 16)]
    step = max_step or (PURGE_STEP if powered else MAX_STEP)
    stop = T_ARM + 2e-9 if powered else T_STATE + 50e-9
    lines += [".option klu", f".tran 1n {stop:.4g} 0 {step:.4g}", ".meas tran vdd_v param='vdd'"]

    if not powered:
        lines += [f".meas tran state_r{row:02d}c{column:02d} find v({node(row, column)}) at={T_STATE:.4g}"
                  for row, column in PLACES]
        return "\n".join(lines + [".end", ""])

    lines += [".meas tran t_pd when v(pd)='vdd/2' rise=1",
              ".meas tran t_sg when v(xcore.sg)='vdd/2' rise=1",
              f".meas tran vvdd_purged find v(xcore.vvdd) at={T_ARM:.4g}",
              *(f".meas tran t_wl{line} when v(xcore.wl{line})='vdd/2' rise=1" for line in WORD_LINES)]
    for row, column in PLACES:
        place = f"r{row:02d}c{column:02d}"
        lines += [f".meas tran held_{place} find v({node(row, column)}) at={T_OFF:.4g}",
                  f".meas tran q_{place} find v({node(row, column)}) at={T_ARM:.4g}",
                  f".meas tran qb_{place} find v({node(row, column, 'qb')}) at={T_ARM:.4g}"]
    return "\n".join(lines + [".end", ""])


def simulate(folder, name, text):
    """The run's log, after checking that ngspice ran clean from a converged operating point."""
    log = stability.simulate(folder, name, text)
    # The transient fallback would start the cells from an unsettled core.
    if "transient op" in log.lower():
        raise LogError(f"the operating point of {name} converged only by the transient fallback")
    return log


def states(log):
    return logic(read_cells(log, ("state",))["state"], read_value(log, "vdd_v"))


def complement(grid):
    return [[not value for value in row] for row in grid]


def check_held(log, preload):
    """Every cell must hold its preloaded value when OFF is entered."""
    held = logic(read_cells(log, ("held",))["held"], read_value(log, "vdd_v"))
    wrong = [(row, column) for row, column in PLACES if held[row][column] != preload[row][column]]
    if wrong:
        raise LogError(f"{len(wrong)} cells did not hold their preload at OFF entry, first r{wrong[0][0]:02d}c{wrong[0][1]:02d}")


def residual(log, preload):
    """Residual figures after the purge, in mV, and the cell of the largest |Q - QB|.
    residual_kept_mv is the largest Q - QB in the direction of the value the cell held."""
    cells = read_cells(log, ("q", "qb"))
    q, qb = cells["q"], cells["qb"]
    difference = {(row, column): q[row][column] - qb[row][column] for row, column in PLACES}
    worst = max(PLACES, key=lambda place: abs(difference[place]))
    kept = [difference[row, column] * (1 if preload[row][column] else -1) for row, column in PLACES]
    nodes = [grid[row][column] for grid in (q, qb) for row, column in PLACES]
    return {"residual_mv": 1e3 * abs(difference[worst]),
            "residual_kept_mv": 1e3 * max(kept),
            "node_max_mv": 1e3 * max(nodes),
            "node_min_mv": 1e3 * min(nodes)}, worst


def purge_timing(log):
    """From PD rising at OFF entry: the first and the last word line up, and SG up, in ns."""
    entry = read_value(log, "t_pd")
    rises = [read_value(log, f"t_wl{line}") for line in WORD_LINES]
    if min(rises) <= entry:
        raise LogError("a word line rose before PD")
    return {"purge_delay_ns": 1e9 * (min(rises) - entry),
            "purge_last_ns": 1e9 * (max(rises) - entry),
            "sg_delay_ns": 1e9 * (read_value(log, "t_sg") - entry)}


def figures(reference, purged, preload):
    """Every figure of the bench from the logs of its two runs, and the cell of the largest residual."""
    check_held(purged, preload)
    numbers, worst = residual(purged, preload)
    numbers |= purge_timing(purged)
    numbers["vvdd_purged_mv"] = 1e3 * read_value(purged, "vvdd_purged")
    numbers["reference_ones_pct"] = ones_pct(states(reference))
    return numbers, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--purge-step", type=float, default=PURGE_STEP * 1e9, help="largest step of the purge run, ns")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        reference = simulate(folder, "reference", deck(header, netlist))
        preload = complement(states(reference))
        purged = simulate(folder, "purge", deck(header, netlist, preload, args.purge_step * 1e-9))
        numbers, worst = figures(reference, purged, preload)
    except (KeyError, OSError, ValueError, LogError) as error:
        print(f"purge: {error}", file=sys.stderr)
        return 1
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")
    print(f"largest residual in cell r{worst[0]:02d}c{worst[1]:02d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
