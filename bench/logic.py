#!/usr/bin/env python3
# ============================================================================
# logic.py  Sequencer bench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/isaprint_seq.sv"
# The sequencer instantiates the kit's clock-gate cell, whose functional
# model Icarus reads from the kit.
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODEL = ["-DFUNCTIONAL", "-DUNIT_DELAY=", str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]

# figure, top, source, counts that must be above zero
BENCHES = [
    ("failures",        "isaprint_seq_tb",       "bench/isaprint_seq_tb.sv",       ("checks", "complete")),
    ("unknown_outputs", "isaprint_seq_reset_tb", "bench/isaprint_seq_reset_tb.sv", ("samples",)),
]

LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class LogError(Exception):
    pass


def figures(text):
    """Every `name = N` line of a bench's output, as a dict."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise LogError(f"garbled line: {line.strip()!r}")
        if name in values:
            raise LogError(f"{name} printed twice")
        values[name] = int(value)
    return values


def result(text, figure, counts):
    """The figure of a bench that ran to its end and checked something."""
    values = figures(text)
    for name in (*counts, figure):
        if name not in values:
            raise LogError(f"no line '{name} = N'")
    for name in counts:
        if values[name] == 0:
            raise LogError(f"{name} is 0, the bench checked nothing")
    return values[figure]


def run(command, log):
    """Output of a tool, which must exit cleanly and print no error."""
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise LogError(f"{command[0]} exited with {done.returncode}, see {log}")
    if re.search(r"\b(ERROR|FATAL)\b", output):
        raise LogError(f"{command[0]} reported an error, see {log}")
    return output


def bench(root, folder, figure, top, source, counts):
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-I", str(root / "bench"), "-o", str(program), "-s", top, str(root / RTL), str(root / source),
         *KIT_MODEL], folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(program)], folder / f"{top}.log")
    for line in output.splitlines():
        if not LINE.match(line):
            print(line, file=sys.stderr)
    return result(output, figure, counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's Icarus benches.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--root", default=str(ROOT), help="project root holding rtl/ and bench/")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(arguments.root).resolve()

    try:
        values = [(figure, bench(root, folder, figure, top, source, counts))
                  for figure, top, source, counts in BENCHES]
    except (LogError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, value in values:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
