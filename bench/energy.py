#!/usr/bin/env python3
# ============================================================================
# energy.py  Supply energy of one evaluation
# ============================================================================
"""Energy drawn from VDD from EN rising until 1 us after EN falls, at k = 15.

Two simulations add up: the whole circuit with the RTL sequencer at k = 15, and
the mapped sequencer alone at transistor level through the purge, ARM, the RAMP
of k = 0, FULLON and two rows' read, with EN then low and CLK stopped. The
sequencer's energy over the evaluation is the energy of each state's cycles in
that run times the state's cycles at k = 15, and its leakage over the rest of
the window. energy_nj = VDD (Q_core + Q_sequencer). Both read $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The whole circuit's run also gives the OFF entry at DONE: its
energy and peak supply current over the 200 ns from the edge where CLAMP and PD
rise.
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
from gate_level import turn  # noqa: E402
from sequencer_cycles import ARM_CYCLES, CYCLE, FULLON_CYCLES, PURGE_CYCLES, ROW_CYCLES, ramp_wait  # noqa: E402
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
AFTER = 1e-6
OFF_ENTRY = 200e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SAVED = "v(en_pin) v(done) v(fullon) v(xcore.vvdd) v(preb) v(valid)"
TIMING = "evaluation_timing.inc"
SEQUENCER_TIMING = "energy_sequencer_timing.inc"
# The reset is released at 0.2 us and the purge counter's 8 cycles end on the
# edge at 0.575 us, so the first ARM starts on the edge at 0.625 us.
FIRST_ARM = 0.625e-6
LEAD = 10e-9
EDGE_REACH = 5e-9
ROWS = 16
READ_ROWS = 2
# The leakage window opens 300 ns after EN falls: 50 ns after the stand-in
# sense outputs fell at 1.8 us the sequencer still gave back charge (-114 nA
# over 100 ns, tt, seed 1).
TAIL_DELAY, TAIL_SPAN = 0.3e-6, 0.1e-6
CLAMP_EARLY = 10e-9
CLAMP_REACH = 5e-9


class SimulationError(Exception):
    """ngspice failed, or printed no value for a figure that is needed."""


def timing_parameters(timing=TIMING, text=None):
    """Every .param value of a host timing include (or of the text given), in SI units."""
    text = (ROOT / "bench" / timing).read_text() if text is None else text
    found = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)=([-+\d.eE]+)([fpnum]?)(?=\s|$)", line):
                try:
                    found[name] = float(number) * SCALE.get(unit, 1.0)
                except ValueError:
                    raise SimulationError(f"bench/{timing}: {name} is not a number: {number}") from None
    return found


def timing_value(name, timing=TIMING):
    """A time set by .param in the host timing include, in seconds."""
    found = timing_parameters(timing)
    if name not in found:
        raise SimulationError(f"bench/{timing} sets no {name}")
    return found[name]


def enable_edges(timing=TIMING):
    """EN's rising and falling times from the host timing include, in seconds."""
    return [timing_value(name, timing) for name in ("en_rise", "en_fall")]


def whole_circuit(timing=TIMING):
    """The evaluate deck without its title, per-cell probes and end, under the host
    timing of the given include, saving only what it measures."""
    lines = (ROOT / "bench" / "evaluate.sp").read_text().split("\n")[1:]
    kept = [line.replace(TIMING, timing) for line in lines
            if "array_probes.inc" not in line and line.strip().lower() != ".end"]
    return "\n".join(kept + [f".save vdd#branch {SAVED}"])


def whole_circuit_until(stop, timing, extra=()):
    """The whole circuit under the host timing of the given include, its one
    .tran stopping at stop, with the evaluate deck's own figures left out
    (they wait for k = 15's DONE), and the extra lines before PD is saved."""
    lines = whole_circuit(timing).split("\n")
    if not any(f"bench/{timing}" in line for line in lines):
        raise SimulationError(f"the evaluate deck does not include bench/{timing}")
    runs = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(runs) != 1:
        raise SimulationError(f"the evaluate deck holds {len(runs)} .tran lines, not one")
    words = lines[runs[0]].split()
    lines[runs[0]] = " ".join([*words[:2], f"{stop:.6g}", *words[3:]])
    kept = [line for line in lines if not line.lower().startswith(".meas")]
    return "\n".join(kept + [*extra, ".save v(pd)"])


