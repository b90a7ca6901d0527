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
  localparam int  CYCLE_LIMIT   = 200000;
  localparam real PERIOD        = 50.0;

  // Timeline of an evaluation
  localparam int  SYNC_EDGES    = 2;
  localparam int  PURGE_EDGES   = 23;
  localparam int  ARM_EDGES     = 4;
  localparam int  FULLON_EDGES  = 2;
  localparam int  ROWS          = 16;
  localparam int  ROW_EDGES     = 3;
  localparam int  READOUT_LIMIT = 160;

  function automatic int ramp_edges(input int code);
    return 5 * (code + 1) + 4;
  endfunction

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  `include "isaprint_seq_dut.svh"

  // --------------------------------------------------------------------------
  // Core
  // --------------------------------------------------------------------------
  // The sense amplifiers give the selected row some time after SAE rises and
  // hold it until the next precharge starts. Outside that window D is unknown,
  // so a capture on the wrong edge shows as a mismatch.
  logic [15:0] pattern [ROWS];
  logic [3:0]  selected;

  always @(posedge wlen) selected = addr;
  always @(posedge sae)  d <= #5 pattern[selected];
  always @(negedge preb) d <= #2 'x;
  always @(posedge pd)   d <= #2 'x;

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
  // The model follows the written sequence: EN is seen after two edges, OFF
  // lasts at least PURGE_EDGES edges, and every output is a function of the
  // edges counted since the evaluation left OFF.
  bit          active;
  int          step, sync_count, off_count;
  int          code;
  int          ramp_from, fullon_from, read_from, done_from;
  logic [3:0]  m_t, m_addr, m_row;
  logic        m_pd, m_clamp, m_preset, m_start, m_fullon, m_purge;
  logic        m_blhold, m_preb, m_wlen, m_sae, m_valid, m_done;
  logic [15:0] m_dout;

  task automatic model_outputs;
    bit arm, ramp, full, read, finished;
    int slot;
    arm      = active && step <  ramp_from;
    ramp     = active && step >= ramp_from   && step < fullon_from;
    full     = active && step >= fullon_from && step < read_from;
    read     = active && step >= read_from   && step < done_from;
    finished = active && step >= done_from;
    slot     = step - read_from;
    m_pd     = !active;
    m_clamp  = !active || arm;
    m_preset = arm;
    m_start  = ramp;
    m_fullon = full || read || finished;
    m_purge  = !active;
    m_blhold = !active || arm || ramp;
    m_preb   = !(read && slot % ROW_EDGES == 0);
    m_wlen   = read && slot % ROW_EDGES == 1;
    m_sae    = read && slot % ROW_EDGES == 2;
    m_addr   = read ? slot / ROW_EDGES : 0;
    m_done   = active && step > done_from;
  endtask

  task automatic model_clear;
    active  = 0;
    step    = 0;
    m_dout  = '0;
    m_row   = '0;
    m_valid = 1'b0;
    model_outputs();
  endtask

  task automatic model_edge;
    int slot;
    if (!rst_n) begin
      sync_count = 0;
      off_count  = 0;
    end else if (!en) begin
      sync_count = 0;
      if (off_count < PURGE_EDGES) off_count++;
    end else if (!active) begin
      if (sync_count >= SYNC_EDGES && off_count >= PURGE_EDGES) begin
        active      = 1;
        step        = 0;
        code        = trim;
        m_t         = trim;
        ramp_from   = ARM_EDGES;
        fullon_from = ramp_from + ramp_edges(code);
        read_from   = fullon_from + FULLON_EDGES;
        done_from   = read_from + ROWS * ROW_EDGES;
      end else if (off_count < PURGE_EDGES) begin
        off_count++;
      end
      if (sync_count < SYNC_EDGES) sync_count++;
    end else begin
      slot    = step - read_from;
      m_valid = step >= read_from && step < done_from && slot % ROW_EDGES == 2;
      if (m_valid) begin
        m_dout = pattern[slot / ROW_EDGES];
        m_row  = slot / ROW_EDGES;
      end
      step++;
    end
    model_outputs();
  endtask

  // RST_N clears the trim register and the purge. EN low while the array is
  // still in OFF does not restart the purge, because the array never left
  // power-down.
  task automatic model_reset;
    sync_count = 0;
    off_count  = 0;
    m_t        = '0;
    model_clear();
  endtask

  task automatic model_abort;
    sync_count = 0;
    if (active) off_count = 0;
    model_clear();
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

  always @(posedge done) complete++;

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

  // EN high with the code for the given edges
  task automatic evaluate(input int trim_code, input int edges_high);
    trim = trim_code;
    en   = 1'b1;
    edges(edges_high);
    en   = 1'b0;
  endtask

  function automatic int full_edges(input int trim_code);
    return 1 + SYNC_EDGES + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES + ROWS * ROW_EDGES + 1;
  endfunction

  // Edge, counted from EN rising, at which a stage starts
  typedef enum {ARM, RAMP, FULLON, READ, DONE} stage_t;

  function automatic int stage_edge(input stage_t stage, input int trim_code);
    int leave;
    leave = SYNC_EDGES + 1;
    case (stage)
      ARM:     return leave;
      RAMP:    return leave + ARM_EDGES;
      FULLON:  return leave + ARM_EDGES + ramp_edges(trim_code);
      READ:    return leave + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES;
      default: return leave + ARM_EDGES + ramp_edges(trim_code) + FULLON_EDGES + ROWS * ROW_EDGES;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Directed cases
  // --------------------------------------------------------------------------
  task automatic readout_time;
    realtime rise;
    int      taken;
    trim = 4'd15;
    en   = 1'b1;
    rise = $realtime;
    while (done !== 1'b1 && $realtime - rise < 2 * READOUT_LIMIT * PERIOD) @(posedge clk) #1;
    taken = $rtoi(($realtime - 1 - rise) / PERIOD + 0.999);
    $display("readout at k 15: %0d cycles from EN rising to DONE", taken);
    if (taken > READOUT_LIMIT) begin
      failures++;
      $display("readout at k 15 exceeds %0d cycles", READOUT_LIMIT);
    end
    edges(3);
    en = 1'b0;
  endtask

  task automatic drop_in(input stage_t stage, input int trim_code, input int later);
    evaluate(trim_code, stage_edge(stage, trim_code) + later);
    purge_wait();
  endtask

  task automatic directed;
    int ramp;

    // Reset and purge
    rst_n = 1'b1;
    en    = 1'b0;
    trim  = 4'd0;
    #10 rst_n = 1'b0;
    edges(3);
    rst_n = 1'b1;
    edges(PURGE_EDGES + 3);

    // Fastest and slowest codes
    evaluate(0, full_edges(0) + 4);
    purge_wait();
    readout_time();
    purge_wait();

    // EN falling in each state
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
      drop_in(READ, code, 25);
      drop_in(READ, code, ROWS * ROW_EDGES - 1);
      drop_in(DONE, code, 0);
      drop_in(DONE, code, 1);
      drop_in(DONE, code, 6);
    end

    // EN raised again before the purge has run
    for (int low = 1; low < PURGE_EDGES; low += 9) begin
      evaluate(15, stage_edge(ARM, 15));
      edges(low);
      evaluate(15, PURGE_EDGES + full_edges(15));
      purge_wait();
      evaluate(3, stage_edge(RAMP, 3) + 7);
      edges(low);
      evaluate(3, PURGE_EDGES + full_edges(3));
      purge_wait();
      evaluate(8, stage_edge(READ, 8) + 10);
      edges(low);
      evaluate(8, PURGE_EDGES + full_edges(8));
      purge_wait();
    end

    // TRIM moved during SYNC and RAMP
    trim = 4'd15;
    en   = 1'b1;
    edges(1);
    trim = 4'd2;
    edges(stage_edge(RAMP, 2) + 5);
    trim = 4'd15;
    edges(full_edges(2));
    en   = 1'b0;
    purge_wait();
    trim = 4'd15;
    en   = 1'b1;
    edges(stage_edge(RAMP, 15) + 10);
    trim = 4'd0;
    edges(full_edges(15));
    en   = 1'b0;
    purge_wait();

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
    edges(PURGE_EDGES + full_edges(11) + 2);
    rst_n = 1'b0;
    edges(1);
    rst_n = 1'b1;
    edges(PURGE_EDGES + full_edges(11) + 2);
    en = 1'b0;
    purge_wait();
  endtask

  // --------------------------------------------------------------------------
  // Random run
  // --------------------------------------------------------------------------
  // Codes, the edge where EN falls, TRIM moves, rare RST_N pulses, EN low
  // times shorter than the purge and the place of every input change within
  // its cycle are drawn from the seed.
  task automatic random_run;
    int high, low, move_at, reset_at;
    for (int evaluation = 0; evaluation < EVALUATIONS; evaluation++) begin
      offset   = pick(10, 45);
      trim     = pick(0, 15);
      en       = 1'b1;
      high     = pick(0, 1) ? PURGE_EDGES + full_edges(trim) + pick(0, 3) : pick(1, full_edges(trim));
      move_at  = pick(1, 2 * high);
      reset_at = pick(0, 24) == 0 ? pick(1, high) : -10;
      for (int index = 1; index <= high; index++) begin
        offset = pick(10, 45);
        edges(1);
        if (index == move_at)      trim  = pick(0, 15);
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
  // Run
  // --------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int index = 0; index < ROWS; index++) pattern[index] = $random(seed);
    directed();
    random_run();
    $display("checks = %0d", checks);
    $display("complete = %0d", complete);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
