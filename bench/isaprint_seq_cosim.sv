// ============================================================================
// isaprint_seq_cosim.sv  Sequencer with flat ports for d_cosim
// ============================================================================
// d_cosim joins the ports in order, each most significant bit first, so a
// deck lists the nodes in the order of the concatenations below. Icarus under
// d_cosim hangs on a port wider than 32 bits, so the outputs are split.

`timescale 1ns / 1ps

module isaprint_seq_cosim (
    input  logic [24:0] in_bits,
    output logic [17:0] controls,
    output logic [21:0] pins,
    output logic [15:0] mask
);

  logic        clk, rst_n, en;
  logic [3:0]  trim, t, addr, row;
  logic [1:0]  votes;
  logic [15:0] d, dout, dmask;
  logic        pd, clamp, preset, start, fullon, purge, blhold, preb, wlen, sae;
  logic        valid, done;

  assign {clk, rst_n, en, trim, votes, d} = in_bits;
  assign controls = {pd, clamp, preset, start, fullon, purge, blhold, preb, wlen, sae, t, addr};
  assign pins     = {done, valid, row, dout};
  assign mask     = dmask;

  isaprint_seq sequencer (.*);

endmodule
