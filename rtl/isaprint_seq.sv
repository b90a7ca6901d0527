// ============================================================================
// isaprint_seq.sv  Power-up and readout sequencer
// ============================================================================

`timescale 1ns / 1ps

module isaprint_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [3:0]  trim,
    input  logic [15:0] d,
    output logic [3:0]  t,
    output logic        pd,
    output logic        clamp,
    output logic        preset,
    output logic        start,
    output logic        fullon,
    output logic        purge,
    output logic        blhold,
    output logic        preb,
    output logic        wlen,
    output logic        sae,
    output logic [3:0]  addr,
    output logic [15:0] dout,
    output logic [3:0]  row,
    output logic        valid,
    output logic        done
);

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------
  localparam int ARM_CYCLES    = 4;
  localparam int FULLON_CYCLES = 2;
  // The word lines rise for the purge only once the header's strong clamp
  // holds VVDD, up to about 0.15 us after EN falls, so 23 cycles (1.15 us)
  // keep the purge itself at least 1 us long.
  localparam int PURGE_CYCLES  = 23;

  // The wait from START to FULLON is 5 cycles per unit plus 4, so VVDD has
  // passed 90 % of VDD at the slow end of the ramp-time spread.
  function automatic logic [6:0] ramp_wait(input logic [3:0] code);
    return 7'd5 * ({3'd0, code} + 7'd1) + 7'd4;
  endfunction

  typedef enum logic [2:0] {OFF, ARM, RAMP, FULL, READ, DONE} state_t;

  // --------------------------------------------------------------------------
  // Enable synchroniser
  // --------------------------------------------------------------------------
  // EN low resets the state machine and every control at once, with no clock,
  // so power-down never waits for CLK. Its release reaches the state machine
  // only through the two flops below.
  logic arst_n;
  logic en_meta, en_sync;

  assign arst_n = rst_n & en;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Purge counter
  // --------------------------------------------------------------------------
  // Counts clock cycles spent in OFF. Only RST_N clears it asynchronously, so
  // it goes on counting while EN is low and CLK runs. It is cleared on the
  // edge that leaves OFF. Cleared one edge later, a full count would survive
  // EN falling in the first ARM cycle, and the next EN would skip the purge.
  state_t     state;
  logic [4:0] purge_count;
  logic       purged;
  logic       leaving_off;

  assign purged = (purge_count == 5'(PURGE_CYCLES));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      purge_count <= '0;
    else if (state != OFF || leaving_off)
      purge_count <= '0;
    else if (!purged)
      purge_count <= purge_count + 5'd1;
  end

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------
  logic   [6:0] count, count_next;
  logic   [1:0] phase, phase_next;
  logic   [3:0] read_row, read_row_next;
  state_t       state_next;

  assign leaving_off = (state == OFF) && en_sync && purged;

  always_comb begin
    state_next    = state;
    count_next    = count + 7'd1;
    phase_next    = phase;
    read_row_next = read_row;
    case (state)
      OFF: begin
        count_next = '0;
        if (leaving_off) state_next = ARM;
      end

      ARM:
        if (count == 7'(ARM_CYCLES - 1)) begin
          state_next = RAMP;
          count_next = '0;
        end

      RAMP:
        if (count == ramp_wait(t) - 7'd1) begin
          state_next = FULL;
          count_next = '0;
        end

      FULL:
        if (count == 7'(FULLON_CYCLES - 1)) begin
          state_next    = READ;
          count_next    = '0;
          phase_next    = 2'd0;
          read_row_next = 4'd0;
        end

      READ: begin
        count_next = '0;
        phase_next = (phase == 2'd2) ? 2'd0 : phase + 2'd1;
        if (phase == 2'd2) begin
          read_row_next = read_row + 4'd1;
          if (read_row == 4'd15) state_next = DONE;
        end
      end

      default: begin
        state_next = DONE;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state    <= OFF;
      count    <= '0;
      phase    <= '0;
      read_row <= '0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      phase    <= phase_next;
      read_row <= read_row_next;
    end
  end

  // --------------------------------------------------------------------------
  // Trim register
  // --------------------------------------------------------------------------
  // TRIM is taken once, as the evaluation leaves OFF, so a code that moves
  // during the ramp changes neither the header nor the wait.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      t <= '0;
    else if (leaving_off)
      t <= trim;
  end

  // --------------------------------------------------------------------------
  // Registered controls
  // --------------------------------------------------------------------------
  // Each control is a flop whose reset value is its OFF level, so EN low puts
  // the analog blocks in power-down without a clock edge.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      pd     <= 1'b1;
      clamp  <= 1'b1;
      preset <= 1'b0;
      start  <= 1'b0;
      fullon <= 1'b0;
      purge  <= 1'b1;
      blhold <= 1'b1;
      preb   <= 1'b1;
      wlen   <= 1'b0;
      sae    <= 1'b0;
      addr   <= '0;
    end else begin
      pd     <= (state_next == OFF);
      clamp  <= (state_next == OFF) || (state_next == ARM);
      preset <= (state_next == ARM);
      start  <= (state_next == RAMP);
      fullon <= (state_next == FULL) || (state_next == READ) || (state_next == DONE);
      purge  <= (state_next == OFF);
      blhold <= (state_next == OFF) || (state_next == ARM) || (state_next == RAMP);
      preb   <= !(state_next == READ && phase_next == 2'd0);
      wlen   <= (state_next == READ && phase_next == 2'd1);
      sae    <= (state_next == READ && phase_next == 2'd2);
      addr   <= read_row_next;
    end
  end

  // --------------------------------------------------------------------------
  // Read data
  // --------------------------------------------------------------------------
  // D is taken on the edge that ends the SAE cycle. The sense amplifiers'
  // latches hold it through that edge.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      dout  <= '0;
      row   <= '0;
      valid <= 1'b0;
      done  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (state == READ && phase == 2'd2) begin
        dout  <= d;
        row   <= read_row;
        valid <= 1'b1;
      end
      done <= (state == DONE);
    end
  end

endmodule
