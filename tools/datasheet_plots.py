#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Curves of the datasheet from saved runs
# ============================================================================
"""Draw the datasheet's curves from the outputs of two runs: VVDD against
time at four codes and each corner's mean flip probability and unstable
bits against code from `make model-sweep` (build/model_sweep), and the HD
after trim of each corner and seed from sign-off's table of values
(build/signoff/isaprint/spec/values.csv).

    python3 tools/datasheet_plots.py [--sweep build/model_sweep] [--values FILE] [--out doc]
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402  (after the backend is chosen)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.devices import MapError  # noqa: E402
from model.sensitivities import read_waveform  # noqa: E402
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
VVDD_CODES = (0, 3, 7, 15)
T_START = 0.7e-6
SIZE = (6.0, 3.6)


def codes_table(path):
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if len(rows) != 16:
        raise ValueError(f"{path} holds {len(rows)} codes, not 16")
    return rows


def draw_vvdd(sweep, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for code in VVDD_CODES:
        times, volts = read_waveform(sweep / "tt" / f"vvdd_k{code}.txt")
        axes.plot([(time - T_START) * 1e6 for time in times], volts, label=f"k = {code}")
    axes.set_xlim(-0.1, 3.5)
    axes.set_xlabel("time from START (us)")
    axes.set_ylabel("VVDD (V)")
    axes.set_title("VVDD of the transistor ramp, tt, seed 1")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "datasheet_vvdd.png", dpi=100)


def draw_flips(sweep, out):
    figure, (left, right) = plot.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner in CORNERS:
        rows = codes_table(sweep / corner / "model_codes.csv")
        codes = [int(row["code"]) for row in rows]
        left.plot(codes, [float(row["mean_flip_pct"]) for row in rows], marker="o", markersize=3, label=corner)
        right.plot(codes, [int(row["unstable"]) for row in rows], marker="o", markersize=3, label=corner)
    left.set_ylabel("mean flip probability (%)")
    right.set_ylabel("unstable bits (p > 1 %)")
    for axes in (left, right):
        axes.set_xlabel("ramp code k")
        axes.grid(alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle("Cell model of one die (seed 1) at every code")
    figure.tight_layout()
    figure.savefig(out / "datasheet_flips.png", dpi=100)


def draw_hd(values, out):
    found = {}
    with open(values) as file:
        for row in csv.DictReader(file):
            if row["row"] == "hd_after_trim":
                corner, _, sample = row["where"].partition(" sample ")
                found[(corner, sample)] = float(row["value"])
    if len(found) != 2 * len(CORNERS):
        raise ValueError(f"{values} holds {len(found)} HD figures, not {2 * len(CORNERS)}")
    figure, axes = plot.subplots(figsize=SIZE)
    width = 0.38
    for offset, sample in ((-width / 2, "1"), (width / 2, "2")):
        axes.bar([index + offset for index in range(len(CORNERS))], [found[(corner, sample)] for corner in CORNERS],
                 width, label=f"seed {sample}")
    axes.axhline(5.0, color="red", linewidth=1, label="limit 5 %")
    axes.axhline(2.0, color="gray", linestyle="--", linewidth=1, label="stretch 2 %")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("HD after trim (%)")
    axes.set_title("Noise-only intra-chip HD after trim (model)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_hd.png", dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "isaprint" / "spec" / "values.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv[1:])
    try:
        draw_vvdd(args.sweep, args.out)
        draw_flips(args.sweep, args.out)
        draw_hd(args.values, args.out)
    except (OSError, ValueError, KeyError, MapError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