def sequencer_alone(stop, timing=TIMING):
    """The mapped sequencer alone under the host timing of the given include, until stop."""
    return (f".include $ROOT/bench/{timing}\n.include $ROOT/bench/sequencer_alone.inc\n"
            f".save vdd#branch v(done) v(start) v(fullon) v(pd)\n.option klu\n.tran 10n {stop:.4g}\n")


def off_entry_measures(start):
    """Measures of the OFF entry, from the edge that enters OFF."""
    stop = start + OFF_ENTRY
    return [f".meas tran off_entry_charge integ i(vdd) from={start:.4g} to={stop:.4g}",
            f".meas tran off_entry_peak max par('-i(vdd)') from={start:.4g} to={stop:.4g}",
            f".meas tran t_clamp when v(clamp)='vdd/2' rise=1 td={start - CLAMP_EARLY:.4g}"]


def clamp_delay(start, t_clamp):
    """CLAMP's rise after the edge that enters OFF, in seconds. CLAMP rises
    through the bridge and a buffer within a nanosecond or two of the edge; a
    rise outside that reach means the window missed the OFF entry."""
    delay = t_clamp - start
    if not 0.0 <= delay <= CLAMP_REACH:
        raise SimulationError(f"CLAMP rose {delay * 1e9:.3g} ns from the OFF-entry edge, outside the window")
    return delay


def simulate(folder, name, header, netlist, body, window, measures=()):
    """Supply charge over the window, VDD, and the log. The header's parameters
    are repeated last, because the last .param wins and the bodies hold
    defaults for hand runs."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    corner = [line for line in header.split("\n") if line.lower().startswith(".param")]
    text = "\n".join([f"* energy, {name}", header.rstrip(), f".include {netlist}", f".include {pdk / KIT_CELLS}",
                      body, *corner,
                      f".meas tran supply_charge integ i(vdd) from={window[0]:.6g} to={window[1]:.6g}",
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


def ramp_edges(code):
    """The edges that start RAMP and FULLON in the first power-up at the code."""
    start = FIRST_ARM + ARM_CYCLES * CYCLE
    return start, start + ramp_wait(code) * CYCLE


def ramp_cycles(code):
    """(from, to, cycles): the RAMP cycles whose edges only count, each from 10 ns
    before its edge, which leaves out the edges that enter and leave RAMP."""
    start, full = ramp_edges(code)
    return start + CYCLE - LEAD, full - CYCLE - LEAD, ramp_wait(code) - 2


def ramp_measures(code):
    begin, end, _ = ramp_cycles(code)
    return [f".meas tran ramp_charge integ i(vdd) from={begin:.6g} to={end:.6g}",
            ".meas tran t_start when v(start)='vdd/2' rise=1",
            ".meas tran t_fullon when v(fullon)='vdd/2' rise=1"]


def check_ramp(log, code):
    """START and FULLON must rise just after their edges, so the RAMP cycles
    measured are the ones of the code."""
    for name, edge in zip(("t_start", "t_fullon"), ramp_edges(code)):
        delay = value(log, name) - edge
        if not 0.0 <= delay <= EDGE_REACH:
            raise SimulationError(f"{name} came {delay * 1e9:.4g} ns from its edge at {edge * 1e6:.6g} us")


def ramp_cycle_charge(log, code):
    """Supply charge of one RAMP cycle of the sequencer's run at the code."""
    check_ramp(log, code)
    return value(log, "ramp_charge") / ramp_cycles(code)[2]


def sequencer_run(folder, header, netlist, timing, stop, window, measures=(), code=0):
    """The mapped sequencer alone through the window at the code, in its turn
    beside the other energy runs: (supply charge, one RAMP cycle's charge, VDD, log)."""
    with turn(alone=False):
        charge, vdd, log = simulate(folder, "sequencer", header, netlist, sequencer_alone(stop, timing), window,
                                    [*ramp_measures(code), *measures])
    return charge, ramp_cycle_charge(log, code), vdd, log


def state_windows(en_rise, en_fall):
    """{state: (from, to, cycles)} of the sequencer's run at k = 0, each cycle
    from 10 ns before its edge. The purge counts on the seven edges before
    ARM's; the tail is leakage with EN low and CLK stopped."""
    arm = FIRST_ARM - LEAD
    ramp = arm + ARM_CYCLES * CYCLE
    full = ramp + ramp_wait(0) * CYCLE
    read = full + FULLON_CYCLES * CYCLE
    end = read + READ_ROWS * ROW_CYCLES * CYCLE
    purge = arm - (PURGE_CYCLES - 1) * CYCLE
    tail = en_fall + TAIL_DELAY
    return {"sync": (en_rise, purge, 0), "purge": (purge, arm, PURGE_CYCLES - 1),
            "arm": (arm, ramp, ARM_CYCLES), "ramp": (ramp, full, ramp_wait(0)),
            "fullon": (full, read, FULLON_CYCLES), "read": (read, end, READ_ROWS * ROW_CYCLES),
            "tail": (tail, tail + TAIL_SPAN, 0)}


