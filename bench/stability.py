#!/usr/bin/env python3
# ============================================================================
# stability.py  Power-up states at a corner against the typical corner
# ============================================================================
"""Power the array up at k = 15 at the corner and at tt with the same mismatch seed,
and print the share of cells that keep their tt value (keep_pct).

The corner run uses $SIGNOFF_HEADER; the tt reference is simulated here with the
kit's tt mismatch section and the same seed. Both read $SIGNOFF_NETLIST.
"""

import os
import subprocess
import sys
from pathlib import Path

from array_log import COLUMNS, ROWS, LogError, agreeing, logic, ones_pct, read_cells, read_value, split_rms_mv

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from run_bench import inlined  # noqa: E402  (the project's own tools folder)

CODE = 15
T_ARM, T_START = 0.5e-6, 0.7e-6
CYCLE = 50e-9


def reference_header(seed):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return (f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt_mm\n"
            f".option seed={seed}\n.temp 27\n.param vdd=1.8\n")


def deck(header, netlist):
    t_full = T_START + (5 * (CODE + 1) + 4) * CYCLE
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    lines = [f"* stability power-up at k = {CODE}", header.rstrip(),
             f".include {netlist}",
             f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".param code={CODE} t_arm={T_ARM} t_start={T_START} t_full={t_full}",
             *inlined(ROOT / "bench" / "powerup.inc"),
             ".save v(vvdd) " + " ".join(f"v(xarray.xr{r:02d}c{c:02d}.q)" for r, c in cells),
             f".tran 1n {t_full + 150e-9:.4g}",
             *[line for line in header.split("\n") if line.lower().startswith(".param")],
             ".meas tran vdd_v param='vdd'"]
    for row, column in cells:
        node = f"v(xarray.xr{row:02d}c{column:02d}.q)"
        lines.append(f".meas tran state_r{row:02d}c{column:02d} find {node} at={t_full + 100e-9:.4g}")
        lines.append(f".meas tran split_r{row:02d}c{column:02d} find {node} when v(vvdd)=0.4 rise=1")
    return "\n".join(lines + [".end", ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT)))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")]
    if done.returncode or errors:
        raise LogError(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    vdd = read_value(log, "vdd_v")
    values = read_cells(log, ("state", "split"))
    return logic(values["state"], vdd), values["split"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        corner, split = simulate(folder, "corner", deck(header, netlist))
        typical, _ = simulate(folder, "typical", deck(reference_header(seed), netlist))
    except (KeyError, OSError, ValueError, LogError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"keep_pct = {100.0 * agreeing(corner, typical) / (ROWS * COLUMNS):.6g}")
    print(f"ones_pct = {ones_pct(corner):.6g}")
    print(f"split_rms_mv = {split_rms_mv(split):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
