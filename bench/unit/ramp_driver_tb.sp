ramp_driver_tb: preset, ramp and power-down of the ramp driver in the power-up chain
* ============================================================================
* ramp_driver_tb.sp  Ramp driver in the whole power-up chain
* ============================================================================
* Run by the hand runner, which adds the models, the blocks and the kit's
* cells: python3 tools/run_bench.py bench/unit/ramp_driver_tb.sp --corner tt

.param vdd     = 1.8
.param code    = 0
.param below   = 0
.param cycle   = 50n
.param t_arm   = 0.5u
.param t_start = {t_arm + 4*cycle}
.param t_full  = {t_start + (5*(code + 1) + 4)*cycle}
.param t_off   = {t_full + 8*cycle}
.param t_stop  = {t_off + 8*cycle}
.param t_kick  = {t_arm + 120n}
.option interp

* ----------------------------------------------------------------------------
* Power-up chain
* ----------------------------------------------------------------------------
.include $ROOT/bench/powerup.inc
.include $ROOT/bench/host.inc
.include $ROOT/bench/ramp_controls.inc

* ----------------------------------------------------------------------------
* Targets
* ----------------------------------------------------------------------------
* Header units fed by an ideal 1 uA, placed after the macro so that the
* array draws the same mismatch as in the other power-up benches. The chain
* has a target of its own (target), the level of the code's k + 1 units.
.include $ROOT/bench/unit/ramp_driver_tb_target.inc

* ----------------------------------------------------------------------------
* Start from below
* ----------------------------------------------------------------------------
* With below = 1 the switch holds VG 0.3 V under the 16-unit target for the
* first 20 ns of ARM.
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Bhold   vg_hold 0 v = v(target16) - 0.3
Vhold   hold_on 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {below} {t_arm + 20n} {below} {t_arm + 20.1n} 0)
Shold   vg vg_hold hold_on 0 holdswitch

* Then a charge of (k + 1) x 2 fC is put on VG 120 ns into ARM, to show
* how the preset loop recovers from a small step.
Ikick   0 vg pwl(0 0 {t_kick} 0 {t_kick + 0.1n} {below*(code + 1)*2u} {t_kick + 1n} {below*(code + 1)*2u} {t_kick + 1.1n} 0)

* ----------------------------------------------------------------------------
* Power-down copies
* ----------------------------------------------------------------------------
* A driver and a bias on supplies of their own, held in power-down with IREF
* fed, so their own currents can be read.
Vdrv_pd   vdd_drv_pd  0 {vdd}
Vbias_pd  vdd_bias_pd 0 {vdd}
Vctl_pd   pd_pd       0 {vdd}
Xbias_pd  vdd_bias_pd 0 iref_pd pd_pd iramp_pd ramp_bias
Xdrv_pd   vdd_drv_pd  0 pd_pd 0 0 vg_pd iramp_pd ramp_driver
Cvg_pd    vg_pd    0 15f
Ciramp_pd iramp_pd 0 10f
Iref_pd   0 iref_pd 1u
Rref_pd   iref_pd  0 100meg
Cref_pd   iref_pd  0 1p

* times for the control script
.csparam vdd_v    = {vdd}
.csparam edge_s   = {edge}
.csparam arm_s    = {t_arm}
.csparam start_s  = {t_start}
.csparam full_s   = {t_full}
.csparam off_s    = {t_off}
.csparam stop_s   = {t_stop}
.csparam kick_s   = {t_kick}

.control

