#!/usr/bin/env python3
# ============================================================================
# voted_energy.py  Supply energy of one voted fingerprint
# ============================================================================
"""Energy of one voted fingerprint at k = 15, N = 7, from one power-up of the
steady voted sequence times its 112 power-ups (16 rows, 7 votes each).

The whole circuit with the RTL sequencer runs one voted power-up at k = 15. The
mapped sequencer alone at transistor level runs one at k = 0, and the 75 further
RAMP cycles of k = 15 are added at the energy of its own RAMP cycles: the
power-up's cycles times the sequencer's energy a cycle in each state. Their
supply charges add up. Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from energy import (ARM_CYCLES, CYCLE, FIRST_ARM, FULLON_CYCLES, PURGE_CYCLES, ROW_CYCLES, SimulationError,
                    energy_nj, ramp_wait, sequencer_run, simulate, timing_parameters as host_timing, value,
                    whole_circuit_until)

TIMING = "voted_timing.inc"
SEQUENCER_TIMING = "voted_sequencer_timing.inc"
SEQUENCER_CODE = 0
ROWS = 16
# OFF between votes is one cycle longer than the purge count, because the
# counter clears on the edge that enters OFF (finding E6).
OFF_CYCLES, READ_CYCLES = PURGE_CYCLES + 1, ROW_CYCLES
# The window opens 15 ns before ARM's edge and 10 ns after the clock's falling
# edge, where neither edge is switching, and it closes at the same phase of the
# next power-up. Both ends are exact in the 4 digits to which the measures
# are written.
LEAD = 15e-9
TAIL = 0.1e-6
VVDD_UP = 0.9


def timing_parameters(text=None, timing=TIMING):
    """The .param values of the host timing include, in SI units, with every
    value this bench needs."""
    found = host_timing(timing, text)
    missing = [name for name in ("en_rise", "en_fall", "code", "recode", "votes") if name not in found]
    if missing:
        raise SimulationError(f"bench/{timing} sets no {', '.join(missing)}")
    return found


def powerup_cycles(code):
    """Cycles of one voted power-up: the purge in OFF, ARM, the ramp, FULLON and one row's read."""
    return OFF_CYCLES + ARM_CYCLES + ramp_wait(code) + FULLON_CYCLES + READ_CYCLES


def window(code):
    start = FIRST_ARM - LEAD
    return start, start + powerup_cycles(code) * CYCLE


def window_marks(code):
    """A source on a node of its own whose corners put timepoints at the ends of
    the window and of the two cycles that are compared. Under the trapezoidal
    rule the supply current rings from point to point, by up to 0.4 mA between
    edges, so an end between timepoints would interpolate up to 1 pC into the
    charge."""
    start, stop = window(code)
    corners = " ".join(f"{time:.4g} 0" for time in (start, start + CYCLE, stop, stop + CYCLE))
    return f"Vmarks window_marks 0 pwl(0 0 {corners})"


def core_body(code):
    """The whole circuit under the voted timing, until just after the window.
    The evaluate deck's own figures wait for DONE, which a voted sequence
    reaches only after 112 power-ups, so they are left out."""
    return whole_circuit_until(window(code)[1] + TAIL, TIMING, [window_marks(code)])


def measures(code, core):
    """PD's two falls, the energy of the window's first cycle and of the same
    cycle one power-up later, and in the core VVDD's peak."""
    start, stop = window(code)
    lines = [".meas tran t_arm_first when v(pd)='vdd/2' fall=1",
             ".meas tran t_arm_next when v(pd)='vdd/2' fall=2",
             f".meas tran first_cycle_charge integ i(vdd) from={start:.4g} to={start + CYCLE:.4g}",
             f".meas tran next_cycle_charge integ i(vdd) from={stop:.4g} to={stop + CYCLE:.4g}"]
    if core:
        lines.append(f".meas tran vvdd_peak max v(xcore.vvdd) from={start:.4g} to={stop:.4g}")
    return lines


def check_edges(name, first, following, code):
    """PD must fall within half a cycle after ARM's edge in the first and the
    second power-up, so the window holds one power-up and no more."""
    edges = (FIRST_ARM, FIRST_ARM + powerup_cycles(code) * CYCLE)
    for measured, edge in zip((first, following), edges):
        if not edge < measured < edge + CYCLE / 2:
            raise SimulationError(f"{name}: PD fell at {measured * 1e6:.6g} us, "
                                  f"not just after ARM's edge at {edge * 1e6:.6g} us")


