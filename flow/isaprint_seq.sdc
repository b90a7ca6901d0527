# ============================================================================
# isaprint_seq.sdc  Timing constraints of the sequencer
# ============================================================================

# Clock
set clk_period 50.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 $outputs

# Port budgets
# RST_N and EN clear the registers without the clock. Their release is still
# timed (recovery and removal) from the same budget as the host's data.
set_input_delay  -clock clk -max [expr {$io_pct * $clk_period}] $inputs
set_input_delay  -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max [expr {$io_pct * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
