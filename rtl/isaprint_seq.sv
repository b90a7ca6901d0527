// ============================================================================
// isaprint_seq.sv  Power-up, vote and readout sequencer
// ============================================================================

`timescale 1ns / 1ps

module isaprint_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [3:0]  trim,
    input  logic [1:0]  votes,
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
    output logic [15:0] dmask,
    output logic [3:0]  row,
    output logic        valid,
    output logic        done
);

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------
  localparam int ARM_CYCLES    = 4;
  localparam int FULLON_CYCLES = 2;
  // The word lines rise for the purge once the header's strong clamp holds
  // VVDD, under 0.15 us after OFF entry, and the cells then discharge through
  // them in nanoseconds. 8 cycles leave the purge about 0.25 us.
  localparam int PURGE_CYCLES  = 8;

  // The wait from START to FULLON is 5 cycles per unit plus 4, so VVDD has
  // passed 90 % of VDD at the slow end of the ramp-time spread.
  function automatic logic [6:0] ramp_wait(input logic [3:0] code);
    return 7'd5 * ({3'd0, code} + 7'd1) + 7'd4;
  endfunction

  typedef enum logic [2:0] {OFF, ARM, RAMP, FULL, READ, DONE} state_t;

  state_t state;
  logic   arst_n;
  logic   leaving_off, load, capture, last_vote, voting, idle;
  logic   clk_main, clk_trim, clk_votes, clk_result;

  // --------------------------------------------------------------------------
  // Clock gates
  // --------------------------------------------------------------------------
  // Almost all of the sequencer's energy is clock, so each register group
  // sees only the edges that can change it. The main group stops once DONE
  // is out and the array is purged, and EN low starts it again at once. The
  // groups of 36 to 48 flops take the 4x gate: on the 1x gate the main
  // group's slow clock edge let a count bit race into the next state's flop
  // (ff_hot, transistor level). The result gate matches the vote gate's
  // delay, because DOUT takes the count on the edge that clears it.
  sky130_fd_sc_hd__dlclkp_4 main_gate   (.CLK(clk), .GATE(!idle),                             .GCLK(clk_main));
  sky130_fd_sc_hd__dlclkp_1 trim_gate   (.CLK(clk), .GATE(load),                              .GCLK(clk_trim));
  sky130_fd_sc_hd__dlclkp_4 votes_gate  (.CLK(clk), .GATE(capture && voting),                .GCLK(clk_votes));
  sky130_fd_sc_hd__dlclkp_4 result_gate (.CLK(clk), .GATE(capture && (last_vote || !voting)), .GCLK(clk_result));

  // --------------------------------------------------------------------------
  // Enable synchroniser
  // --------------------------------------------------------------------------
  // EN low resets the state machine, the vote and every control at once, with
  // no clock, so power-down never waits for CLK. Its release reaches the state
  // machine only through the two flops below.
  logic en_meta, en_sync;

  assign arst_n = rst_n & en;

  always_ff @(posedge clk_main or negedge arst_n) begin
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
  // Counts cycles with the core powered down, in OFF and after DONE. Only
  // RST_N clears it asynchronously, so it goes on counting while EN is low
  // and CLK runs. It is cleared on the edge that leaves OFF. Cleared one edge
  // later, a full count would survive EN falling in the first ARM cycle, and
  // the next EN would skip the purge.
  logic [3:0] purge_count;
  logic       purged, powered_down;

  assign purged       = (purge_count == 4'(PURGE_CYCLES));
  assign powered_down = (state == OFF) || (state == DONE);

  always_ff @(posedge clk_main or negedge rst_n) begin
    if (!rst_n)
      purge_count <= '0;
    else if (!powered_down || leaving_off)
      purge_count <= '0;
    else if (!purged)
      purge_count <= purge_count + 4'd1;
  end

  // --------------------------------------------------------------------------
  // Code and vote count
  // --------------------------------------------------------------------------
  // TRIM and VOTES are taken once, on the first exit from OFF after EN rises,
  // so a voted evaluation keeps one code and one N through all its power-ups.
  logic       loaded;
  logic [1:0] vote_code;

  assign load   = leaving_off && !loaded;
  assign voting = (vote_code != 2'd0);

  always_ff @(posedge clk_trim or negedge rst_n) begin
    if (!rst_n) begin
      t         <= '0;
      vote_code <= '0;
    end else begin
      t         <= trim;
      vote_code <= votes;
    end
  end

  always_ff @(posedge clk_main or negedge arst_n) begin
    if (!arst_n)
      loaded <= 1'b0;
    else if (leaving_off)
      loaded <= 1'b1;
  end

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------
  // Unvoted, one power-up is followed by the read of all 16 rows. Voted, each
  // power-up reads one row, and the row moves on after its N-th read.
  logic   [6:0] count, count_next;
  logic   [1:0] phase, phase_next;
  logic   [3:0] read_row, read_row_next;
  logic   [2:0] vote_index, vote_index_next;
  state_t       state_next;

  assign leaving_off = (state == OFF) && en_sync && purged;
  assign capture     = (state == READ) && (phase == 2'd2);
  assign last_vote   = (vote_index == {vote_code, 1'b0});
  assign idle        = (state == DONE) && done && purged;

  always_comb begin
    state_next      = state;
    count_next      = count + 7'd1;
    phase_next      = phase;
    read_row_next   = read_row;
    vote_index_next = vote_index;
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
          state_next = READ;
          count_next = '0;
          phase_next = 2'd0;
        end

      READ: begin
        count_next = '0;
        phase_next = (phase == 2'd2) ? 2'd0 : phase + 2'd1;
        if (capture) begin
          if (!voting || last_vote) begin
            read_row_next   = read_row + 4'd1;
            vote_index_next = '0;
          end else begin
            vote_index_next = vote_index + 3'd1;
          end
          if (voting && !last_vote)
            state_next = OFF;
          else if (read_row == 4'd15)
            state_next = DONE;
          else if (voting)
            state_next = OFF;
        end
      end

      default: begin
        state_next = DONE;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk_main or negedge arst_n) begin
    if (!arst_n) begin
      state      <= OFF;
      count      <= '0;
      phase      <= '0;
      read_row   <= '0;
      vote_index <= '0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      phase      <= phase_next;
      read_row   <= read_row_next;
      vote_index <= vote_index_next;
    end
  end

  // --------------------------------------------------------------------------
  // Registered controls
  // --------------------------------------------------------------------------
  // Each control is a flop whose reset value is its OFF level, so EN low puts
  // the analog blocks in power-down without a clock edge. DONE holds the core
  // in OFF too, so the array never sits powered in its read state. Leaving
  // READ, the controls hold their read levels for one more cycle: on the
  // edge where SAE falls, the sense amplifiers' reset and the OFF entry
  // together drew 1.96 mA (tt, seed 1).
  logic off_next, leaving_read;

  assign leaving_read = (state == READ) && (state_next != READ);
  assign off_next     = ((state_next == OFF) || (state_next == DONE)) && !leaving_read;

  always_ff @(posedge clk_main or negedge arst_n) begin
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
      pd     <= off_next;
      clamp  <= off_next || (state_next == ARM);
      preset <= (state_next == ARM);
      start  <= (state_next == RAMP);
      fullon <= (state_next == FULL) || (state_next == READ) || leaving_read;
      purge  <= off_next;
      blhold <= off_next || (state_next == ARM) || (state_next == RAMP);
      preb   <= !(state_next == READ && phase_next == 2'd0);
      wlen   <= (state_next == READ && phase_next == 2'd1);
      sae    <= (state_next == READ && phase_next == 2'd2);
      addr   <= read_row_next;
    end
  end

  // --------------------------------------------------------------------------
  // Vote counters
  // --------------------------------------------------------------------------
  // D is taken on the edge that ends the SAE cycle. The sense amplifiers'
  // latches hold it through that edge. Each column counts its ones over the
  // row's votes, and the count is cleared as the row's result is taken.
  logic [15:0][2:0] ones, tally;
  logic       [2:0] majority;

  assign majority = {1'b0, vote_code} + 3'd1;

  always_comb
    for (int column = 0; column < 16; column++)
      tally[column] = ones[column] + {2'd0, d[column]};

  always_ff @(posedge clk_votes or negedge arst_n) begin
    if (!arst_n)
      ones <= '0;
    else if (last_vote)
      ones <= '0;
    else
      ones <= tally;
  end

  // --------------------------------------------------------------------------
  // Results
  // --------------------------------------------------------------------------
  // Unvoted, DOUT is the row as read and DMASK stays zero. Voted, DOUT is
  // the majority of the N reads and DMASK marks the columns that split.
  always_ff @(posedge clk_result or negedge arst_n) begin
    if (!arst_n) begin
      dout  <= '0;
      dmask <= '0;
      row   <= '0;
    end else begin
      for (int column = 0; column < 16; column++) begin
        dout[column]  <= voting ? (tally[column] >= majority) : d[column];
        dmask[column] <= voting && tally[column] != 3'd0 && tally[column] != {vote_code, 1'b1};
      end
      row <= read_row;
    end
  end

  always_ff @(posedge clk_main or negedge arst_n) begin
    if (!arst_n) begin
      valid <= 1'b0;
      done  <= 1'b0;
    end else begin
      valid <= capture && (last_vote || !voting);
      done  <= (state == DONE);
    end
  end

endmodule
