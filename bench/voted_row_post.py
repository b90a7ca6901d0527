#!/usr/bin/env python3
# ============================================================================
# voted_row_post.py  Vote figures of row 0 from the voted-row log
# ============================================================================
"""Print how many bits of row 0 the sequencer voted as the cells themselves did.

Each power-up's state of a cell is Q against QB as FULLON rises. The expected DOUT
is the majority of the three states, and the expected DMASK marks the cells whose
states were not all equal. DOUT and DMASK are read as VALID first falls.

    python3 bench/voted_row_post.py [RUN_FOLDER or LOG]   (default $SIGNOFF_DIR)
"""

import sys

from array_log import post_main, read_cells, read_value, split_rms_mv

POWERUPS = 3


def word(bits):
    return sum(1 << column for column, bit in enumerate(bits) if bit)


def figures(text):
    """({figure: number}, {name: 16-bit word}) from the log's text."""
    vdd = read_value(text, "vdd_v")
    powerups = range(1, POWERUPS + 1)
    kinds = [f"{side}{powerup}" for powerup in powerups for side in ("q", "qb")] + ["split", "dout", "dmask"]
    values = {kind: cells[0] for kind, cells in read_cells(text, kinds, rows=1).items()}
    states = [[q > qb for q, qb in zip(values[f"q{powerup}"], values[f"qb{powerup}"])] for powerup in powerups]
    ones = [sum(column) for column in zip(*states)]
    majority = [count > POWERUPS // 2 for count in ones]
    split = [0 < count < POWERUPS for count in ones]
    dout = [volts > vdd / 2 for volts in values["dout"]]
    dmask = [volts > vdd / 2 for volts in values["dmask"]]

    # The vote counts only if VALID came after the last power-up, for row 0.
    fullon = [read_value(text, f"t_fullon{powerup}") for powerup in powerups]
    t_valid = read_value(text, "t_valid")
    row = sum(1 << bit for bit in range(4) if read_value(text, f"row_pin{bit}") > vdd / 2)
    in_order = all(early < late for early, late in zip(fullon, fullon[1:])) and fullon[-1] < t_valid
    voted = sum(d == m and k == s for d, m, k, s in zip(dout, majority, dmask, split)) if in_order and row == 0 else 0

    swing = min(abs(q - qb) for powerup in powerups
                for q, qb in zip(values[f"q{powerup}"], values[f"qb{powerup}"]))
    numbers = {"bits_voted": voted, "cells_split": sum(split), "split_rms_mv": split_rms_mv([values["split"]]),
               "least_swing_mv": 1000.0 * swing, "valid_us": 1e6 * t_valid, "row_read": row}
    words = {"dout": word(dout), "dmask": word(dmask), "majority": word(majority), "split": word(split),
             **{f"powerup {powerup}": word(states[powerup - 1]) for powerup in powerups}}
    return numbers, words


def main(argv):
    return post_main(argv, "voted_row_post", figures,
                     lambda words: (f"row 0 {name}: {bits:04X}" for name, bits in words.items()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
