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
BLOCKS = ["header", "ramp_driver", "ramp_bias", "row_decoder", "wl_driver", "precharge", "sense_amp"]
# The array is the extraction of its drawn layout (make extract), as sign-off
# simulates it, so that probes and mismatch draws match sign-off's runs.
ARRAY = ROOT / "build" / "extracted" / "puf_array.spice"
CORNERS = {
    "tt": ("tt", 1.80, 27, None),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
    "sf_cold": ("sf", 1.62, -40, None),
    "fs_hot": ("fs", 1.98, 85, None),
}
# Crossings of the specification's ranges that the locked corners leave out:
# slow and cold at high supply, fast and hot at low supply, and the passives
# against the transistors.
CROSSINGS = {
    "ss_cold_1v98": ("ss", 1.98, -40, "high"),
    "ff_hot_1v62": ("ff", 1.62, 85, "low"),
    "ff_hot_cap_high": ("ff", 1.98, 85, "high"),
    "ss_cold_cap_low": ("ss", 1.62, -40, "low"),
}
EVERY_CORNER = {**CORNERS, **CROSSINGS}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# Passives of a corner: the parameter files' level and the legacy models' name.
PASSIVES = {None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
CONTINUOUS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def models(process, passives, seed):
    """The kit's files of the corner with sign-off's switches, in sign-off's
    order, so that a hand run draws the same mismatch as sign-off's run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    level, rescap = PASSIVES[passives]
    switches = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{level}",
             f"continuous/parameters_cap_{level}", *(f"continuous/{name}" for name in CONTINUOUS),
             f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/res_{rescap}__cap_{rescap}", f"rescap/res_{rescap}__cap_{rescap}__lin"]
    return [*switches, *(f".include {kit}/{name}.spice" for name in files)]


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


def header(corner, seed):
    """Models, seed, temperature and supply of the corner, as sign-off's header gives them."""
    process, vdd, temp, passives = EVERY_CORNER[corner]
    return [*models(process, passives, seed), f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]


def blocks():
    if not ARRAY.exists():
        raise RuntimeError(f"{ARRAY} is missing: run make extract")
    return [f".include {ARRAY}", *(f".include {ROOT}/spice/{block}.spice" for block in BLOCKS)]


def deck(bench, corner, seed, extra):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    body = inlined(ROOT / bench)
    first = header(corner, seed)
    lines = [f"* {bench} at {corner}, seed {seed}", *first[:-1],
             f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", *blocks()]
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += [first[-1], *extra, ".end", ""]
    return "\n".join(lines)


def command_environment(corner, seed, folder):
    """The environment under which a command bench runs at the corner in the folder."""
    folder = Path(folder).resolve()
    (folder / "header.spice").write_text("\n".join(header(corner, seed)) + "\n")
    (folder / "blocks.spice").write_text("\n".join(blocks()) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    vdd = EVERY_CORNER[corner][1]
    return dict(os.environ, ROOT=str(ROOT), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "blocks.spice"), SIGNOFF_SEED=str(seed), SIGNOFF_CORNER=corner,
                SIGNOFF_VDD=str(vdd))


def deck_inputs(corner, seed, folder):
    """(header text, netlist path) that a command bench reads at the corner,
    written into the folder as command_environment writes them."""
    environment = command_environment(corner, seed, folder)
    return Path(environment["SIGNOFF_HEADER"]).read_text(), environment["SIGNOFF_NETLIST"]


def run_deck(bench, corner, seed, folder, post=None):
    """Run a deck in the folder; its log and the post script's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(bench, corner, seed, []))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT)))
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or any(line.lstrip().lower().startswith("error") for line in text.split("\n")):
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    if not post:
        return text, ""
    done = subprocess.run([sys.executable, str(ROOT / post), str(folder)], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"{post} failed on {folder}: {done.stderr.strip()}")
    return text, done.stdout


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(EVERY_CORNER))
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed; 0 runs without mismatch")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--post", help="script run on the folder afterwards")
    args = parser.parse_args(argv[1:])
    folder = args.folder or ROOT / "build" / "runs" / Path(args.bench).stem
    try:
        _, printed = run_deck(args.bench, args.corner, args.seed, folder, args.post)
    except RuntimeError as error:
        print(f"run_bench: {error}", file=sys.stderr)
        return 1
    print(printed, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
