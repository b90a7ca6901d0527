abort: EN falls in the middle of the slowest ramp
* ============================================================================
* abort.sp  Power-down from the middle of RAMP, RTL sequencer
* ============================================================================
* The array and ramp blocks of the power-up benches under the RTL sequencer.
* EN falls halfway through RAMP at k = 15 with the clock still running, so
* the asynchronous return to OFF meets the header half on and the full
* Miller charge on its gates. The sense outputs into the sequencer are held
* low because the read path is not placed.

.param vdd=1.8
.include $ROOT/bench/powerup.inc

.include $ROOT/bench/host.inc
.include $ROOT/bench/host_drivers.inc
.include $ROOT/bench/sequencer_rtl.inc

* ----------------------------------------------------------------------------
* Host stimulus
* ----------------------------------------------------------------------------
* START about 7 cycles after EN rises at 1.3 us, FULLON 84 cycles later.
.param en_rise=1.3u en_fall=3.75u
.param code=15 recode=15 t_recode=3u votes=0
.include $ROOT/bench/stimulus.inc

Rd0  d0  0 10k
Rd1  d1  0 10k
Rd2  d2  0 10k
Rd3  d3  0 10k
Rd4  d4  0 10k
Rd5  d5  0 10k
Rd6  d6  0 10k
Rd7  d7  0 10k
Rd8  d8  0 10k
Rd9  d9  0 10k
Rd10 d10 0 10k
Rd11 d11 0 10k
Rd12 d12 0 10k
Rd13 d13 0 10k
Rd14 d14 0 10k
Rd15 d15 0 10k

.save v(vvdd) v(en_pin) v(start) v(pd)
* KLU: the default solver's figures, and the extracted array's coupled nets
* solved several times faster (design failures list).
.option klu
.tran 5n 4.35u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran vdd_v param='vdd'
.meas tran t_abort when v(en_pin)='vdd/2' fall=1
.meas tran vvdd_abort_v find v(vvdd) when v(en_pin)='vdd/2' fall=1
.meas tran t_back when v(vvdd)=0.1 fall=1 td=3.7u
.meas tran vvdd_off_ns param='(t_back-t_abort)*1e9'
.meas tran abort_min min v(vvdd) from=3.7u to=4.35u
.meas tran abort_max max v(vvdd) from=3.7u to=4.35u
.meas tran abort_low_margin_mv  param='(abort_min+0.1)*1000'
.meas tran abort_high_margin_mv param='(vdd+0.1-abort_max)*1000'

.end
