# ============================================================================
# test_devices.py  Map of the extracted array's devices
# ============================================================================
from pathlib import Path

import pytest

from model import devices
from model.devices import MapError, array_map

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "puf_array.spice"
SCHEMATIC_ORDER = ("PL", "PR", "NL", "NR", "AL", "AR")


@pytest.fixture(scope="module")
def extracted():
    # make test extracts the array before pytest; a missing file fails here
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make extract"
    return array_map(EXTRACTED)


def test_six_devices_in_every_live_cell(extracted):
    cells, _ = extracted
    assert len(cells) == 256 * 6
    for row in range(16):
        for column in range(16):
            assert sorted(role for (r, c, role) in cells if (r, c) == (row, column)) == sorted(SCHEMATIC_ORDER)
    assert len(set(cells.values())) == len(cells)


def test_ring_is_set_aside(extracted):
    cells, dummies = extracted
    assert len(dummies) == 408
    assert not set(dummies) & set(cells.values())


def test_roles_read_from_the_nets(extracted):
    cells, _ = extracted
    found = {device.name: device for device in devices.devices(devices.subcircuit(EXTRACTED))}
    pull_up = found[cells[(3, 4, "PL")]]
    assert pull_up.kind == "pfet" and pull_up.gate.lower() == "xr03c04_qb"
    access = found[cells[(9, 3, "AR")]]
    assert access.gate.upper() == "WL9" and "BLB3" in (access.drain.upper(), access.source.upper())


def test_extracted_order_is_not_the_schematic_order(extracted):
    cells, _ = extracted
    names = [cells[(row, column, role)] for row in range(16) for column in range(16) for role in SCHEMATIC_ORDER]
    assert [int(name[1:]) for name in names] != sorted(int(name[1:]) for name in names)
    # Magic's first device is a pull-down of r03c04
    assert cells[(3, 4, "NR")] == "X0"


def write(path, body):
    path.write_text(".subckt puf_array VVDD VSS WL0 BL0 BLB0\n" + body + ".ends puf_array\n")
    return path


CELL = """X1 VVDD xr00c00_qb xr00c00_q VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 xr00c00_qb xr00c00_q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 xr00c00_q xr00c00_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
X4 VSS xr00c00_q xr00c00_qb VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
X5 BL0 WL0 xr00c00_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 xr00c00_qb WL0 BLB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
"""


def test_one_cell_either_channel_order(tmp_path):
    names = {device.name: devices.role(device) for device in
             devices.devices(devices.subcircuit(write(tmp_path / "one.spice", CELL)))}
    assert names == {"X1": ((0, 0), "PL"), "X2": ((0, 0), "PR"), "X3": ((0, 0), "NL"), "X4": ((0, 0), "NR"),
                     "X5": ((0, 0), "AL"), "X6": ((0, 0), "AR"), "X7": None}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MapError, match="cannot read"):
        array_map(tmp_path / "absent.spice")


def test_netlist_without_the_array_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt header VDD\n.ends header\n")
    with pytest.raises(MapError, match="no subcircuit puf_array"):
        array_map(path)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt puf_array VVDD VSS\n" + CELL)
    with pytest.raises(MapError, match="no .ends"):
        array_map(path)


def test_incomplete_array_fails(tmp_path):
    with pytest.raises(MapError, match="devices missing"):
        array_map(write(tmp_path / "one.spice", CELL))


def test_device_with_a_cell_net_but_no_role_fails(tmp_path):
    garbled = CELL.replace("X5 BL0 WL0", "X5 BL0 WL3")
    with pytest.raises(MapError, match="X5 touches a cell"):
        array_map(write(tmp_path / "bad.spice", garbled))


def test_second_device_of_one_role_fails(tmp_path):
    doubled = CELL + "X8 xr00c00_q xr00c00_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15\n"
    with pytest.raises(MapError, match="two NL"):
        array_map(write(tmp_path / "double.spice", doubled))


def test_map_follows_includes(tmp_path):
    write(tmp_path / "array.spice", CELL)
    top = tmp_path / "blocks.spice"
    top.write_text(f".include {tmp_path / 'array.spice'}\n")
    assert len(devices.devices(devices.subcircuit(top))) == 7