* ----------------------------------------------------------------------------
* Power-ups from above at k = 0 and 15, then ARM alone from below
* ----------------------------------------------------------------------------
foreach from 0 1
  foreach k 0 15
    alterparam code=$k
    alterparam below=$from
    reset
    let arm_edge   = arm_s + edge_s
    let arm_hold   = arm_s + 20e-9
    let arm_end    = start_s - 1e-9
    let start_edge = start_s + edge_s
    let start_10ns = start_s + 10e-9
    let start_20ns = start_s + 20e-9
    let full_edge  = full_s + edge_s
    let off_edge   = off_s + edge_s

    * OFF entry after the read: PD and CLAMP rise as FULLON falls
    alter @vpd_s[pwl] = [ 0 $&vdd_v $&arm_s $&vdd_v $&arm_edge 0 $&off_s 0 $&off_edge $&vdd_v ]
    alter @vclamp_s[pwl] = [ 0 $&vdd_v $&start_s $&vdd_v $&start_edge 0 $&off_s 0 $&off_edge $&vdd_v ]
    alter @vfullon_s[pwl] = [ 0 0 $&full_s 0 $&full_edge $&vdd_v $&off_s $&vdd_v $&off_edge 0 ]

    save v(vvdd) v(vg) v(iramp) v(xdriver.rep) v(target) v(target16) v(target1) i(vdrv_pd) i(vbias_pd)
    if $from eq 0
      foreach row 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
        foreach col 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
          save v(xarray.xr{$row}c{$col}_q) v(xarray.xr{$row}c{$col}_qb)
        end
      end
      tran 1n $&stop_s
    else
      tran 1n $&start_20ns
    end

    echo
    echo ==== k = $k, from below = $from

    * preset against the targets at the end of ARM
    let vg_arm = -1
    let target16_arm = -1
    let target1_arm = -1
    let target_code_arm = -1
    let rep_arm = -1
    meas tran vg_arm find v(vg) at=$&arm_end
    meas tran rep_arm find v(xdriver.rep) at=$&arm_end
    meas tran target_code_arm find v(target) at=$&arm_end
    meas tran target16_arm find v(target16) at=$&arm_end
    meas tran target1_arm find v(target1) at=$&arm_end
    let vg_over_target16_mv = (vg_arm - target16_arm)*1000
    let vg_over_target1_mv = (vg_arm - target1_arm)*1000
    let vg_over_code_target_mv = (vg_arm - target_code_arm)*1000
    let vg_over_rep_mv = (vg_arm - rep_arm)*1000
    if vg_arm lt 0 or rep_arm lt 0 or target16_arm lt 0 or target1_arm lt 0 or target_code_arm lt 0
      echo ERROR a preset measurement failed
    end
    print vg_arm rep_arm target16_arm target1_arm target_code_arm vg_over_target16_mv vg_over_target1_mv vg_over_code_target_mv vg_over_rep_mv

    * settling: the farthest excursion past the end value, and the last
    * time VG was 10 mV or more from the target
    let vg_low = -1
    let vg_high = -1
    meas tran vg_low min v(vg) from=$&arm_s to=$&arm_end
    meas tran vg_high max v(vg) from=$&arm_hold to=$&arm_end
    if vg_low lt 0 or vg_high lt 0
      echo ERROR a settling measurement failed
    end
    let past_end_mv = 1000*(vg_arm - vg_low)
    if $from eq 1
      let past_end_mv = 1000*(vg_high - vg_arm)
    end
    print past_end_mv
    let t_within = -1
    let settle_error = abs(v(vg) - target16_arm)
    meas tran t_within when settle_error=0.01 cross=last from=$&arm_s to=$&arm_end
    if t_within lt 0
      echo ERROR VG never came within 10 mV of the target
    end
    let within_10mv_ns = (t_within - arm_s)*1e9
    print within_10mv_ns

    if $from eq 1
      * recovery from the kick
      let kick_before = kick_s - 1e-9
      let kick_end = kick_s + 60e-9
      let kick_late = kick_s + 2e-9
      let vg_kick0 = -1
      let vg_kick_peak = -1
      let vg_kick_low = -1
      meas tran vg_kick0 find v(vg) at=$&kick_before
      meas tran vg_kick_peak max v(vg) from=$&kick_s to=$&kick_end
      meas tran vg_kick_low min v(vg) from=$&kick_late to=$&kick_end
      let t_kick_recovered = -1
      let kick_recovery_level = vg_kick0 + 0.1*(vg_kick_peak - vg_kick0)
      meas tran t_kick_recovered when v(vg)=$&kick_recovery_level fall=1 from=$&kick_s
      if vg_kick0 lt 0 or vg_kick_peak lt 0 or vg_kick_low lt 0 or t_kick_recovered lt 0
        echo ERROR a kick measurement failed
      end
      let kick_mv = (vg_kick_peak - vg_kick0)*1000
      let kick_undershoot_pct = 100*(vg_kick0 - vg_kick_low)/(vg_kick_peak - vg_kick0)
      let kick_recovery_ns = (t_kick_recovered - kick_s)*1e9
      print kick_mv kick_undershoot_pct kick_recovery_ns
    end

    let vvdd_arm_max = -1
    let vvdd_arm_min = 1
    meas tran vvdd_arm_max max v(vvdd) from=$&arm_s to=$&start_s
    meas tran vvdd_arm_min min v(vvdd) from=$&arm_s to=$&start_s
    if vvdd_arm_max lt 0 or vvdd_arm_min gt 0.5
      echo ERROR a VVDD measurement in ARM failed
    end
    let vvdd_arm_max_mv = vvdd_arm_max*1000
    let vvdd_arm_min_mv = vvdd_arm_min*1000
    print vvdd_arm_max_mv vvdd_arm_min_mv

    if $from eq 0
      * ramp time and the step at START
      let t10 = -1
      let t90 = -1
      meas tran t10 when v(vvdd)=$&vdd_v*0.1 rise=1 from=$&start_s
      meas tran t90 when v(vvdd)=$&vdd_v*0.9 rise=1 from=$&start_s
      let vvdd_start = -1
      let vvdd_20ns = -1
      meas tran vvdd_start find v(vvdd) at=$&start_s
      meas tran vvdd_20ns find v(vvdd) at=$&start_20ns
      if t10 lt 0 or t90 lt 0 or vvdd_20ns lt -0.5
        echo ERROR a ramp measurement failed
      end
      let ramp_us = (t90 - t10)/0.8*1e6
      let slope_v_per_us = 0.8*vdd_v/(t90 - t10)/1e6
      let vvdd_start_mv = vvdd_start*1000
      let vvdd_20ns_mv = vvdd_20ns*1000
      let slope_20ns_mv = slope_v_per_us*20e-3*1000
      print ramp_us slope_v_per_us vvdd_start_mv vvdd_20ns_mv slope_20ns_mv

      * slope where the cells split, from the first to the 128th cell
      let split = vector(256)
      let index = 0
      foreach row 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
        foreach col 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
          let part = abs(v(xarray.xr{$row}c{$col}_q) - v(xarray.xr{$row}c{$col}_qb))
          let t_part = -1
          meas tran t_part when part=0.02 rise=1 from=$&start_s
          let split[index] = t_part
          let index = index + 1
        end
      end
      let cells_unsplit = 256*mean(split lt 0)
      let split = split + 1*(split lt 0)
      let t_first = vecmin(split)
      let low = t_first
      let high = vecmax(split)
      let step = 0
      while step lt 60
        let middle = (low + high)/2
        if 256*mean(split le middle) ge 128
          let high = middle
        else
          let low = middle
        end
        let step = step + 1
      end
      let t_median = high
      let vvdd_first = -1
      let vvdd_median = -1
      meas tran vvdd_first find v(vvdd) at=$&t_first
      meas tran vvdd_median find v(vvdd) at=$&t_median
      if vvdd_first lt 0 or vvdd_median lt 0 or t_median le t_first
        echo ERROR the split measurement failed
      end
      let split_first_ns = (t_first - start_s)*1e9
      let split_median_ns = (t_median - start_s)*1e9
      let split_slope_ratio = (vvdd_median - vvdd_first)/(t_median - t_first)/(slope_v_per_us*1e6)
      print cells_unsplit split_first_ns split_median_ns vvdd_first vvdd_median split_slope_ratio

      * VVDD through ARM, RAMP, FULLON and the return to OFF
      let vvdd_min = 1
      let vvdd_max = -1
      let vvdd_end = -1
      meas tran vvdd_min min v(vvdd) from=$&arm_s to=$&stop_s
      meas tran vvdd_max max v(vvdd) from=$&arm_s to=$&stop_s
      meas tran vvdd_end find v(vvdd) at=$&stop_s
      if vvdd_min gt 0.5 or vvdd_max lt 0 or vvdd_end lt -0.5
        echo ERROR a VVDD measurement failed
      end
      let vvdd_min_mv = vvdd_min*1000
      let vvdd_over_vdd_mv = (vvdd_max - vdd_v)*1000
      print vvdd_min_mv vvdd_over_vdd_mv vvdd_end

      * IRAMP compliance during the ramp
      let iramp_min = -1
      meas tran iramp_min min v(iramp) from=$&start_10ns to=$&full_s
      if iramp_min lt 0
        echo ERROR the IRAMP measurement failed
      end
      print iramp_min

      * power-down copies, in OFF from the start
      let idrv_pd = 1
      let ibias_pd = 1
      meas tran idrv_pd avg i(vdrv_pd) from=0.3u to=0.5u
      meas tran ibias_pd avg i(vbias_pd) from=0.3u to=0.5u
      if idrv_pd gt 0 or ibias_pd gt 0
        echo ERROR a power-down measurement failed
      end
      let driver_pd_na = -idrv_pd*1e9
      let bias_pd_na = -ibias_pd*1e9
      let together_pd_na = driver_pd_na + bias_pd_na
      print driver_pd_na bias_pd_na together_pd_na
    end
    destroy all
  end
end
quit
.endc

.end
