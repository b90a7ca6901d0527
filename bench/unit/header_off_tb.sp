header_off_tb header OFF entry from fully on and from mid-RAMP, ARM hold
* ============================================================================
* header_off_tb.sp  Unit testbench of the header OFF entry
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.include /work/main/spice/header.spice

.option klu
.csparam vdd_v  = {vdd}
.csparam edge_s = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The controls come from sources of their own, so i(vhead) is the header
* alone.
VHEAD    VDD  0 {vdd}
VSS      VSS  0 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Each control comes through 1 kohm. The waveforms are set per run below.
VPD_S      pd_s     0 pwl(0 0 1 0)
VCLAMP_S   clamp_s  0 pwl(0 0 1 0)
VFULLON_S  fullon_s 0 pwl(0 0 1 0)
VT_S       t_s      0 pwl(0 0 1 0)
RPD        pd_s     PD     1k
RCLAMP     clamp_s  CLAMP  1k
RFULLON    fullon_s FULLON 1k
RT0        t_s      T0     1k
RT1        t_s      T1     1k
RT2        t_s      T2     1k
RT3        t_s      T3     1k

* ----------------------------------------------------------------------------
* Ramp driver stand-in
* ----------------------------------------------------------------------------
* Before OFF, VG is driven from vg_s through 100 kohm, and in ARM the preset
* drives it from pre_s through 1 kohm. Both let go in OFF, where the header's
* own pull-up holds VG. In RAMP 1 uA discharges VG.
.model drive sw vt=0.9 vh=0.1 ron=1 roff=1e12
VVG_S      vg_s     0 0
VVG_ON     vg_on    0 pwl(0 0 1 0)
RVG        vg_s     vg_r   100k
SVG        vg_r     VG     vg_on 0 drive
VPRE_S     pre_s    0 pwl(0 0 1 0)
VPRE_ON    pre_on   0 pwl(0 0 1 0)
RPRE       pre_s    pre_r  1k
SPRE       pre_r    VG     pre_on 0 drive
IRAMP      VG       0      pwl(0 0 1 0)
* driver load on VG, mostly its lvt input pair
CVG        VG       0      100f

* ----------------------------------------------------------------------------
* Device under test and array load
* ----------------------------------------------------------------------------
XHEADER  VDD VSS VG VVDD T0 T1 T2 T3 FULLON PD CLAMP SG header
CWIRE    VVDD 0 60f
CARRAY   VVDD 0 0.5p
RARRAY   VVDD 0 20k

.save v(vvdd) v(vg) i(vhead)

