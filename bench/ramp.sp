ramp: power-up of the array at the fastest ramp code
* ============================================================================
* ramp.sp  Array power-up at k = 0
* ============================================================================

.param vdd=1.8
.param code=0
.param t_arm=0.5u t_start=0.7u t_full='t_start+(5*(code+1)+4)*50n'
.include $ROOT/bench/powerup.inc
.include $ROOT/bench/host.inc
.include $ROOT/bench/ramp_controls.inc
.include $ROOT/bench/split_probes.inc

.save v(vg) v(target) v(fullon)
* KLU: the default solver's figures, and the extracted array's coupled nets
* solved several times faster (design failures list).
.option klu
.tran 0.5n 1.45u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran vdd_v param='vdd'
.meas tran t_vvdd10 when v(vvdd)='0.1*vdd' rise=1
.meas tran t_vvdd90 when v(vvdd)='0.9*vdd' rise=1
.meas tran ramp_us  param='(t_vvdd90-t_vvdd10)/0.8*1e6'
.meas tran vvdd_fullon find v(vvdd) when v(fullon)='vdd/2' rise=1
.meas tran vvdd_fullon_pct param='vvdd_fullon/vdd*100'
.meas tran vvdd_min min v(vvdd) from=0.4u to=1.45u
.meas tran vvdd_low_margin_mv param='(vvdd_min+0.1)*1000'

* preset at the end of ARM
.meas tran vg_arm     find v(vg)     at=0.698u
.meas tran target_arm find v(target) at=0.698u
.meas tran preset_error_mv param='(vg_arm-target_arm)*1000'
.meas tran vg_late_max max v(vg) from=0.668u to=0.698u
.meas tran vg_late_min min v(vg) from=0.668u to=0.698u
.meas tran preset_drift_mv param='(vg_late_max-vg_late_min)*1000'

* VVDD through FULLON, while the unused segments join
.meas tran fullon_min min v(vvdd) from=1.15u to=1.45u
.meas tran fullon_max max v(vvdd) from=1.15u to=1.45u
.meas tran fullon_low_margin_mv  param='(fullon_min+0.1)*1000'
.meas tran fullon_high_margin_mv param='(vdd+0.1-fullon_max)*1000'

.end
