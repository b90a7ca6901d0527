// ============================================================================
// isaprint_seq_reset_tb.sv  Sequencer outputs after reset from power-up
// ============================================================================

`timescale 1ns / 1ps

module isaprint_seq_reset_tb;

  localparam real PERIOD = 50.0;

  `include "isaprint_seq_dut.svh"

  // --------------------------------------------------------------------------
  // Unknown bits
  // --------------------------------------------------------------------------
  // A bit counts once if it is X or Z at any sample after RST_N falls.
  localparam int WIDTH = 56;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int               samples = 0;

  assign outputs = {t, pd, clamp, preset, start, fullon, purge, blhold, preb, wlen, sae,
                    addr, dout, dmask, row, valid, done};

  task automatic sample;
    samples++;
    for (int index = 0; index < WIDTH; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Power-up and reset
  // --------------------------------------------------------------------------
  // EN stays high, so RST_N alone must clear every flop. D is left unknown to
  // show any capture outside the read.
  initial begin
    rst_n = 1'b1;
    en    = 1'b1;
    trim  = 4'b1010;
    votes = 2'b10;
    d     = 'x;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b0;
    #1 sample();
    repeat (3) @(posedge clk);
    #5 sample();
    #15 rst_n = 1'b1;
    #1 sample();
    repeat (4) begin
      @(posedge clk);
      #5 sample();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
