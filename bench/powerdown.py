#!/usr/bin/env python3
# ============================================================================
# powerdown.py  Idle and power-down current after one evaluation
# ============================================================================
"""Supply current 1 us after DONE with EN high and CLK running (idle_na), and
1 us after EN falls with CLK stopped on the same edge (idd_na), at k = 0.

As in the energy bench, two simulations share the host timing and their supply
currents add up: the whole circuit with the RTL sequencer, and the mapped
sequencer alone at transistor level. The power-down run takes its turn alone, so
it never overlaps the energy benches' sequencer runs. Both read $SIGNOFF_HEADER
and $SIGNOFF_NETLIST.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from energy import (AFTER, SimulationError, enable_edges, sequencer_alone, simulate, timing_value, value,
                    whole_circuit_until)
from gate_level import turn

TIMING = "powerdown_timing.inc"
# The core enters OFF on the edge where DONE rises; the idle current is taken
# 1 us after it, and the power-down current 1 us after EN falls.
IDLE_SPAN = 0.1e-6
OFF_SPAN = 0.2e-6


def windows(off_entry, en_fall):
    """(idle window, power-down window) in seconds."""
    idle = off_entry + AFTER
    return (idle, idle + IDLE_SPAN), (en_fall + AFTER, en_fall + AFTER + OFF_SPAN)


def core_body(stop):
    """The whole circuit under the power-down timing, until stop."""
    return whole_circuit_until(stop, TIMING)


def measures(idle):
    return [f".meas tran idle_charge integ i(vdd) from={idle[0]:.6g} to={idle[1]:.6g}",
            ".meas tran t_done when v(done)='vdd/2' rise=1"]


def current_na(charge, window):
    """Average supply current over the window, in nA; current out of the source is negative."""
    return -charge / (window[1] - window[0]) * 1e9


def check_done(name, t_done, idle):
    """DONE must be up, and for 1 us, when the idle window opens."""
    if not 0.0 < t_done <= idle[0] - AFTER + 1e-9:
        raise SimulationError(f"{name}: DONE rose at {t_done * 1e6:.6g} us, not before {(idle[0] - AFTER) * 1e6:.6g} us")


def currents(core_log, sequencer_log, core_charge, sequencer_charge, idle, off):
    """The figures from both runs' logs and power-down charges."""
    for name, log in (("core", core_log), ("sequencer", sequencer_log)):
        check_done(name, value(log, "t_done"), idle)
    core_idle = current_na(value(core_log, "idle_charge"), idle)
    sequencer_idle = current_na(value(sequencer_log, "idle_charge"), idle)
    core_off, sequencer_off = current_na(core_charge, off), current_na(sequencer_charge, off)
    return {
        "idle_na": core_idle + sequencer_idle,
        "idle_core_na": core_idle,
        "idle_sequencer_na": sequencer_idle,
        "idd_na": core_off + sequencer_off,
        "idd_core_na": core_off,
        "idd_sequencer_na": sequencer_off,
        "done_us": 1e6 * value(sequencer_log, "t_done"),
    }


def main():
    try:
        _, en_fall = enable_edges(TIMING)
        idle, off = windows(timing_value("t_off_entry", TIMING), en_fall)
        stop = off[1] + 0.05e-6
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        with turn(alone=True), ThreadPoolExecutor(2) as pool:
            core_run = pool.submit(simulate, folder, "core", header, netlist, core_body(stop), off, measures(idle))
            sequencer_run = pool.submit(simulate, folder, "sequencer", header, netlist,
                                        sequencer_alone(stop, TIMING), off, measures(idle))
            core_charge, _, core_log = core_run.result()
            sequencer_charge, _, sequencer_log = sequencer_run.result()
        numbers = currents(core_log, sequencer_log, core_charge, sequencer_charge, idle, off)
    except (KeyError, OSError, SimulationError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
