#!/usr/bin/env python3
# ============================================================================
# ramp_post.py  Split slope of one array power-up
# ============================================================================
"""Print the slope of VVDD where the cells part, against the ramp's own slope.

    python3 bench/ramp_post.py [RUN_FOLDER or LOG]   (default $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

from array_log import LogError, read_cells, read_value, split_figures


def figures(text):
    vdd = read_value(text, "vdd_v")
    values = read_cells(text, ("part", "vpart"))
    return split_figures(values["part"], values["vpart"], read_value(text, "t_vvdd10"),
                         read_value(text, "t_vvdd90"), vdd)


def main(argv):
    place = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = place / "run.log" if place.is_dir() else place
    try:
        numbers = figures(path.read_text(errors="replace"))
    except (OSError, LogError) as error:
        print(f"ramp_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