def figures(core_charge, sequencer_charge, vdd, code, votes):
    """The fingerprint's energy from one power-up's supply charges."""
    cycles = powerup_cycles(code)
    start, stop = window(code)
    core = energy_nj(core_charge, 0.0, vdd)
    sequencer = energy_nj(0.0, sequencer_charge, vdd)
    return {
        "fingerprint_nj": ROWS * (2 * votes + 1) * (core + sequencer),
        "core_powerup_nj": core,
        "sequencer_powerup_nj": sequencer,
        "sequencer_pj_per_cycle": 1e3 * sequencer / cycles,
        "powerup_cycles": cycles,
        "window_start_us": 1e6 * start,
        "window_stop_us": 1e6 * stop,
    }


def check_timing(timing, name, code):
    """The include must hold TRIM at its code, VOTES at 1 to 3 and EN high over the run."""
    start, stop = window(code)
    if timing["recode"] != timing["code"] or int(timing["code"]) != code:
        raise SimulationError(f"bench/{name} must hold TRIM at {code}")
    if int(timing["votes"]) not in (1, 2, 3):
        raise SimulationError(f"bench/{name} sets VOTES to {timing['votes']:g}, not 1 to 3")
    if not (timing["en_rise"] < start and stop + TAIL < timing["en_fall"]):
        raise SimulationError(f"bench/{name} must hold EN high over the whole run")
    return int(timing["votes"])


def main():
    try:
        timing = timing_parameters()
        code = int(timing["code"])
        votes = check_timing(timing, TIMING, code)
        if check_timing(timing_parameters(timing=SEQUENCER_TIMING), SEQUENCER_TIMING, SEQUENCER_CODE) != votes:
            raise SimulationError(f"bench/{SEQUENCER_TIMING} and bench/{TIMING} set different VOTES")
        start, stop = window(code)
        sequencer_window = window(SEQUENCER_CODE)
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        # The core runs at once; the sequencer waits for its turn beside the
        # other energy runs, and never beside the power-down bench.
        with ThreadPoolExecutor(2) as pool:
            core_run = pool.submit(simulate, folder, "core", header, netlist, core_body(code),
                                   (start, stop), measures(code, True))
            sequencer_part = pool.submit(sequencer_run, folder, header, netlist, SEQUENCER_TIMING,
                                         sequencer_window[1] + TAIL, sequencer_window,
                                         [window_marks(SEQUENCER_CODE), *measures(SEQUENCER_CODE, False)],
                                         SEQUENCER_CODE)
            core, vdd, core_log = core_run.result()
            sequencer_k0, ramp_cycle, _, sequencer_log = sequencer_part.result()
        extra_cycles = ramp_wait(code) - ramp_wait(SEQUENCER_CODE)
        sequencer = sequencer_k0 + extra_cycles * ramp_cycle
        excess = 0.0
        for name, log, at in (("core", core_log, code), ("sequencer", sequencer_log, SEQUENCER_CODE)):
            check_edges(name, value(log, "t_arm_first"), value(log, "t_arm_next"), at)
            excess += 1e3 * (energy_nj(value(log, "first_cycle_charge"), 0.0, vdd)
                             - energy_nj(value(log, "next_cycle_charge"), 0.0, vdd))
        vvdd_peak_pct = 100.0 * value(core_log, "vvdd_peak") / vdd
        if vvdd_peak_pct < 100.0 * VVDD_UP:
            raise SimulationError(f"core: VVDD peaked at {vvdd_peak_pct:.4g} % of VDD in the window")
        numbers = figures(core, sequencer, vdd, code, votes)
    except (KeyError, OSError, ValueError, SimulationError) as error:
        print(f"voted_energy: {error}", file=sys.stderr)
        return 1
    # The first ARM edge also loads TRIM and VOTES, whose new values reach the
    # vote logic of every column, so that cycle is set against the same cycle
    # of vote 2, which every later power-up repeats.
    numbers["first_cycle_excess_pj"] = excess
    numbers["vvdd_peak_pct"] = vvdd_peak_pct
    numbers["sequencer_k0_powerup_nj"] = energy_nj(0.0, sequencer_k0, vdd)
    numbers["ramp_cycle_pj"] = 1e3 * energy_nj(0.0, ramp_cycle, vdd)
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
