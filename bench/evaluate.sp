evaluate: one evaluation of the whole macro at the slowest ramp code
* ============================================================================
* evaluate.sp  Whole-circuit evaluation, RTL sequencer, k = 15
* ============================================================================
* TRIM drops from 15 to 0 during the ramp, which the registered code must
* ignore.

.param vdd=1.8
.include $ROOT/spice/isaprint_core.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xcore vdd 0 iref t0 t1 t2 t3 pd clamp preset start fullon
+ a0 a1 a2 a3 wlen purge preb blhold sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 isaprint_core

* The core comes before every other device, so its cells draw the same
* mismatch as in the power-up benches.
.include $ROOT/bench/host.inc
.include $ROOT/bench/host_drivers.inc
.include $ROOT/bench/sequencer_rtl.inc
.include $ROOT/bench/array_probes.inc

* ----------------------------------------------------------------------------
* Host stimulus
* ----------------------------------------------------------------------------
.include $ROOT/bench/evaluation_timing.inc
.include $ROOT/bench/stimulus.inc

* KLU: the default solver's figures, and the extracted array's coupled nets
* solved several times faster (design failures list). The 10 ns step stays:
* at sf_cold (seed 1) the same 9 cells change between the runs on 10, 5, 2
* and 1 ns, in no order with the step, so a shorter step does not settle
* them (README, step check).
.option klu
.tran 10n 9.1u

* d_cosim cannot undo a time step that ngspice rejects after Icarus has run
* to its end. At the OFF entry after the last row the header's gates and
* clamps move within a few clock edges, and a rejected step there voided the
* run (time reversal at 7.575 us, tt, seed 1), so a zero-amplitude pulse
* puts a breakpoint every 0.5 ns through the 250 ns from the OFF-entry edge
* that the host timing gives.
Vwindow off_entry_window 0 pulse(0 0 {t_off_entry-5n} 0.25n 0.25n 0.25n 1n 250)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran t_enable  when v(en_pin)=0.8 rise=1
.meas tran t_done    when v(done)=0.8 rise=1
.meas tran readout_us param='(t_done-t_enable)*1e6'
.meas tran vdd_v param='vdd'

.meas tran t_vvdd10  when v(xcore.vvdd)='0.1*vdd' rise=1
.meas tran t_vvdd90  when v(xcore.vvdd)='0.9*vdd' rise=1
.meas tran ramp_us   param='(t_vvdd90-t_vvdd10)/0.8*1e6'

.meas tran vvdd_fullon find v(xcore.vvdd) when v(fullon)=0.8 rise=1
.meas tran vvdd_fullon_pct param='vvdd_fullon/vdd*100'

* VVDD through ARM, RAMP, the read and the return to OFF at DONE
.meas tran vvdd_min min v(xcore.vvdd) from=0.3u to=9.1u
.meas tran vvdd_max max v(xcore.vvdd) from=0.3u to=9.1u
.meas tran vvdd_low_margin_mv  param='(vvdd_min+0.1)*1000'

* OFF entry at DONE: the purge raises the word lines once the strong clamp
* holds VVDD. PD rises one cycle after the last row is taken, at 7.575 us.
.meas tran t_off   when v(pd)='vdd/2' rise=1 td=7u
.meas tran t_purge when v(xcore.wl0)='vdd/2' rise=1 td=7u
.meas tran purge_delay_ns param='(t_purge-t_off)*1e9'

* VVDD held at VSS through ARM, before START (ARM from 0.625 to 0.825 us)
.meas tran vvdd_arm max v(xcore.vvdd) from=0.6u to=0.82u
.meas tran vvdd_arm_margin_mv param='100-vvdd_arm*1000'
.meas tran vvdd_high_margin_mv param='(vdd+0.1-vvdd_max)*1000'

.end
