#!/usr/bin/env python3
# ============================================================================
# puf_array.py  Layout of the 16 x 16 power-up array
# ============================================================================
"""Draw the bitcell, its dummies and the 16 x 16 array with its dummy ring, and
write the array's GDS.

    python3 layout/puf_array.py build/gds/puf_array.gds
"""

import math
import sys
from pathlib import Path

import gdstk

ROWS = COLUMNS = 16
RING = 1

# ----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ----------------------------------------------------------------------------
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5)}

# ----------------------------------------------------------------------------
# Cell frame (um, origin at the cell's centre)
# ----------------------------------------------------------------------------
# The cell is point-symmetric: every shape of the Q half is drawn again turned
# by 180 degrees, which gives the QB half. A mirror about one axis is not used
# because Q's and QB's cross wires would then meet on that axis. Cells meet
# their neighbours mirrored, so each cell edge sees its own mirror image.
HALF_WIDTH  = 3.815
HALF_HEIGHT = 1.82
CUT         = 0.17              # licon, mcon
VIA_CUT     = 0.15

# device columns of the Q half
N_LEFT, N_RIGHT = -3.58, -1.48  # pull-down diffusion, w = 2.1
ACCESS_RIGHT    = -3.16         # access diffusion, w = 0.42, on the same strip
P_LEFT, P_RIGHT = -0.96, -0.54  # pull-up diffusion, w = 0.42
BIT_X           = -3.37         # bit-line contact and metal
SOURCE_X        = -1.69         # pull-down contacts and substrate tap
PULL_UP_X       = -0.75         # pull-up contacts and VVDD metal
CROSS_X         = -0.35         # Q riser to the QB half's gate
WELL_X          = 1.14          # n-well column, both halves

# device rows of the Q half
N_BOTTOM, JOG, N_TOP = -0.36, 0.20, 0.96
P_BOTTOM, P_TOP      = 0.24, 0.96
GATE_Y               = 0.60     # Q half's inverter gate (net QB)
SOURCE_Y             = 0.815
DRAIN_Y              = 0.385
BIT_Y                = -0.215
TAP_BOTTOM, TAP_TOP  = 1.23, 1.64
TAP_Y                = 1.435
VSS_BAND             = 0.545    # met2 from the cell edge, on the tap's via
LENGTH               = 0.15
POLY_END             = 3.71     # gate ends, 0.105 inside the cell edge
LABEL_X              = -1.20    # on Q's local interconnect