.control

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* run 0  fully on, T = 1111, OFF entry as FULLON falls
* run 1  fully on, T = 0000
* run 2  ARM, RAMP at T = 1111, OFF entry when VVDD is at VDD/2
foreach run 0 1 2
  let code_v = vdd_v
  if $run eq 1
    let code_v = 0
  end
  alter @vt_s[pwl] = [ 0 $&code_v 1 $&code_v ]

  if $run lt 2
    let t_off = 100e-9
    let t_stop = t_off + 1.3e-6
    let off_edge = t_off + edge_s
    alter @vpd_s[pwl] = [ 0 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @vclamp_s[pwl] = [ 0 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @vfullon_s[pwl] = [ 0 $&vdd_v $&t_off $&vdd_v $&off_edge 0 ]
    alter @vvg_on[pwl] = [ 0 $&vdd_v $&t_off $&vdd_v $&off_edge 0 ]
    alter @vpre_s[pwl] = [ 0 0 1 0 ]
    alter @vpre_on[pwl] = [ 0 0 1 0 ]
    alter @iramp[pwl] = [ 0 0 1 0 ]
    tran 0.1n $&t_stop 0 1n
  else
    let t_arm = 100e-9
    let t_start = t_arm + 4*50e-9
    let arm_edge = t_arm + edge_s
    let preset_end = t_arm + 20e-9
    let start_edge = t_start + edge_s
    alter @vfullon_s[pwl] = [ 0 0 1 0 ]
    alter @vvg_on[pwl] = [ 0 0 1 0 ]
    alter @vpre_s[pwl] = [ 0 $&vdd_v $&t_arm $&vdd_v $&preset_end 0.9 ]
    alter @vpre_on[pwl] = [ 0 0 $&t_arm 0 $&arm_edge $&vdd_v $&t_start $&vdd_v $&start_edge 0 ]

    * first pass finds where VVDD crosses VDD/2
    let t_off = t_start + 6e-6
    let t_stop = t_off
    let off_edge = t_off + edge_s
    alter @vpd_s[pwl] = [ 0 $&vdd_v $&t_arm $&vdd_v $&arm_edge 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @vclamp_s[pwl] = [ 0 $&vdd_v $&t_start $&vdd_v $&start_edge 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @iramp[pwl] = [ 0 0 $&t_start 0 $&start_edge 1e-6 $&t_off 1e-6 $&off_edge 0 ]
    tran 0.1n $&t_stop 0 1n
    let t_half = -1
    let half = vdd_v/2
    meas tran t_half when v(vvdd)=$&half rise=1 from=$&t_start
    if t_half lt 0
      echo ERROR VVDD never reached VDD/2 in RAMP
      quit
    end
    * meas results go with the plot, so keep the time in a variable
    set t_half_s = "$&t_half"
    destroy all

    let t_off = $t_half_s
    let t_stop = t_off + 0.4e-6
    let off_edge = t_off + edge_s
    alter @vpd_s[pwl] = [ 0 $&vdd_v $&t_arm $&vdd_v $&arm_edge 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @vclamp_s[pwl] = [ 0 $&vdd_v $&t_start $&vdd_v $&start_edge 0 $&t_off 0 $&off_edge $&vdd_v ]
    alter @iramp[pwl] = [ 0 0 $&t_start 0 $&start_edge 1e-6 $&t_off 1e-6 $&off_edge 0 ]
    tran 0.1n $&t_stop 0 1n
  end
  echo
  echo ==== run $run

  * OFF entry
  let t_window = t_off + 200e-9
  let ihead = -i(vhead)
  let ipeak = -1
  let vvdd_min = 1
  let vvdd_max = -1
  let vvdd_off = -1
  let vg_off = -1
  let t_back = -1
  let q_off = -1
  meas tran ipeak max ihead from=$&t_off to=$&t_window
  meas tran vvdd_min min v(vvdd) from=$&t_off to=$&t_stop
  meas tran vvdd_max max v(vvdd) from=$&t_off to=$&t_stop
  meas tran vvdd_off find v(vvdd) at=$&t_off
  meas tran vg_off find v(vg) at=$&t_off
  meas tran t_back when v(vvdd)=0.1 cross=last from=$&t_off to=$&t_stop
  meas tran q_off integ ihead from=$&t_off to=$&t_window
  if ipeak lt 0 or vvdd_min gt 0.5 or vvdd_max lt 0 or vvdd_off lt 0 or vg_off lt 0 or t_back lt 0 or q_off lt 0
    echo ERROR an OFF entry measurement failed
  end
  let ipeak_ma = ipeak*1e3
  let back_ns = (t_back - t_off)*1e9
  let e_off_pj = q_off*vdd_v*1e12
  print vvdd_off vg_off ipeak_ma vvdd_min vvdd_max back_ns e_off_pj

  if $run lt 2
    * power-down current once the gates have settled
    let leak_from = t_off + 1.0e-6
    let ileak = -1
    meas tran ileak avg ihead from=$&leak_from to=$&t_stop
    if ileak lt -1e-6
      echo ERROR the power-down measurement failed
    end
    let leak_na = ileak*1e9
    print leak_na
  else
    * ARM hold against the preset step
    let arm_max = -1
    let arm_min = 1
    meas tran arm_max max v(vvdd) from=$&t_arm to=$&t_start
    meas tran arm_min min v(vvdd) from=$&t_arm to=$&t_start
    if arm_max lt -0.5 or arm_min gt 0.5
      echo ERROR an ARM measurement failed
    end
    let arm_max_mv = arm_max*1000
    let arm_min_mv = arm_min*1000
    print arm_max_mv arm_min_mv
  end
  destroy all
end
quit
.endc

.end
