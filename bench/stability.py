#!/usr/bin/env python3
# ============================================================================
# stability.py  Power-up states at a corner against the typical corner
# ============================================================================
"""Power the array up at k = 15 at the corner and at tt with the same mismatch seed,
and print the share of cells that keep their tt value (keep_pct).

The corner run also gives the slope of VVDD where the cells part against the
ramp's own slope and the preset of VG at the end of ARM, and a third run at k = 7
gives T_7 / T_15. The corner runs use $SIGNOFF_HEADER; the tt reference is
simulated here with the tt models, mismatch on, and the same seed. All read
$SIGNOFF_NETLIST.
"""

import os
import sys
from pathlib import Path

from array_log import (COLUMNS, ROWS, LogError, agreeing, logic, ones_pct, read_cells, read_value, split_figures,
                       split_rms_mv)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from model import reuse  # noqa: E402
from model.devices import MapError, array_map, kinds  # noqa: E402
from model.draws import echo_lines  # noqa: E402
from model.sensitivities import QUIT  # noqa: E402
from run_bench import header as kit_header, inlined  # noqa: E402  (the project's own tools folder)
from sequencer_cycles import CYCLE, ramp_wait  # noqa: E402

CODE, MIDDLE = 15, 7
# The cells that part last at the cold corners are decided by the time step:
# at ss_cold a 5 ns step changed 26 cells against 1 ns, 2 ns changed 3, and
# 1 ns agrees cell for cell with 0.5 and 0.25 ns (seed 1). The ramp-only run
# at k = 7 keeps the print step as its step.
MAX_STEP = 1e-9
T_ARM, T_START = 0.5e-6, 0.7e-6
PRESET_WINDOW = 30e-9


def reference_header(seed):
    """The tt die of the same seed, in sign-off's own header form."""
    return "\n".join(kit_header("tt", seed)) + "\n"


def deck(header, netlist, code=CODE, max_step=None, cells=None, extra=()):
    """The power-up deck at the code. At CODE it measures every cell and the
    preset; at another code, or without cells, only the ramp. The step is at
    most max_step, or MAX_STEP where the deck holds the cells, and left to
    ngspice for the ramp alone. extra lines go in before the end."""
    cells = code == CODE if cells is None else cells
    max_step = max_step or (MAX_STEP if cells else None)
    t_full = T_START + ramp_wait(code) * CYCLE
    t_preset = T_START - 2e-9
    places = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    lines = [f"* stability power-up at k = {code}", header.rstrip(),
             f".include {netlist}",
             f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".param code={code} t_arm={T_ARM} t_start={T_START} t_full={t_full}",
             *[line for part in ("powerup", "host", "ramp_controls") for line in inlined(ROOT / "bench" / f"{part}.inc")]]
    if cells:
        lines += [*inlined(ROOT / "bench" / "split_probes.inc"),
                  ".save v(vg) v(target) " + " ".join(f"v(xarray.xr{r:02d}c{c:02d}_q)" for r, c in places)]
    else:
        lines.append(".save v(vvdd)")
    limit = f" 0 {max_step:.4g}" if max_step else ""
    lines += [".option klu", f".tran 5n {t_full + 150e-9:.4g}{limit}",
              *[line for line in header.split("\n") if line.lower().startswith(".param")],
              ".meas tran vdd_v param='vdd'",
              ".meas tran t_vvdd10 when v(vvdd)='0.1*vdd' rise=1",
              ".meas tran t_vvdd90 when v(vvdd)='0.9*vdd' rise=1"]
    if not cells:
        return "\n".join(lines + [*extra, ".end", ""])
    lines += [f".meas tran vg_arm find v(vg) at={t_preset:.4g}",
              f".meas tran target_arm find v(target) at={t_preset:.4g}",
              f".meas tran vg_late_max max v(vg) from={t_preset - PRESET_WINDOW:.4g} to={t_preset:.4g}",
              f".meas tran vg_late_min min v(vg) from={t_preset - PRESET_WINDOW:.4g} to={t_preset:.4g}"]
    for row, column in places:
        node = f"v(xarray.xr{row:02d}c{column:02d}_q)"
        lines.append(f".meas tran state_r{row:02d}c{column:02d} find {node} at={t_full + 100e-9:.4g}")
        lines.append(f".meas tran split_r{row:02d}c{column:02d} find {node} when v(vvdd)=0.4 rise=1")
    return "\n".join(lines + [*extra, ".end", ""])


def simulate(folder, name, text):
    """The run's log, after checking that ngspice ran clean."""
    code, log = reuse.simulate(folder, name, text, dict(os.environ, ROOT=str(ROOT)))
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")]
    if code or errors:
        raise LogError(f"ngspice failed on {name}: {(errors or ['exit code %d' % code])[0]}")
    return log


def states(log):
    return logic(read_cells(log, ("state",))["state"], read_value(log, "vdd_v"))


def ramp_us(log):
    return (read_value(log, "t_vvdd90") - read_value(log, "t_vvdd10")) / 0.8 * 1e6


def after_power_up(netlist):
    """Lines that write VVDD and echo every array device's drawn shift once
    the power-up has run. The agreement bench needs them, and the power-ups
    at CODE carry them too, so that both benches simulate the same deck and
    the second takes the first's run (model/reuse.py)."""
    cells, _ = array_map(netlist)
    return [".save v(vvdd)", ".control", "run", "wrdata vvdd.txt v(vvdd)",
            *echo_lines(sorted(cells.values()), kinds(netlist)), QUIT, ".endc"]


def figures(corner, typical, middle):
    """Every figure of the bench from the logs of its three runs."""
    vdd = read_value(corner, "vdd_v")
    cells = read_cells(corner, ("split", "part", "vpart"))
    kept, slowest = states(corner), ramp_us(corner)
    return {
        "keep_pct": 100.0 * agreeing(kept, states(typical)) / (ROWS * COLUMNS),
        "ones_pct": ones_pct(kept),
        "split_rms_mv": split_rms_mv(cells["split"]),
        **split_figures(cells["part"], cells["vpart"], read_value(corner, "t_vvdd10"),
                        read_value(corner, "t_vvdd90"), vdd),
        "preset_error_mv": 1000.0 * (read_value(corner, "vg_arm") - read_value(corner, "target_arm")),
        "preset_drift_mv": 1000.0 * (read_value(corner, "vg_late_max") - read_value(corner, "vg_late_min")),
        "ramp_us": slowest,
        "ramp_middle_us": ramp_us(middle),
        "t7_over_t15": ramp_us(middle) / slowest,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        after = after_power_up(netlist)
        corner = simulate(folder, "corner", deck(header, netlist, extra=after))
        middle = simulate(folder, "middle", deck(header, netlist, MIDDLE))
        # At tt the corner run is the typical run, same models, supply,
        # temperature and seed, so it is not simulated twice.
        typical = corner if os.environ.get("SIGNOFF_CORNER") == "tt" else \
            simulate(folder, "typical", deck(reference_header(seed), netlist, extra=after))
        numbers = figures(corner, typical, middle)
    except (KeyError, OSError, ValueError, LogError, MapError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
