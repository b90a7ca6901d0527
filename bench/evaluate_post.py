#!/usr/bin/env python3
# ============================================================================
# evaluate_post.py  Array figures from the evaluate bench's log
# ============================================================================
"""Print the array figures of one evaluation and its fingerprint.

A cell's state is its Q node at the start of the read, a read bit is DOUT of its
column as VALID falls for its row, and the split is Q as VVDD first passes 0.4 V.

    python3 bench/evaluate_post.py [RUN_FOLDER or LOG]   (default $SIGNOFF_DIR)
"""

import sys

from array_log import COLUMNS, agreeing, logic, ones_pct, post_main, read_cells, read_value, split_rms_mv


def figures(text):
    """({figure: number}, [16 row words, bit c = column c]) from the log's text."""
    vdd = read_value(text, "vdd_v")
    values = read_cells(text, ("state", "split", "bit"))
    states, bits = logic(values["state"], vdd), logic(values["bit"], vdd)
    numbers = {"bits_correct": agreeing(states, bits), "ones_pct": ones_pct(states),
               "split_rms_mv": split_rms_mv(values["split"])}
    words = [sum(1 << column for column in range(COLUMNS) if row[column]) for row in bits]
    return numbers, words


def main(argv):
    return post_main(argv, "evaluate_post", figures,
                     lambda words: (f"fingerprint row {row:2d}: {word:04X}" for row, word in enumerate(words)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
