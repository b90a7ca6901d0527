// ============================================================================
// isaprint_seq_tb.sv  Self-checking bench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module isaprint_seq_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  localparam int  SEED          = 7;
  localparam int  EVALUATIONS   = 400;
  localparam int  REPORTED      = 10;
  localparam int  CYCLE_LIMIT   = 3000000;
  localparam real PERIOD        = 50.0;

  // Timeline of an evaluation
  localparam int  SYNC_EDGES    = 2;
  localparam int  PURGE_EDGES   = 8;
  localparam int  ARM_EDGES     = 4;
  localparam int  FULLON_EDGES  = 2;
  localparam int  ROWS          = 16;
  localparam int  ROW_EDGES     = 3;
  localparam int  READOUT_LIMIT = 150;

  function automatic int ramp_edges(input int code);
    return 5 * (code + 1) + 4;
  endfunction

  function automatic int vote_count(input int vote_code);
    return 2 * vote_code + 1;
  endfunction

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  `include "isaprint_seq_dut.svh"

  // Rows as stored in the array, and reads of each row so far
  logic [15:0] pattern [ROWS];
  logic [3:0]  selected;
  int          row_reads [ROWS];
  bit          split_mode = 0;
  int          split_votes = 3;
  integer      core_seed = 11;

  // --------------------------------------------------------------------------
  // Random numbers
  // --------------------------------------------------------------------------
  integer seed = SEED;

  function automatic int pick(input int low, input int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // The model follows the written sequence. EN is seen after two edges, and
  // a power-up starts only after PURGE_EDGES edges with the core powered
  // down. Each power-up's outputs are a function of the edges counted since
  // it left OFF. Unvoted, it reads every row; voted, it reads one row, and D
  // as sampled on the read edge is counted, the row's result following its
  // N-th read. On the edge that ends a power-up's read the controls keep
  // their read levels, and they take their OFF levels one edge later.
  bit          active, finished, loaded, m_voted, leaving;
  int          step, sync_count, off_count, finished_edges;
  int          code, votes_taken, row_index, vote_index;
  int          ramp_from, fullon_from, read_from, read_end;
  int          ones [16];
  bit          seen [8][8];
  logic [3:0]  m_t, m_addr, m_row;
  logic        m_pd, m_clamp, m_preset, m_start, m_fullon, m_purge;
  logic        m_blhold, m_preb, m_wlen, m_sae, m_valid, m_done;
  logic [15:0] m_dout, m_dmask;

  task automatic model_outputs;
    bit arm, ramp, full, read;
    int slot;
    arm      = active && step <  ramp_from;
    ramp     = active && step >= ramp_from   && step < fullon_from;
    full     = active && step >= fullon_from && step < read_from;
    read     = active && step >= read_from   && step < read_end;
    slot     = step - read_from;
    m_pd     = !active && !leaving;
    m_clamp  = !active && !leaving || arm;
    m_preset = arm;
    m_start  = ramp;
    m_fullon = full || read || leaving;
    m_purge  = !active && !leaving;
    m_blhold = !active && !leaving || arm || ramp;
    m_preb   = !(read && slot % ROW_EDGES == 0);
    m_wlen   = read && slot % ROW_EDGES == 1;
    m_sae    = read && slot % ROW_EDGES == 2;
    m_addr   = m_voted ? row_index : (read ? slot / ROW_EDGES : 0);
    m_done   = finished && finished_edges > 0;
  endtask

  task automatic model_clear;
    active     = 0;
    leaving    = 0;
    finished   = 0;
    loaded     = 0;
    step       = 0;
    row_index  = 0;
    vote_index = 0;
    for (int column = 0; column < 16; column++) ones[column] = 0;
    m_dout  = '0;
    m_dmask = '0;
    m_row   = '0;
    m_valid = 1'b0;
    model_outputs();
  endtask

  task automatic model_leave;
    active = 1;
    step   = 0;
    if (!loaded) begin
      loaded      = 1;
      code        = trim;
      votes_taken = votes;
      m_t         = trim;
      m_voted     = votes != 0;
      clear_reads();
    end
    ramp_from   = ARM_EDGES;
    fullon_from = ramp_from + ramp_edges(code);
    read_from   = fullon_from + FULLON_EDGES;
    read_end    = read_from + (m_voted ? 1 : ROWS) * ROW_EDGES;
  endtask

  // The read edge of the power-up, with D as the sequencer samples it
  task automatic model_read(input int slot);
    int total;
    total = vote_count(votes_taken);
    if (!m_voted) begin
      m_dout  = pattern[slot / ROW_EDGES];
      m_dmask = '0;
      m_row   = slot / ROW_EDGES;
      m_valid = 1'b1;
      return;
    end
    for (int column = 0; column < 16; column++) ones[column] += (d[column] === 1'b1) ? 1 : 0;
    if (vote_index < total - 1) begin
      vote_index++;
      return;
    end
    for (int column = 0; column < 16; column++) begin
      m_dout[column]  = ones[column] >= (total + 1) / 2;
      m_dmask[column] = ones[column] != 0 && ones[column] != total;
      seen[total][ones[column]] = 1;
      ones[column] = 0;
    end
    m_row      = row_index;
    m_valid    = 1'b1;
    vote_index = 0;
    row_index  = (row_index + 1) % ROWS;
  endtask

  task automatic model_edge;
    int  slot;
    bit  last_row;
    m_valid = 1'b0;
    leaving = 0;
    if (!rst_n) begin
      sync_count = 0;
      off_count  = 0;
    end else if (!en) begin
      sync_count = 0;
      if (off_count < PURGE_EDGES) off_count++;
    end else if (finished) begin
      finished_edges++;
      if (off_count < PURGE_EDGES) off_count++;
    end else if (!active) begin
      if (sync_count >= SYNC_EDGES && off_count >= PURGE_EDGES) begin
        model_leave();
      end else if (off_count < PURGE_EDGES) begin
        off_count++;
      end
      if (sync_count < SYNC_EDGES) sync_count++;
    end else begin
      slot     = step - read_from;
      last_row = m_voted && row_index == ROWS - 1 && vote_index == vote_count(votes_taken) - 1;
      if (step >= read_from && slot % ROW_EDGES == 2) model_read(slot);
      step++;
      if (step == read_end) begin
        active    = 0;
        leaving   = 1;
        off_count = 0;
        if (!m_voted || last_row) begin
          finished       = 1;
          finished_edges = 0;
        end
      end
    end
    model_outputs();
  endtask

  // RST_N clears the code, the vote count and the purge. EN low while the
  // array is still powered down does not restart the purge, because the
  // array never left power-down.
  task automatic model_reset;
    sync_count  = 0;
    off_count   = 0;
    m_t         = '0;
    votes_taken = 0;
    m_voted     = 0;
    model_clear();
  endtask

  task automatic model_abort;
    sync_count = 0;
    if (active) off_count = 0;
    model_clear();
  endtask

  // --------------------------------------------------------------------------
  // Core
  // --------------------------------------------------------------------------
  // The sense amplifiers give the selected row some time after SAE rises and
  // hold it until the next precharge starts or the core powers down. Outside
  // that window D is unknown, so a capture on the wrong edge shows as a
  // mismatch. In a voted evaluation each read of a row differs from the
  // last: in split mode column c reads 1 on the first c mod (N + 1) reads of
  // its row, so every count from 0 to N occurs; otherwise random bits flip.
  function automatic logic [15:0] sensed(input int row_index);
    logic [15:0] value;
    if (!m_voted) return pattern[row_index];
    if (split_mode) begin
      for (int column = 0; column < 16; column++)
        value[column] = row_reads[row_index] < column % (split_votes + 1);
      return value;
    end
    return pattern[row_index] ^ ($random(core_seed) & $random(core_seed));
  endfunction

  always @(posedge wlen) selected = addr;
  always @(posedge sae) begin
    d <= #5 sensed(selected);
    row_reads[selected]++;
  end
  always @(negedge preb) d <= #2 'x;
  always @(posedge pd)   d <= #2 'x;

  task automatic clear_reads;
    for (int index = 0; index < ROWS; index++) row_reads[index] = 0;
  endtask

  // --------------------------------------------------------------------------
  // Checker
  // --------------------------------------------------------------------------
  bit checking = 0;
  int failures = 0;
  int checks   = 0;
  int complete = 0;
  int cycles   = 0;

  task automatic compare(input string name, input logic [15:0] actual, input logic [15:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0t: %s is %h, model gives %h", $time, name, actual, expected);
    end
  endtask

  task automatic check;
    if (!checking) return;
    compare("t",      t,      m_t);
    compare("pd",     pd,     m_pd);
    compare("clamp",  clamp,  m_clamp);
    compare("preset", preset, m_preset);
    compare("start",  start,  m_start);
    compare("fullon", fullon, m_fullon);
    compare("purge",  purge,  m_purge);
    compare("blhold", blhold, m_blhold);
    compare("preb",   preb,   m_preb);
    compare("wlen",   wlen,   m_wlen);
    compare("sae",    sae,    m_sae);
    compare("addr",   addr,   m_addr);
    compare("dout",   dout,   m_dout);
    compare("dmask",  dmask,  m_dmask);
    compare("row",    row,    m_row);
    compare("valid",  valid,  m_valid);
    compare("done",   done,   m_done);
  endtask

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("cycle limit reached, the run is void");
      $fatal(1);
    end
    model_edge();
    #5 check();
  end

  always @(negedge rst_n) begin
    model_reset();
    checking = 1;
    #1 check();
  end

  always @(negedge en) begin
    if (rst_n === 1'b1) begin
      model_abort();
      #1 check();
    end
  end

  // --------------------------------------------------------------------------
  // Results in order
  // --------------------------------------------------------------------------
  // An unvoted evaluation must give the rows 0 to 15 in order, each equal to
  // the row as stored. A voted one must give the rows in order too.
  int          next_row = 0;
  bit          in_order = 1;
  int          unvoted_complete = 0;
  int          voted_complete [8];

  always @(posedge en or negedge rst_n) begin
    next_row = 0;
    in_order = 1;
  end

  always @(posedge clk) begin
    if (valid === 1'b1) begin
      if (row !== next_row[3:0] || (!m_voted && dout !== pattern[next_row])) in_order = 0;
      next_row++;
    end
  end

  always @(posedge done) begin
    complete++;
    if (next_row != ROWS || !in_order) begin
      failures++;
      $display("evaluation at %0t gave %0d rows, in order and as stored: %0d", $time, next_row, in_order);
    end else if (m_voted) begin
      voted_complete[vote_count(votes_taken)]++;
    end else begin
      unvoted_complete++;
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Inputs move only between 10 and 45 ns after a rising edge, so the model
  // and the sequencer sample the same values.
  int offset = 20;

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic purge_wait;
    en = 1'b0;
    edges(PURGE_EDGES + 3);
  endtask

  // EN high with the code and the votes for the given edges
  task automatic evaluate(input int trim_code, input int edges_high);
    trim = trim_code;
    en   = 1'b1;
    edges(edges_high);
    en   = 1'b0;
  endtask

  function automatic int powerup_edges(input int trim_code);
    return ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES + ROW_EDGES;
  endfunction

  function automatic int full_edges(input int trim_code, input int vote_code);
    int powerups;
    if (vote_code == 0)
      return 1 + SYNC_EDGES + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES + ROWS * ROW_EDGES + 1;
    powerups = ROWS * vote_count(vote_code);
    return 1 + SYNC_EDGES + powerups * powerup_edges(trim_code) + (powerups - 1) * (PURGE_EDGES + 1) + 1;
  endfunction

  // Edge, counted from EN rising on a purged array, at which a stage of the
  // given power-up of a voted evaluation starts; OFF is the purge after it
  typedef enum {ARM, RAMP, FULLON, READ, OFF, DONE} stage_t;

  function automatic int stage_edge(input stage_t stage, input int trim_code, input int powerup = 0);
    int leave;
    leave = SYNC_EDGES + 1 + powerup * (powerup_edges(trim_code) + PURGE_EDGES + 1);
    case (stage)
      ARM:     return leave;
      RAMP:    return leave + ARM_EDGES;
      FULLON:  return leave + ARM_EDGES + ramp_edges(trim_code);
      READ:    return leave + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES;
      OFF:     return leave + powerup_edges(trim_code);
      default: return leave + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES + ROWS * ROW_EDGES;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Directed cases
  // --------------------------------------------------------------------------
  // Edges from EN rising to DONE at k = 15, unvoted
  task automatic readout_time(input string start);
    realtime rise;
    int      taken;
    rise = $realtime;
    while (done !== 1'b1 && $realtime - rise < 2 * READOUT_LIMIT * PERIOD) @(posedge clk) #1;
    taken = $rtoi(($realtime - 1 - rise) / PERIOD + 0.999);
    $display("readout at k 15 %s: %0d cycles from EN rising to DONE", start, taken);
    if (taken > READOUT_LIMIT) begin
      failures++;
      $display("readout at k 15 %s exceeds %0d cycles", start, READOUT_LIMIT);
    end
  endtask

  task automatic readout_starts;
    // with the reset's release, as at a wake-up
    trim  = 4'd15;
    votes = 2'd0;
    en    = 1'b0;
    rst_n = 1'b0;
    offset = 10;
    edges(3);
    rst_n = 1'b1;
    en    = 1'b1;
    readout_time("with the reset's release");
    edges(3);

    // EN low for 100 ns after DONE
    en = 1'b0;
    edges(2);
    en = 1'b1;
    readout_time("after EN low for 100 ns");
    edges(3);

    // EN low for 100 ns in the middle of the ramp
    en = 1'b0;
    edges(2);
    en = 1'b1;
    edges(stage_edge(RAMP, 15) + 20);
    en = 1'b0;
    edges(2);
    en = 1'b1;
    readout_time("after an abort and EN low for 100 ns");
    offset = 20;
    edges(3);
    en = 1'b0;
    edges(PURGE_EDGES + 3);
  endtask

  task automatic drop_in(input stage_t stage, input int trim_code, input int later, input int powerup = 0);
    evaluate(trim_code, stage_edge(stage, trim_code, powerup) + later);
    purge_wait();
  endtask

  // EN falling in each state of an unvoted and a voted evaluation
  task automatic drops(input int vote_code);
    int ramp;
    votes = vote_code;
    for (int code = 0; code <= 15; code += 15) begin
      ramp = ramp_edges(code);
      evaluate(code, 1);
      purge_wait();
      evaluate(code, 2);
      purge_wait();
      drop_in(ARM, code, 0);
      drop_in(ARM, code, 2);
      drop_in(RAMP, code, 0);
      drop_in(RAMP, code, ramp / 2);
      drop_in(RAMP, code, ramp - 1);
      drop_in(FULLON, code, 0);
      drop_in(FULLON, code, 1);
      for (int later = 0; later < 4; later++) drop_in(READ, code, later);
      if (vote_code == 0) begin
        drop_in(READ, code, 25);
        drop_in(READ, code, ROWS * ROW_EDGES - 1);
        drop_in(DONE, code, 0);
        drop_in(DONE, code, 1);
        drop_in(DONE, code, 6);
        drop_in(DONE, code, PURGE_EDGES + 4);
      end else begin
        for (int later = 0; later <= PURGE_EDGES + 1; later += 3) drop_in(OFF, code, later);
        drop_in(ARM, code, 1, 1);
        drop_in(RAMP, code, 3, 2);
        drop_in(READ, code, 2, vote_count(vote_code) - 1);
        drop_in(OFF, code, 1, vote_count(vote_code) - 1);
        drop_in(READ, code, 1, vote_count(vote_code) + 1);
      end
    end
    votes = 2'd0;
  endtask

  // Whole voted evaluations with every count from 0 to N on some column
  task automatic split_votes_run;
    for (int vote_code = 1; vote_code <= 3; vote_code++) begin
      split_mode  = 1;
      split_votes = vote_count(vote_code);
      votes       = vote_code;
      evaluate(0, full_edges(0, vote_code) + 4);
      purge_wait();
      split_mode = 0;
      evaluate(2, full_edges(2, vote_code) + 2);
      purge_wait();
    end
    votes = 2'd1;
    evaluate(15, full_edges(15, 1) + 3);
    purge_wait();
    votes = 2'd0;
  endtask

  task automatic directed;
    // Reset and purge
    rst_n = 1'b1;
    en    = 1'b0;
    trim  = 4'd0;
    votes = 2'd0;
    #10 rst_n = 1'b0;
    edges(3);
    rst_n = 1'b1;
    edges(PURGE_EDGES + 3);

    // Fastest and slowest codes, unvoted
    evaluate(0, full_edges(0, 0) + 4);
    purge_wait();
    evaluate(15, full_edges(15, 0) + 4);
    purge_wait();

    readout_starts();
    split_votes_run();
    drops(0);
    drops(1);
    drops(3);

    // EN raised again before the purge has run
    for (int low = 1; low < PURGE_EDGES; low += 3) begin
      evaluate(15, stage_edge(ARM, 15));
      edges(low);
      evaluate(15, PURGE_EDGES + full_edges(15, 0));
      purge_wait();
      evaluate(3, stage_edge(RAMP, 3) + 7);
      edges(low);
      evaluate(3, PURGE_EDGES + full_edges(3, 0));
      purge_wait();
      votes = 2'd2;
      evaluate(1, stage_edge(OFF, 1, 2) + 2);
      edges(low);
      evaluate(1, PURGE_EDGES + stage_edge(READ, 1, 6));
      purge_wait();
      votes = 2'd0;
    end

    // TRIM moved during SYNC and RAMP
    trim = 4'd15;
    en   = 1'b1;
    edges(1);
    trim = 4'd2;
    edges(stage_edge(RAMP, 2) + 5);
    trim = 4'd15;
    edges(full_edges(2, 0));
    en   = 1'b0;
    purge_wait();
    trim = 4'd15;
    en   = 1'b1;
    edges(stage_edge(RAMP, 15) + 10);
    trim = 4'd0;
    edges(full_edges(15, 0));
    en   = 1'b0;
    purge_wait();

    // TRIM and VOTES moved in the middle of a voted evaluation
    trim  = 4'd1;
    votes = 2'd2;
    en    = 1'b1;
    edges(stage_edge(OFF, 1, 3) + 2);
    trim  = 4'd15;
    votes = 2'd1;
    edges(stage_edge(READ, 1, 6));
    trim  = 4'd0;
    votes = 2'd3;
    edges(full_edges(1, 2));
    en    = 1'b0;
    purge_wait();
    votes = 2'd0;

    // RST_N asserted mid-evaluation, EN held high
    trim = 4'd11;
    en   = 1'b1;
    edges(stage_edge(RAMP, 11) + 20);
    rst_n = 1'b0;
    edges(2);
    rst_n = 1'b1;
    edges(stage_edge(READ, 11) + 8);
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    edges(PURGE_EDGES + full_edges(11, 0) + 2);
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    edges(PURGE_EDGES + full_edges(11, 0) + 2);
    votes = 2'd3;
    edges(1);
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    edges(PURGE_EDGES + stage_edge(OFF, 11, 1) + 3);
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    votes = 2'd0;
    edges(PURGE_EDGES + full_edges(11, 0) + 2);
    en = 1'b0;
    purge_wait();
  endtask

  // --------------------------------------------------------------------------
  // Random run
  // --------------------------------------------------------------------------
  // Codes, votes, the edge where EN falls, TRIM and VOTES moves, rare RST_N
  // pulses, EN low times shorter than the purge and the place of every input
  // change within its cycle are drawn from the seed. Voted evaluations take
  // the faster codes, so that many of them run to DONE.
  task automatic random_run;
    int high, low, move_at, reset_at, full;
    for (int evaluation = 0; evaluation < EVALUATIONS; evaluation++) begin
      offset = pick(10, 45);
      votes  = pick(0, 1) ? 0 : pick(1, 3);
      trim   = votes == 0 ? pick(0, 15) : (pick(0, 3) == 0 ? pick(4, 15) : pick(0, 3));
      en     = 1'b1;
      full   = full_edges(trim, votes);
      high   = pick(0, 1) ? PURGE_EDGES + full + pick(0, 3) : pick(1, full);
      move_at  = pick(1, 2 * high);
      reset_at = pick(0, 24) == 0 ? pick(1, high) : -10;
      for (int index = 1; index <= high; index++) begin
        offset = pick(10, 45);
        edges(1);
        if (index == move_at) begin
          trim  = pick(0, 15);
          votes = pick(0, 3);
        end
        if (index == reset_at)     rst_n = 1'b0;
        if (index == reset_at + 2) rst_n = 1'b1;
      end
      en    = 1'b0;
      rst_n = 1'b1;
      low   = pick(0, 3) == 0 ? pick(1, PURGE_EDGES) : PURGE_EDGES + pick(0, 4);
      repeat (low) begin
        offset = pick(10, 45);
        edges(1);
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Vote coverage
  // --------------------------------------------------------------------------
  // Every count from 0 to N must have reached a result at N = 3, 5 and 7.
  task automatic vote_coverage;
    for (int vote_code = 1; vote_code <= 3; vote_code++)
      for (int count = 0; count <= vote_count(vote_code); count++)
        if (!seen[vote_count(vote_code)][count]) begin
          failures++;
          $display("no result with %0d of %0d votes", count, vote_count(vote_code));
        end
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int index = 0; index < ROWS; index++) pattern[index] = $random(seed);
    clear_reads();
    directed();
    random_run();
    vote_coverage();
    $display("checks = %0d", checks);
    $display("complete = %0d", complete);
    $display("unvoted_complete = %0d", unvoted_complete);
    $display("voted_complete_3 = %0d", voted_complete[3]);
    $display("voted_complete_5 = %0d", voted_complete[5]);
    $display("voted_complete_7 = %0d", voted_complete[7]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
