# ============================================================================
# devices.py  Array devices mapped to cell, row, column and role
# ============================================================================
"""Map every device of the array's netlist to its cell and role by its nets.

Magic lists the devices in its own order, with the dummy ring mixed in, and
mismatch is drawn in element order, so a device's place in the array is read
from its gate and drain nets and never from its position in the file.

    role  device  gate   channel between
    PL    pfet    QB     Q and VVDD
    PR    pfet    Q      QB and VVDD
    NL    nfet    QB     Q and VSS
    NR    nfet    Q      QB and VSS
    AL    nfet    WL<r>  Q and BL<c>
    AR    nfet    WL<r>  QB and BLB<c>
"""

import re
from dataclasses import dataclass
from pathlib import Path

ROWS = COLUMNS = 16
ROLES = ("PL", "PR", "NL", "NR", "AL", "AR")
LEFT = {"PR": "PL", "NR": "NL", "AR": "AL"}
NODE = re.compile(r"^xr(\d\d)c(\d\d)_(q|qb)$", re.I)
KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class MapError(Exception):
    """The netlist is missing, garbled, or does not hold the array's 256 cells."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def subcircuit(path, name="puf_array"):
    """The lines of subcircuit NAME, found in the file or in any file it includes."""
    path = Path(path)
    seen = set()

    def search(file):
        if file in seen:
            return None
        seen.add(file)
        try:
            text = file.read_text()
        except OSError as error:
            raise MapError(f"cannot read {file}: {error.strerror}") from None
        lines, inside = [], False
        for line in unfold(text):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
            elif keyword == ".ends" and inside:
                return lines
            elif inside:
                lines.append(line)
            elif keyword in (".include", ".inc") and len(words) > 1:
                found = search((file.parent / words[1].strip("'\"")).resolve())
                if found is not None:
                    return found
        if inside:
            raise MapError(f"subcircuit {name} in {file} has no .ends")
        return None

    found = search(path.resolve())
    if found is None:
        raise MapError(f"no subcircuit {name} in {path} or its includes")
    return found


def unfold(text):
    """Lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def devices(lines):
    """Every kit MOS instance of the subcircuit, in element order."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        model = next((word for word in words[1:] if word.lower() in KINDS), None)
        if model is None:
            continue
        nets = words[1:words.index(model)]
        if len(nets) != 4:
            raise MapError(f"{words[0]} has {len(nets)} nets, not 4")
        found.append(Device(words[0], KINDS[model.lower()], *nets))
    return found


def cell_node(net):
    """(row, column, side) of a cell's storage net, or None."""
    match = NODE.match(net)
    return (int(match[1]), int(match[2]), match[3].lower()) if match else None


def role(device):
    """((row, column), role) of a live cell's device, or None for the dummy ring."""
    gate = cell_node(device.gate)
    channel = [cell_node(net) for net in (device.drain, device.source)]
    stored = [node for node in channel if node]
    if len(stored) != 1:
        return None
    row, column, side = stored[0]
    other = (device.source if channel[0] else device.drain).upper()
    if gate is not None:
        if gate[:2] != (row, column) or gate[2] == side:
            return None
        rail = {"pfet": "VVDD", "nfet": "VSS"}[device.kind]
        if other != rail:
            return None
        return (row, column), {("pfet", "q"): "PL", ("pfet", "qb"): "PR",
                               ("nfet", "q"): "NL", ("nfet", "qb"): "NR"}[(device.kind, side)]
    line = ("BL" if side == "q" else "BLB") + str(column)
    if device.kind == "nfet" and device.gate.upper() == f"WL{row}" and other == line:
        return (row, column), "AL" if side == "q" else "AR"
    return None


def array_map(path):
    """{(row, column, role): device name} for every live cell, and the names of
    the dummy devices, read from the netlist at path."""
    found = devices(subcircuit(path))
    cells, dummies = {}, []
    for device in found:
        placed = role(device)
        if placed is None:
            if any(cell_node(net) for net in (device.drain, device.gate, device.source)):
                raise MapError(f"{device.name} touches a cell but has no role")
            dummies.append(device.name)
            continue
        key = (*placed[0], placed[1])
        if key in cells:
            raise MapError(f"r{key[0]:02d}c{key[1]:02d} has two {key[2]}: {cells[key]} and {device.name}")
        cells[key] = device.name
    missing = [(row, column, name) for row in range(ROWS) for column in range(COLUMNS) for name in ROLES
               if (row, column, name) not in cells]
    if missing:
        row, column, name = missing[0]
        raise MapError(f"{len(missing)} devices missing, first {name} of r{row:02d}c{column:02d}")
    return cells, dummies


def kinds(path):
    """{device name: kind} of the subcircuit, for the names of their inner models."""
    return {device.name: device.kind for device in devices(subcircuit(path))}
