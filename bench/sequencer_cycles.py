# ============================================================================
# sequencer_cycles.py  The sequencer's cycle counts, for the benches' windows
# ============================================================================
"""The clock period and the cycles of each state as rtl/isaprint_seq.sv counts
them, for the benches that place their controls or their measures on the
sequencer's edges."""

CYCLE = 50e-9
PURGE_CYCLES, ARM_CYCLES, FULLON_CYCLES, ROW_CYCLES = 8, 4, 2, 3


def ramp_wait(code):
    """Cycles from START to FULLON at the code: 5 a unit plus 4."""
    return 5 * (code + 1) + 4
