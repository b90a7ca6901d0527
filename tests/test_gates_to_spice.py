# ============================================================================
# test_gates_to_spice.py  Mapped netlist to SPICE
# ============================================================================
import pytest

import gates_to_spice

KIT = {"sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}
NETLIST = """module top(a, \\b[0] , y);
  input a;
  input \\b[0] ;
  output y;
  sky130_fd_sc_hd__nand2_1 _07_ (
    .A(a),
    .B(\\b[0] ),
    .Y(n1)
  );
  sky130_fd_sc_hd__dfrtp_1 _08_ (
    .CLK(a),
    .D(n1),
    .Q(y),
    .RESET_B(\\b[0] )
  );
endmodule
"""


def test_pins_follow_the_kit_order():
    lines = gates_to_spice.convert(NETLIST, KIT)
    assert lines[0] == ".subckt top_gates VDD VSS a b_0 y"
    assert lines[1] == "X07 a b_0 VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "X08 a n1 b_0 VSS VSS VDD VDD y sky130_fd_sc_hd__dfrtp_1"
    assert lines[-1] == ".ends top_gates"


def test_unconnected_pin_gets_its_own_node():
    text = NETLIST.replace("    .Q(y),\n", "")
    lines = gates_to_spice.convert(text, KIT)
    assert "open_08_Q" in lines[2]


def test_unknown_cell_fails():
    with pytest.raises(gates_to_spice.NetlistError, match="nor2"):
        gates_to_spice.convert(NETLIST.replace("nand2_1", "nor2_1"), KIT)


def test_assign_fails():
    with pytest.raises(gates_to_spice.NetlistError, match="assign"):
        gates_to_spice.convert(NETLIST.replace("endmodule", "  assign y = a;\nendmodule"), KIT)


def test_no_module_fails():
    with pytest.raises(gates_to_spice.NetlistError):
        gates_to_spice.convert("garbage", KIT)
