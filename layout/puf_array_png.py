#!/usr/bin/env python3
# ============================================================================
# puf_array_png.py  Picture of the array layout for the documents
# ============================================================================
"""Draw a cell of a GDS file to a PNG, one colour for each drawn layer: the whole
cell on the left, its lower left corner enlarged on the right.

    python3 layout/puf_array_png.py build/gds/puf_array.gds doc/puf_array_layout.png
"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402  (after the backend is chosen)
from matplotlib.collections import PolyCollection  # noqa: E402

# ----------------------------------------------------------------------------
# Layers, bottom up: (GDS number, datatype), colour, opacity
# ----------------------------------------------------------------------------
STYLE = [
    ((64, 20), "#c8d8c0", 0.6),   # nwell
    ((65, 20), "#2e8b2e", 0.8),   # diff
    ((65, 44), "#8a5a2b", 0.8),   # tap
    ((66, 20), "#d02020", 0.7),   # poly
    ((67, 20), "#6a3d9a", 0.45),  # li
    ((68, 20), "#1f5fbf", 0.35),  # met1
    ((69, 20), "#e08a00", 0.3),   # met2
    ((66, 44), "#000000", 0.9),   # licon
    ((67, 44), "#404040", 0.9),   # mcon
    ((68, 44), "#ffffff", 0.9),   # via
]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="puf_array")
    parser.add_argument("--corner", type=float, default=17.0, help="side of the enlarged corner, um")
    parser.add_argument("--width", type=float, default=12.0, help="inches")
    parser.add_argument("--dpi", type=int, default=90)
    args = parser.parse_args(argv[1:])

    library = gdstk.read_gds(args.gds)
    cell = next(one for one in library.cells if one.name == args.cell)
    (left, bottom), (right, top) = cell.bounding_box()
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    ratio = (top - bottom) / (right - left)
    figure, (whole, corner) = plot.subplots(1, 2, figsize=(args.width, args.width * ratio / (1 + ratio) + 0.6),
                                            gridspec_kw={"width_ratios": [1, ratio]})
    for axes in (whole, corner):
        for layer, colour, alpha in STYLE:
            if layer in shapes:
                axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    whole.set_xlim(left, right)
    whole.set_ylim(bottom, top)
    whole.set_title(f"{args.cell}: {right - left:.2f} um x {top - bottom:.2f} um")
    corner.set_xlim(left, left + args.corner)
    corner.set_ylim(bottom, bottom + args.corner)
    corner.set_title("lower left corner")
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi, metadata={"Software": None})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
