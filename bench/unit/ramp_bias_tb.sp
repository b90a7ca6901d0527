ramp_bias unit testbench
* ============================================================================
* ramp_bias_tb.sp  Unit testbench of the ramp bias
* ============================================================================
* The corner is set by the three lines below. For ss_cold use ss, 1.62 and
* -40, for ff_hot use ff, 1.98 and 85.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include /work/main/spice/ramp_bias.spice

* Gear integration is used because the trapezoidal rule leaves a 2 % ringing
* on the current of the source that holds IRAMP, which spoils the wake time.
.option method=gear

* ----------------------------------------------------------------------------
* Supply and host reference
* ----------------------------------------------------------------------------
VDD    vdd   0    {vsupply}
IHOST  0     iref dc 1u
RHOST  iref  0    100meg
CHOST  iref  0    1p

* ----------------------------------------------------------------------------
* Power-down and output load
* ----------------------------------------------------------------------------
* The DC value holds PD low for the operating point and the compliance sweep.
* The transient starts in OFF and releases PD at 2 us.
VPD    pd    0    dc 0 pwl(0 {vsupply} 2u {vsupply} 2.0002u 0)
VRAMP  iramp 0    dc 0.7

XDUT   vdd 0 iref pd iramp ramp_bias

.save v(iref) i(VDD) i(VRAMP)

.control
set wr_singlescale

* operating point, PD low
op
let iref_pin_v = v(iref)
let iref_in_ua = (1u - v(iref)/100meg)*1e6
let ivdd_on_ua = -i(VDD)*1e6

* compliance sweep
dc VRAMP 0 1.5 0.01
let ir = -i(VRAMP)
let i03 = -1
let i07 = -1
let i10 = -1
let i12 = -1
meas dc i03 find ir at=0.3
meas dc i07 find ir at=0.7
meas dc i10 find ir at=1.0
meas dc i12 find ir at=1.2
if i03 < 0 or i07 < 0 or i10 < 0 or i12 < 0
  echo "ERROR compliance measurement failed"
end
let iramp_ua_03  = i03*1e6
let iramp_ua_07  = i07*1e6
let iramp_ua_12  = i12*1e6
let compliance03 = i03/i10
let move_pct     = 100*(i12 - i03)/i07
let mirror_ratio = iramp_ua_07/op1.iref_in_ua

* wake-up and power-down current
tran 0.2n 3u
let ir   = -i(VRAMP)
let ivdd = -i(VDD)
let ifinal   = -1
let ivdd_off = -1
let tlast    = -1
meas tran ifinal     avg ir      from=2.9u to=3u
meas tran ivdd_off   avg ivdd    from=1.5u to=1.99u
meas tran iramp_off  avg ir      from=1.5u to=1.99u
meas tran iref_off_v avg v(iref) from=1.5u to=1.99u
let err = abs(ir - ifinal)/ifinal
meas tran tlast when err=0.02 cross=last
if ifinal < 0 or ivdd_off < 0 or tlast < 0
  echo "ERROR transient measurement failed"
end
let wake_ns     = (tlast - 2.0001u)*1e9
let ivdd_pd_na  = ivdd_off*1e9
let iramp_pd_na = iramp_off*1e9

echo "RESULT iref_pin_v   $&op1.iref_pin_v V"
echo "RESULT iref_off_v   $&iref_off_v V"
echo "RESULT iramp_ua_03  $&dc1.iramp_ua_03 uA"
echo "RESULT iramp_ua_07  $&dc1.iramp_ua_07 uA"
echo "RESULT iramp_ua_12  $&dc1.iramp_ua_12 uA"
echo "RESULT mirror_ratio $&dc1.mirror_ratio (IRAMP at 0.7 V over pin current)"
echo "RESULT compliance03 $&dc1.compliance03 (0.3 V over 1.0 V)"
echo "RESULT move_pct     $&dc1.move_pct % (0.3 V to 1.2 V)"
echo "RESULT wake_ns      $&wake_ns ns to 2 %"
echo "RESULT ivdd_on_ua   $&op1.ivdd_on_ua uA (PD low)"
echo "RESULT ivdd_pd_na   $&ivdd_pd_na nA (PD high)"
echo "RESULT iramp_pd_na  $&iramp_pd_na nA (PD high)"
.endc

.end