def on_grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def both(cell, layer, x0, y0, x1, y1):
    """A shape of the Q half and its turned copy in the QB half."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, -x1, -y1, -x0, -y0)


def cut(cell, layer, x, y, size=CUT, turned=True):
    (both if turned else box)(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Cell parts
# ----------------------------------------------------------------------------
def devices(cell):
    """Wells, diffusion, implants, gates and every contact to diffusion and poly."""
    box(cell, NWELL, -WELL_X, -HALF_HEIGHT, WELL_X, HALF_HEIGHT)

    # diffusion and taps
    both(cell, DIFF, N_LEFT, JOG, N_RIGHT, N_TOP)
    both(cell, DIFF, N_LEFT, N_BOTTOM, ACCESS_RIGHT, JOG)
    both(cell, DIFF, P_LEFT, P_BOTTOM, P_RIGHT, P_TOP)
    both(cell, TAP, SOURCE_X - 0.205, TAP_BOTTOM, SOURCE_X + 0.205, TAP_TOP)
    both(cell, TAP, -0.205, TAP_BOTTOM, 0.205, TAP_TOP)

    # implants, run to the cell edge so that they merge with the neighbours'
    both(cell, NSDM, -HALF_WIDTH, N_BOTTOM - 0.125, N_RIGHT + 0.125, N_TOP + 0.125)
    both(cell, NSDM, -0.33, TAP_BOTTOM - 0.125, 0.33, HALF_HEIGHT)
    both(cell, PSDM, P_LEFT - 0.125, P_BOTTOM - 0.125, P_RIGHT + 0.125, HALF_HEIGHT)
    both(cell, PSDM, -HALF_WIDTH, TAP_BOTTOM - 0.125, P_LEFT - 0.125, HALF_HEIGHT)

    # gates: the inverter's across both strips, the word line across the cell
    both(cell, POLY, -POLY_END, GATE_Y - LENGTH / 2, -CROSS_X - 0.165, GATE_Y + LENGTH / 2)
    both(cell, POLY, -CROSS_X - 0.165, GATE_Y - 0.135, -CROSS_X + 0.165, GATE_Y + 0.135)
    box(cell, POLY, -POLY_END, -LENGTH / 2, POLY_END, LENGTH / 2)
    box(cell, POLY, -0.165, -0.135, 0.165, 0.135)
    box(cell, NPC, -0.535, -0.785, 0.535, 0.785)

    # contacts
    for x, y in [(SOURCE_X, SOURCE_Y), (SOURCE_X, DRAIN_Y), (BIT_X, BIT_Y), (PULL_UP_X, SOURCE_Y),
                 (PULL_UP_X, DRAIN_Y), (SOURCE_X, TAP_Y), (0, TAP_Y), (-CROSS_X, GATE_Y)]:
        cut(cell, LICON, x, y)
    cut(cell, LICON, 0, 0, turned=False)


def wiring(cell):
    """Local interconnect of the latch, supplies and the word-line strap, common to every cell."""
    # Q to both drains and up to the QB half's gate
    both(cell, LI, SOURCE_X - 0.165, DRAIN_Y - 0.085, CROSS_X + 0.085, DRAIN_Y + 0.085)
    both(cell, LI, CROSS_X - 0.085, -GATE_Y - 0.165, CROSS_X + 0.085, DRAIN_Y + 0.085)

    # pads
    both(cell, LI, SOURCE_X - 0.085, SOURCE_Y - 0.165, SOURCE_X + 0.085, TAP_Y + 0.165)
    both(cell, LI, BIT_X - 0.085, BIT_Y - 0.17, BIT_X + 0.085, BIT_Y + 0.17)
    both(cell, LI, PULL_UP_X - 0.17, SOURCE_Y - 0.085, PULL_UP_X + 0.17, SOURCE_Y + 0.085)
    both(cell, LI, -0.085, TAP_Y - 0.17, 0.085, TAP_Y + 0.17)
    box(cell, LI, -0.085, -0.17, 0.085, 0.17)

    # VSS: substrate tap to the band at the cell edge
    cut(cell, MCON, SOURCE_X, TAP_Y)
    both(cell, MET1, SOURCE_X - 0.16, TAP_Y - 0.145, SOURCE_X + 0.16, TAP_Y + 0.145)
    cut(cell, VIA, SOURCE_X, TAP_Y, VIA_CUT)
    both(cell, MET2, -HALF_WIDTH, HALF_HEIGHT - VSS_BAND, HALF_WIDTH, HALF_HEIGHT)

    # VVDD: well tap to the column line
    cut(cell, MCON, 0, TAP_Y)
    both(cell, MET1, PULL_UP_X - 0.115, TAP_Y - 0.115, 0.145, TAP_Y + 0.115)
    both(cell, MET1, PULL_UP_X - 0.115, -HALF_HEIGHT, PULL_UP_X + 0.115, HALF_HEIGHT)

    # bit lines and word line
    both(cell, MET1, BIT_X - 0.115, -HALF_HEIGHT, BIT_X + 0.115, HALF_HEIGHT)
    cut(cell, MCON, 0, 0, turned=False)
    box(cell, MET1, -0.16, -0.145, 0.16, 0.145)
    box(cell, MET2, -HALF_WIDTH, -0.13, HALF_WIDTH, 0.13)


def live(cell):
    """A working cell: pull-up sources on VVDD, access drains on the bit lines, gates on the word line."""
    cut(cell, MCON, PULL_UP_X, SOURCE_Y)
    cut(cell, MCON, BIT_X, BIT_Y)
    cut(cell, VIA, 0, 0, VIA_CUT, turned=False)


def shorted(cell, bit_lines, word_line):
    """A dummy: every terminal of every device on VSS, the n-well still on VVDD.

    bit_lines and word_line tie the metal lines that pass over the dummy to VSS
    too; they are set only where no live cell shares those lines."""
    both(cell, LI, SOURCE_X - 0.085, DRAIN_Y - 0.085, SOURCE_X + 0.085, SOURCE_Y)
    both(cell, LI, PULL_UP_X - 0.085, DRAIN_Y, PULL_UP_X + 0.085, SOURCE_Y)
    both(cell, LI, BIT_X - 0.085, BIT_Y, BIT_X + 0.085, DRAIN_Y + 0.085)
    both(cell, LI, BIT_X - 0.085, DRAIN_Y - 0.085, SOURCE_X, DRAIN_Y + 0.085)
    both(cell, LI, CROSS_X, -0.085, 0, 0.085)
    if bit_lines:
        cut(cell, MCON, BIT_X, BIT_Y)
    if word_line:
        cut(cell, VIA, 0, 0, VIA_CUT, turned=False)


def cells(library):
    made = {}
    for name, dummy, bit_lines, word_line in [("bitcell", False, False, False), ("dummy_row", True, False, True),
                                              ("dummy_column", True, True, False), ("dummy_corner", True, True, True)]:
        cell = library.new_cell(name)
        devices(cell)
        wiring(cell)
        if dummy:
            shorted(cell, bit_lines, word_line)
        else:
            live(cell)
        made[name] = cell
    return made


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def orientation(row, column):
    """(rotation, x_reflection) of the cell at a grid place: odd columns mirror
    left to right, odd rows top to bottom."""
    across, up = column % 2, row % 2
    return {(0, 0): (0, False), (1, 0): (math.pi, True), (0, 1): (0, True), (1, 1): (math.pi, False)}[across, up]


def placed(point, row, column):
    """A point of the cell frame in the array frame."""
    x, y = point
    x, y = (-x if column % 2 else x), (-y if row % 2 else y)
    return (2 * HALF_WIDTH * (column + 0.5) + x, 2 * HALF_HEIGHT * (row + 0.5) + y)


def label(cell, layer, text, point):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, point, layer=number, texttype=texttype))


def array(library, parts):
    top = library.new_cell("puf_array")
    grid_rows, grid_columns = ROWS + 2 * RING, COLUMNS + 2 * RING
    width, height = 2 * HALF_WIDTH * grid_columns, 2 * HALF_HEIGHT * grid_rows

    # cells and dummy ring
    for row in range(grid_rows):
        for column in range(grid_columns):
            ring_row = row < RING or row >= grid_rows - RING
            ring_column = column < RING or column >= grid_columns - RING
            name = {(False, False): "bitcell", (True, False): "dummy_row",
                    (False, True): "dummy_column", (True, True): "dummy_corner"}[ring_row, ring_column]
            rotation, reflected = orientation(row, column)
            top.add(gdstk.Reference(parts[name], placed((0, 0), row, column), rotation, 1, reflected))

    # VVDD straps above and below, on the two supply lines of every column
    for start, strap in [(height, height + 0.3), (-0.8, -0.8)]:
        box(top, MET2, 0.3, strap, width - 0.3, strap + 0.5)
        for column in range(grid_columns):
            for side in (PULL_UP_X, -PULL_UP_X):
                x = placed((side, 0), 0, column)[0]
                box(top, MET1, x - 0.16, start, x + 0.16, start + 0.8)
                cut(top, VIA, x, strap + 0.25, VIA_CUT, turned=False)

    # VSS straps left and right, on the band at every row edge
    for strap, inner in [(-0.8, 0), (width + 0.3, width)]:
        box(top, MET1, strap, 0, strap + 0.5, height)
        for edge in range(grid_rows + 1):
            low, high = max(edge * 2 * HALF_HEIGHT - VSS_BAND, 0), min(edge * 2 * HALF_HEIGHT + VSS_BAND, height)
            box(top, MET2, min(strap, inner), low, max(strap + 0.5, inner), high)
            cut(top, VIA, strap + 0.25, on_grid((low + high) / 2), VIA_CUT, turned=False)

    # ports
    label(top, MET2, "VVDD", (width / 2, height + 0.55))
    label(top, MET1, "VSS", (-0.55, height / 2))
    for row in range(ROWS):
        label(top, MET2, f"WL{row}", placed((0, 0), row + RING, 0))
    for column in range(COLUMNS):
        label(top, MET1, f"BL{column}", placed((BIT_X, 0), 0, column + RING))
        label(top, MET1, f"BLB{column}", placed((-BIT_X, 0), 0, column + RING))

    # inner nodes, under the names that the extraction gives Xr..c../Q
    for row in range(ROWS):
        for column in range(COLUMNS):
            name = f"xr{row:02d}c{column:02d}"
            label(top, LI, f"{name}_q", placed((LABEL_X, DRAIN_Y), row + RING, column + RING))
            label(top, LI, f"{name}_qb", placed((-LABEL_X, -DRAIN_Y), row + RING, column + RING))
    return top


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent.parent / "build" / "gds" / "puf_array.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    array(library, cells(library))
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
