# ============================================================================
# trim.py  Production trim of the ramp code
# ============================================================================
"""Once per die at tt: the code with the fewest unstable bits, ties to the
lower HD, and a tie in both to the lower (faster) code. The die keeps that
code at every corner."""


def choose(table):
    """The chosen code from rows of (code, unstable, hd_pct)."""
    rows = list(table)
    if not rows:
        raise ValueError("no codes to choose from")
    return min(rows, key=lambda row: (row[1], row[2], row[0]))[0]