def state_measures(windows):
    return [f".meas tran state_{name}_charge integ i(vdd) from={begin:.6g} to={end:.6g}"
            for name, (begin, end, _) in windows.items()]


def sequencer_charge(charges, ramp_cycle, windows, code, window_end):
    """Supply charge of the sequencer over an evaluation at the code, from its
    run's charge by state: the states as run, the further RAMP cycles of the
    code, the read of 16 rows and the edge that takes the last one (49 read
    cycles), DONE's purge count of 8 cycles at the purge's charge a cycle, and
    the tail's leakage from there to the window's end."""
    purge_cycle = charges["purge"] / windows["purge"][2]
    read_cycle = charges["read"] / windows["read"][2]
    read_cycles = ROWS * ROW_CYCLES + 1
    charge = (charges["sync"] + charges["purge"] + charges["arm"] + charges["ramp"] + charges["fullon"]
              + (ramp_wait(code) - ramp_wait(0)) * ramp_cycle
              + read_cycles * read_cycle + PURGE_CYCLES * purge_cycle)
    done = windows["arm"][0] + (ARM_CYCLES + ramp_wait(code) + FULLON_CYCLES + read_cycles
                                + PURGE_CYCLES) * CYCLE
    tail = windows["tail"]
    if window_end < done:
        raise SimulationError(f"the window ends at {window_end * 1e6:.4g} us, before the sequencer's DONE count")
    return charge + charges["tail"] / (tail[1] - tail[0]) * (window_end - done)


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
        off_entry_start = timing_value("t_off_entry")
        window = (en_rise, en_fall + AFTER)
        sequencer_rise, sequencer_fall = enable_edges(SEQUENCER_TIMING)
        windows = state_windows(sequencer_rise, sequencer_fall)
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        # The core runs at once; the sequencer waits for its turn beside the
        # other energy runs, and never beside the power-down bench.
        with ThreadPoolExecutor(2) as pool:
            core_run = pool.submit(simulate, folder, "core", header, netlist, whole_circuit(), window,
                                   off_entry_measures(off_entry_start))
            sequencer_part = pool.submit(sequencer_run, folder, header, netlist, SEQUENCER_TIMING,
                                         windows["tail"][1] + 0.05e-6, windows["purge"][:2],
                                         state_measures(windows))
            core, vdd, log = core_run.result()
            _, ramp_cycle, _, sequencer_log = sequencer_part.result()
        charges = {name: value(sequencer_log, f"state_{name}_charge") for name in windows}
        sequencer = sequencer_charge(charges, ramp_cycle, windows, 15, window[1])
        off_entry = energy_nj(value(log, "off_entry_charge"), 0.0, vdd)
        peak_ma = 1e3 * value(log, "off_entry_peak")
        clamp_ns = 1e9 * clamp_delay(off_entry_start, value(log, "t_clamp"))
    except (KeyError, OSError, SimulationError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    total = energy_nj(core, sequencer, vdd)
    print(f"core_nj = {energy_nj(core, 0.0, vdd):.6g}")
    print(f"sequencer_nj = {energy_nj(0.0, sequencer, vdd):.6g}")
    for name in ("purge", "arm", "fullon", "read"):
        print(f"sequencer_{name}_pj_per_cycle = {1e3 * energy_nj(0.0, charges[name], vdd) / windows[name][2]:.6g}")
    print(f"sequencer_ramp_pj_per_cycle = {1e3 * energy_nj(0.0, ramp_cycle, vdd):.6g}")
    print(f"sequencer_leakage_na = {-1e9 * charges['tail'] / (windows['tail'][1] - windows['tail'][0]):.6g}")
    print(f"energy_nj = {total:.6g}")
    print(f"off_entry_nj = {off_entry:.6g}")
    print(f"off_entry_share_pct = {100.0 * off_entry / total:.6g}")
    print(f"off_entry_peak_ma = {peak_ma:.6g}")
    print(f"clamp_delay_ns = {clamp_ns:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
