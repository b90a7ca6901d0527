ramp: power-up of the array at the fastest ramp code
* ============================================================================
* ramp.sp  Array power-up at k = 0
* ============================================================================

.param vdd=1.8
.param code=0
.param t_arm=0.5u t_start=0.7u t_full='t_start+(5*(code+1)+4)*50n'
.include $ROOT/bench/powerup.inc

.tran 0.5n 1.4u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran t_vvdd10 when v(vvdd)='0.1*vdd' rise=1
.meas tran t_vvdd90 when v(vvdd)='0.9*vdd' rise=1
.meas tran ramp_us  param='(t_vvdd90-t_vvdd10)/0.8*1e6'
.meas tran vvdd_fullon find v(vvdd) when v(fullon)='vdd/2' rise=1
.meas tran vvdd_fullon_pct param='vvdd_fullon/vdd*100'
.meas tran vvdd_min min v(vvdd) from=0.4u to=1.4u
.meas tran vvdd_low_margin_mv param='(vvdd_min+0.1)*1000'

.end
