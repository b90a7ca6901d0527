#!/usr/bin/env python3
# ============================================================================
# run_bench.py  Runs one bench deck by hand at one corner
# ============================================================================
"""Run a bench deck outside sign-off: models, seed, temperature and supply of one
corner, the project's blocks and the kit's logic cells, in a run folder of its own.

    python3 tools/run_bench.py bench/evaluate.sp --seed 1 --folder build/runs/evaluate
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bitcell", "puf_array", "header", "ramp_driver", "ramp_bias", "row_decoder", "wl_driver", "precharge", "sense_amp"]
CORNERS = {
    "tt": ("tt", 1.80, 27, None),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
    "sf_cold": ("sf", 1.62, -40, None),
    "fs_hot": ("fs", 1.98, 85, None),
}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def models(process, passives, seed):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    section = process + ("_mm" if seed else "")
    lines = [f".lib {pdk}/libs.tech/combined/sky130.lib.spice {section}"]
    if passives:
        lines.append(f".include {pdk}/libs.tech/combined/continuous/parameters_cap_{passives}.spice")
    return lines


def inlined(path):
    """The file's lines with $ROOT set and the project's own includes read in, as sign-off reads a deck."""
    return inlined_text(path.read_text())


def inlined_text(text):
    """The lines of a deck's text with $ROOT set and the project's own includes read in."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(ROOT):
            lines += inlined(Path(words[1]))
        else:
            lines.append(line)
    return lines


def deck(bench, corner, seed, extra):
    process, vdd, temp, passives = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    body = inlined(ROOT / bench)
    lines = [f"* {bench} at {corner}, seed {seed}", *models(process, passives, seed),
             f".option seed={seed or 1}", f".temp {temp}",
             f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {ROOT}/spice/{block}.spice" for block in BLOCKS]
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += [f".param vdd={vdd}", *extra, ".end", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed; 0 runs without mismatch")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--post", help="script run on the folder afterwards")
    args = parser.parse_args(argv[1:])
    folder = args.folder or ROOT / "build" / "runs" / Path(args.bench).stem
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(args.bench, args.corner, args.seed, []))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT)))
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or any(line.lstrip().lower().startswith("error") for line in text.split("\n")):
        print(f"run_bench: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    if args.post:
        return subprocess.run([sys.executable, str(ROOT / args.post), str(folder)]).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
