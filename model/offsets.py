# ============================================================================
# offsets.py  Offset of every cell from its devices' shifts
# ============================================================================
"""V_os,i = sum_j s_j dVth_ij, less the flip point of the cell without
mismatch, in volts of PL's shift. A cell with V_os > 0 powers up with Q high."""

from .devices import COLUMNS, ROLES, ROWS

PULL_UPS = {"PL": 1.0, "PR": -1.0, "NL": 0.0, "NR": 0.0, "AL": 0.0, "AR": 0.0}


def offsets(shifts, weights, flip=0.0):
    """16 x 16 grid of V_os from {(row, column, role): volts} and {role: weight}."""
    return [[sum(weights[role] * shifts[(row, column, role)] for role in ROLES) - flip
             for column in range(COLUMNS)] for row in range(ROWS)]


def agreement_pct(grid, states):
    """Share of cells whose offset's sign is their power-up state, in %."""
    agree = sum((volts > 0) == bool(state) for offsets_row, states_row in zip(grid, states)
                for volts, state in zip(offsets_row, states_row))
    return 100.0 * agree / (ROWS * COLUMNS)
