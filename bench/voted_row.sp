voted_row: three voted power-ups of row 0 at the fastest ramp code
* ============================================================================
* voted_row.sp  Voted read of row 0, RTL sequencer, k = 0
* ============================================================================

.param vdd=1.8
.include $ROOT/spice/isaprint_core.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xcore vdd 0 iref t0 t1 t2 t3 pd clamp preset start fullon
+ a0 a1 a2 a3 wlen purge preb blhold sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 isaprint_core

* The core comes before every other device, so its cells draw the same
* mismatch as in the other benches.
.include $ROOT/bench/host.inc
.include $ROOT/bench/host_drivers.inc
.include $ROOT/bench/sequencer_rtl.inc
.include $ROOT/bench/vote_probes.inc

* ----------------------------------------------------------------------------
* Host stimulus
* ----------------------------------------------------------------------------
* With VOTES = 1 the first ARM starts at 0.625 us, each power-up of row 0
* takes 27 cycles, and VALID follows the third read at 4.23 us. EN and TRIM
* hold to the end of the run.
.param en_rise=0.2u en_fall=5u pulses=1000
.param code=0 recode=0 t_recode=5u votes=1
.include $ROOT/bench/stimulus.inc

.option klu

* The step is at most 1 ns. On the evaluate deck's 10 ns, ngspice rejected
* the step that ended on the clock edge at 1.275 us after Icarus had run to
* that edge, and the co-simulation's time reversal voided the run (tt, seed 1).
.tran 1n 4.4u 0 1n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran vdd_v param='vdd'

.end
