#!/usr/bin/env python3
# ============================================================================
# energy.py  Supply energy of one evaluation
# ============================================================================
"""Energy drawn from VDD from EN rising until 1 us after EN falls, at k = 15.

Two simulations share the host timing: the whole circuit with the RTL sequencer,
and the mapped sequencer alone at transistor level. Their supply charges add up:
energy_nj = VDD (Q_core + Q_sequencer). Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The whole circuit's run also gives the OFF entry: its energy and peak supply
current over the 200 ns from EN falling, where CLAMP and PD rise.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from run_bench import inlined_text  # noqa: E402  (the project's own tools folder)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
AFTER = 1e-6
OFF_ENTRY = 200e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SAVED = "v(en_pin) v(done) v(fullon) v(xcore.vvdd) v(preb) v(valid)"


class SimulationError(Exception):
    """ngspice failed, or printed no value for a figure that is needed."""


def enable_edges():
    """EN's rising and falling times from the host timing of the evaluation, in seconds."""
    text = (ROOT / "bench" / "evaluation_timing.inc").read_text()
    edges = []
    for name in ("en_rise", "en_fall"):
        found = re.search(rf"\b{name}=([\d.]+)([fpnum]?)\b", text)
        if not found:
            raise SimulationError(f"bench/evaluation_timing.inc sets no {name}")
        edges.append(float(found[1]) * SCALE.get(found[2], 1.0))
    return edges


def whole_circuit():
    """The evaluate deck without its title, per-cell probes and end, saving only what it measures."""
    lines = (ROOT / "bench" / "evaluate.sp").read_text().split("\n")[1:]
    kept = [line for line in lines if "array_probes.inc" not in line and line.strip().lower() != ".end"]
    return "\n".join(kept + [f".save vdd#branch {SAVED}"])


def sequencer_alone(en_fall):
    return (".include $ROOT/bench/sequencer_alone.inc\n"
            f".save vdd#branch v(done)\n.option klu\n.tran 10n {en_fall + AFTER + 0.1e-6:.4g}\n")


def off_entry_measures(en_fall):
    """Measures of the OFF entry, from EN falling."""
    start, stop = en_fall, en_fall + OFF_ENTRY
    return [f".meas tran off_entry_charge integ i(vdd) from={start:.4g} to={stop:.4g}",
            f".meas tran off_entry_peak max par('-i(vdd)') from={start:.4g} to={stop:.4g}",
            f".meas tran t_clamp when v(clamp)='vdd/2' rise=1 td={start:.4g}"]


def simulate(folder, name, header, netlist, body, window, measures=()):
    """Supply charge over the window, VDD, and the log. The header's parameters
    are repeated last, because the last .param wins and the bodies hold
    defaults for hand runs."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    corner = [line for line in header.split("\n") if line.lower().startswith(".param")]
    text = "\n".join([f"* energy, {name}", header.rstrip(), f".include {netlist}", f".include {pdk / KIT_CELLS}",
                      body, *corner,
                      f".meas tran supply_charge integ i(vdd) from={window[0]:.4g} to={window[1]:.4g}",
                      ".meas tran vdd_v param='vdd'", *measures, ".end", ""])
    # The project's includes are read in with $ROOT set, as for the other
    # benches, so the d_cosim path in sequencer_rtl.inc names the real file.
    path = folder / f"{name}.sp"
    path.write_text("\n".join(inlined_text(text)))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT)))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return value(log, "supply_charge"), value(log, "vdd_v"), log


def value(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise SimulationError(f"no value for {name}") from None


def energy_nj(core_charge, sequencer_charge, vdd):
    """Supply charges are negative (current out of the source); energy is positive."""
    return -vdd * (core_charge + sequencer_charge) * 1e9


def main():
    try:
        en_rise, en_fall = enable_edges()
        window = (en_rise, en_fall + AFTER)
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        # The two simulations run side by side, so that this bench, the
        # longest, does not set the end of CI. Its two samples then hold
        # four runs (2.3 and 1.8 GB each) for the core's 7 minutes, which
        # CI's seven runs at once leave room for (README, bench table).
        with ThreadPoolExecutor(2) as pool:
            core_run = pool.submit(simulate, folder, "core", header, netlist, whole_circuit(), window,
                                   off_entry_measures(en_fall))
            sequencer_run = pool.submit(simulate, folder, "sequencer", header, netlist, sequencer_alone(en_fall),
                                        window)
            core, vdd, log = core_run.result()
            sequencer, _, _ = sequencer_run.result()
        off_entry = energy_nj(value(log, "off_entry_charge"), 0.0, vdd)
        peak_ma, clamp_ns = 1e3 * value(log, "off_entry_peak"), 1e9 * (value(log, "t_clamp") - en_fall)
    except (KeyError, OSError, SimulationError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    total = energy_nj(core, sequencer, vdd)
    print(f"core_nj = {energy_nj(core, 0.0, vdd):.6g}")
    print(f"sequencer_nj = {energy_nj(0.0, sequencer, vdd):.6g}")
    print(f"energy_nj = {total:.6g}")
    print(f"off_entry_nj = {off_entry:.6g}")
    print(f"off_entry_share_pct = {100.0 * off_entry / total:.6g}")
    print(f"off_entry_peak_ma = {peak_ma:.6g}")
    print(f"clamp_delay_ns = {clamp_ns:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
