// ============================================================================
// isaprint_seq_dut.svh  Sequencer instance and clock of the testbenches
// ============================================================================

  logic        clk = 1'b0;
  logic        rst_n, en;
  logic [3:0]  trim;
  logic [1:0]  votes;
  logic [15:0] d;
  logic [3:0]  t, addr, row;
  logic        pd, clamp, preset, start, fullon, purge, blhold, preb, wlen, sae;
  logic [15:0] dout, dmask;
  logic        valid, done;

  isaprint_seq sequencer (.*);

  always #(PERIOD / 2) clk = ~clk;
