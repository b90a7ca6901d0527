# ============================================================================
# test_generated.py  Generated netlists match their generators
# ============================================================================
import re
from pathlib import Path

import make_probes
import make_puf_array

ROOT = Path(__file__).resolve().parent.parent


def test_array_file_is_current():
    assert (ROOT / "spice" / "puf_array.spice").read_text() == make_puf_array.netlist()


def test_probe_file_is_current():
    assert (ROOT / "bench" / "array_probes.inc").read_text() == make_probes.probes()


def test_array_has_every_cell_once_in_row_major_order():
    names = re.findall(r"(?m)^X(r\d\dc\d\d) ", make_puf_array.netlist())
    assert names == [f"r{row:02d}c{column:02d}" for row in range(16) for column in range(16)]


def test_bit_probe_of_row_r_uses_the_r_plus_first_valid():
    text = make_probes.probes()
    assert "bit_r00c05 find v(dout5) when v(valid)=0.8 fall=1" in text
    assert "bit_r15c00 find v(dout0) when v(valid)=0.8 fall=16" in text
