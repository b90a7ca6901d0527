# ============================================================================
# draws.py  Drawn threshold shift of every array device
# ============================================================================
"""Read each live device's drawn threshold shift (delvto) after one operating
point of the bench's own netlist, with the run's seed.

The array is placed first, with its ports as the power-up benches tie them,
so its devices draw in the same element order as there. ngspice must run
under the same start-up file as the benches (ngbehavior=hsa for this kit),
which the run folder or SPICE_USERINIT_DIR supplies.
"""

import os
import re
from pathlib import Path

from . import reuse
from .devices import MapError, array_map, kinds

ARRAY_LINE = ("Xarray  vvdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n"
              "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n"
              "+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array")
PRINTED = re.compile(r"^shift (\S+) (\S+)\s*$", re.M)


def probe(name, kind, instance="xarray"):
    """ngspice's name of the shift of one device of the kit's subcircuit."""
    return f"@m.{instance}.{name.lower()}.msky130_fd_pr__{kind}_01v8[delvto]"


def echo_lines(names, kind_of, instance="xarray"):
    return [f'echo "shift {name} $&{probe(name, kind_of[name], instance)}"' for name in names]


def deck(header, netlist, names, kind_of):
    lines = ["* drawn threshold shifts of the array", header.rstrip(), f".include {netlist}", ARRAY_LINE,
             "Vvvdd vvdd 0 0", ".control", "op", *echo_lines(names, kind_of), ".endc", ".end", ""]
    return "\n".join(lines)


def read_shifts(text, names):
    """{device name: volts} for every name, from the echoed lines of a log."""
    found = {}
    for name, word in PRINTED.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            raise MapError(f"shift of {name} is not a number: {word}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MapError(f"{len(missing)} shifts not printed, first {missing[0]}")
    return {name: found[name] for name in names}


def run(folder, name, text):
    """The log of one ngspice run in the folder; an error or exit code fails."""
    folder = Path(folder)
    code, log = reuse.simulate(folder, name, text)
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")]
    if code or errors:
        raise MapError(f"ngspice failed on {name}: {(errors or ['exit code %d' % code])[0]}")
    return log


def cell_shifts(folder, header, netlist):
    """{(row, column, role): volts} of the array in netlist, drawn under header."""
    cells, _ = array_map(netlist)
    kind_of = kinds(netlist)
    names = sorted(cells.values(), key=lambda name: int(name[1:]) if name[1:].isdigit() else 0)
    shifts = read_shifts(run(folder, "draws", deck(header, netlist, names, kind_of)), names)
    return {key: shifts[name] for key, name in cells.items()}


def from_environment(folder=None):
    """The shifts of the run that signoff or the hand runner set up."""
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return cell_shifts(folder, header, os.environ["SIGNOFF_NETLIST"])
