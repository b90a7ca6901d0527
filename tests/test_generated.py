# ============================================================================
# test_generated.py  Generated netlists match their generators
# ============================================================================
import re
from pathlib import Path

import make_header_split
import make_probes
import make_puf_array

ROOT = Path(__file__).resolve().parent.parent


def test_array_file_is_current():
    assert (ROOT / "spice" / "puf_array.spice").read_text() == make_puf_array.netlist()


def test_probe_file_is_current():
    assert (ROOT / "bench" / "array_probes.inc").read_text() == make_probes.probes()


def test_split_probe_file_is_current():
    assert (ROOT / "bench" / "split_probes.inc").read_text() == make_probes.split_probes()


def test_split_probe_reads_both_nodes_of_the_cell_it_names():
    text = make_probes.split_probes()
    assert "Bpart_r03c11 part_r03c11 0 v=abs(v(xarray.xr03c11_q)-v(xarray.xr03c11_qb))" in text
    assert ".meas tran vpart_r15c15 find v(vvdd) when v(part_r15c15)=0.02 rise=1 td=t_start" in text
    assert text.count(".meas tran part_") == 256


def test_latched_cell_file_is_current():
    assert (ROOT / "bench" / "latched_cells.inc").read_text() == make_probes.latched_cells()


def test_latched_cells_tie_every_qb_to_vss():
    text = make_probes.latched_cells()
    assert "Llatch_r07c12 xarray.xr07c12_qb 0 1e9" in text
    assert text.count("\nLlatch_") == 256
    assert "_q " not in text


def test_header_split_file_is_current():
    header = (ROOT / "spice" / "header.spice").read_text()
    assert (ROOT / "bench" / "header_split.inc").read_text() == make_header_split.generate(header)


def test_header_split_moves_one_gate_at_k0_and_every_gate_at_k15():
    header = (ROOT / "spice" / "header.spice").read_text()
    assert sum("VG_GATE" in line for line in make_header_split.split(header, 0)[1:]) == 1
    assert sum("VG_GATE" in line for line in make_header_split.split(header, 15)[1:]) == 16


def test_array_has_every_cell_once_in_row_major_order():
    names = re.findall(r"(?m)^X(r\d\dc\d\d) ", make_puf_array.netlist())
    assert names == [f"r{row:02d}c{column:02d}" for row in range(16) for column in range(16)]


def test_bit_probe_of_row_r_uses_the_r_plus_first_valid():
    text = make_probes.probes()
    assert "bit_r00c05 find v(dout5) when v(valid)=0.8 fall=1" in text
    assert "bit_r15c00 find v(dout0) when v(valid)=0.8 fall=16" in text
