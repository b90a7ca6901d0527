#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Curves of the datasheet from saved runs
# ============================================================================
"""Draw the datasheet's curves from the outputs of two runs: VVDD against
time at four codes and each corner's mean flip probability and unstable
bits against code from `make model-sweep` (build/model_sweep), the HD
after trim of each corner and seed from sign-off's table of values
(build/signoff/isaprint/spec/values.csv), and the modes' HD against the
vote count and the masked HD from the model bench's own printout in each
sign-off run folder (build/signoff/isaprint/spec/model).

    python3 tools/datasheet_plots.py [--sweep build/model_sweep] [--values FILE] [--runs FOLDER] [--out doc]
                                     [--figures vvdd,flips,hd,modes]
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
sys.path.insert(0, str(ROOT / "bench"))
from array_log import LogError, read_value  # noqa: E402  (the bench folder)
from model.devices import MapError  # noqa: E402
from model.sensitivities import read_waveform  # noqa: E402
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
VVDD_CODES = (0, 3, 7, 15)
VOTE_COUNTS = (1, 3, 5, 7)
SEEDS = ("1", "2")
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


def mode_figures(runs):
    names = [f"hd_voted_{count}_pct" for count in VOTE_COUNTS] + ["hd_masked_pct", "hd_across_temperature_pct"]
    found = {}
    for corner in CORNERS:
        for seed in SEEDS:
            text = (runs / f"{corner}_sample_{seed}" / "command.log").read_text()
            found[(corner, seed)] = {name: read_value(text, name) for name in names}
    return found


def draw_modes(runs, out):
    found = mode_figures(runs)
    figure, (left, right) = plot.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for index, corner in enumerate(CORNERS):
        for seed, style in zip(SEEDS, ("-", "--")):
            left.plot(VOTE_COUNTS, [found[(corner, seed)][f"hd_voted_{count}_pct"] for count in VOTE_COUNTS],
                      style, color=f"C{index}", marker="o", markersize=3,
                      label=corner if seed == SEEDS[0] else None)
    left.axhline(2.0, color="red", linewidth=1, label="limit at N = 5")
    left.set_xticks(VOTE_COUNTS)
    left.set_xlabel("votes N (read and enrollment)")
    left.set_ylabel("HD_N (%)")
    left.set_title("Voted HD, seed 1 solid, seed 2 dashed", fontsize=10)
    left.legend(fontsize=8)
    width = 0.2
    bars = (("hd_masked_pct", "1", "enrolled at the corner"), ("hd_masked_pct", "2", None),
            ("hd_across_temperature_pct", "1", "enrolled at -40, 27, 85 C"), ("hd_across_temperature_pct", "2", None))
    for place, (name, seed, label) in enumerate(bars):
        right.bar([index + (place - 1.5) * width for index in range(len(CORNERS))],
                  [found[(corner, seed)][name] for corner in CORNERS], width,
                  color="C0" if name == "hd_masked_pct" else "C1", alpha=1.0 if seed == "1" else 0.55, label=label)
    right.axhline(0.1, color="red", linewidth=1, label="masked limit 0.1 %")
    right.set_yscale("log")
    right.set_xticks(range(len(CORNERS)), CORNERS)
    right.set_ylabel("HD on unmasked bits (%)")
    right.set_title("Masked HD, M = 7, N = 5, seeds 1 and 2", fontsize=10)
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_modes.png", dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "isaprint" / "spec" / "values.csv")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "isaprint" / "spec" / "model")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--figures", default="vvdd,flips,hd,modes")
    args = parser.parse_args(argv[1:])
    drawings = {"vvdd": lambda: draw_vvdd(args.sweep, args.out), "flips": lambda: draw_flips(args.sweep, args.out),
                "hd": lambda: draw_hd(args.values, args.out), "modes": lambda: draw_modes(args.runs, args.out)}
    try:
        for name in args.figures.split(","):
            if name not in drawings:
                raise ValueError(f"no figure named {name}")
            drawings[name]()
    except (OSError, ValueError, KeyError, MapError, LogError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
