ramp_loop: loop gain of the header Miller loop at k = 0 and k = 15
* ============================================================================
* ramp_loop.sp  Miller loop gain of the ramp at both ends of the trim range
* ============================================================================
* The loop is opened between VG and the header's PMOS gates (a split copy of
* the header) at a frozen ramp point: VVDD at VDD/2 and VG where the header
* carries the ramp current. That current is the array's load at the nominal
* slope plus I_R through the Miller capacitors (2.9 pF at 7.2 V/us at k = 0,
* 0.8 pF at 0.45 V/us at k = 15). The switch resistance between VG and the
* gates of segments 1 to 4 is left out on the gate side.
*
* One array serves both loops, one after the other: a link of 1 mohm joins it
* to the loop under test and one of 1 Tohm to the other, so the deck holds
* the extracted array once (one copy takes about 2 GB). Its cells are held
* latched at DC (latched_cells.inc), as on a ramp, where they part long before
* VVDD reaches VDD/2: an inductor of 1e9 H from each QB to VSS, open above a
* few Hz like the holds below. Nodesets did not serve, because at ss_cold the
* loops need gmin stepping, which left the cells at their trip points.
*
* VG of the frozen point is found by the control section: a secant search on
* the DC source behind VG until the current that VHOLD gives or takes is
* under 0.1 % of the load, so the header carries the load and the array's own
* current. The search runs on the logarithm of the header's current (VHEAD)
* against the current that VVDD takes, which is near a straight line in VG
* from weak to moderate inversion. A current-controlled servo in the netlist did this
* before, but with latched cells its operating point took gmin stepping of
* eight minutes and more.

.param vdd=1.8
.param iload0=22u iload15=1.4u

* KLU: the loop deck at ss_cold, whose operating points take gmin stepping,
* ran in 2.5 minutes instead of 13.3 on the default solver
.option klu
.include $ROOT/bench/header_split.inc
.include $ROOT/bench/latched_cells.inc

Vpd     pd     0 0
Vpreset preset 0 0
Vstart  start  0 {vdd}
Vfullon fullon 0 0
Vclamp  clamp  0 0
Vlow    tlow   0 0
Vhigh   thigh  0 {vdd}
Vdd     vdd    0 {vdd}

* ----------------------------------------------------------------------------
* The array, linked to one loop at a time
* ----------------------------------------------------------------------------
Xarray  vvdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array
Rlink0  vvdda vvdd0  1m
Rlink15 vvdda vvdd15 1e12

* ----------------------------------------------------------------------------
* Loop at k = 0
* ----------------------------------------------------------------------------
Xbias0   vdd 0 iref0 pd iramp0 ramp_bias
Xdriver0 vdd 0 pd preset start vg0 iramp0 ramp_driver
Vhead0   vdd vddh0 0
Xheader0 vddh0 0 vg0 gate0 vvdd0 tlow tlow tlow tlow fullon pd clamp sg0 header_split0
Cvvdd0   vvdd0  0 60f
Cvg0     vg0    0 15f
Ciramp0  iramp0 0 10f
Iref0    0 iref0 1u
Rref0    iref0 0 100meg
Cref0    iref0 0 1p

* break: the injection drives the PMOS gates from the capacitor side
Vbreak0  gate0 vg0 dc 0 ac 1

* frozen ramp: VVDD and VG held through inductors that open above a few Hz;
* the control section sets Vvg0, from a start near the typical VSG
Lvg0     vg0   vgset0 1e9
Vvg0     vgset0 0 dc {vdd - 1.05}
Lhold0   vvdd0 vhold0 1e9
Vhold0   vhold0 0 dc {vdd/2}
Iload0   vvdd0 0 dc {iload0}

* ----------------------------------------------------------------------------
* Loop at k = 15
* ----------------------------------------------------------------------------
Xbias15   vdd 0 iref15 pd iramp15 ramp_bias
Xdriver15 vdd 0 pd preset start vg15 iramp15 ramp_driver
Vhead15   vdd vddh15 0
Xheader15 vddh15 0 vg15 gate15 vvdd15 thigh thigh thigh thigh fullon pd clamp sg15 header_split15
Cvvdd15   vvdd15  0 60f
Cvg15     vg15    0 15f
Ciramp15  iramp15 0 10f
Iref15    0 iref15 1u
Rref15    iref15 0 100meg
Cref15    iref15 0 1p

* break: the injection drives the PMOS gates from the capacitor side
Vbreak15  gate15 vg15 dc 0 ac 1

* frozen ramp: VVDD and VG held through inductors that open above a few Hz;
* the control section sets Vvg15, from a start near the typical VSG
Lvg15     vg15   vgset15 1e9
Vvg15     vgset15 0 dc {vdd - 0.6}
Lhold15   vvdd15 vhold15 1e9
Vhold15   vhold15 0 dc {vdd/2}
Iload15   vvdd15 0 dc {iload15}

.control
set margin = 1000
set missed = 0

foreach code 0 15
  * the array on the loop under test
  if $code eq 0
    alter rlink0 = 1m
    alter rlink15 = 1e12
  else
    alter rlink0 = 1e12
    alter rlink15 = 1m
  end

  * secant search of VG on ln(header current / current VVDD takes), at most
  * 12 operating points after the start, steps of at most 0.2 V
  op
  let vg_start = v(vgset$code)
  let vg_second = vg_start + 0.05
  set vg_old = "$&vg_start"
  let i_hold = i(vhold$code)
  let mismatch = ln(i(vhead$code)/(i(vhead$code) - i_hold))
  set g_old = "$&mismatch"
  set vg_now = "$&vg_second"
  set found = 0
  repeat 12
    alter vvg$code dc = $vg_now
    op
    let i_hold = i(vhold$code)
    if abs(i_hold) lt 1m*(i(vhead$code) - i_hold)
      set found = 1
      break
    end
    let mismatch = ln(i(vhead$code)/(i(vhead$code) - i_hold))
    let vg_now = $vg_now
    let slope = (mismatch - $g_old)/(vg_now - $vg_old)
    let vg_next = vg_now - mismatch/slope
    if vg_next gt vg_now + 0.2
      let vg_next = vg_now + 0.2
    end
    if vg_next lt vg_now - 0.2
      let vg_next = vg_now - 0.2
    end
    set vg_old = "$&vg_now"
    set g_old = "$&mismatch"
    set vg_now = "$&vg_next"
  end
  if $found eq 0
    echo the k = $code loop: no VG within 12 operating points after the start brought the VHOLD current under 0.1 % of the load
    set missed = 1
  end
  let q_cell = v(xarray.xr00c00_q)
  echo k = $code: VG $vg_now V, VHOLD current $&i_hold A, Q of cell r00c00 $&q_cell V

  ac dec 40 1k 1g
  let gain = db(-v(vg$code)/v(gate$code))
  let phase = 180/pi*cph(-v(vg$code)/v(gate$code))
  let worst = $margin
  let index = 1
  while index < length(gain)
    if (gain[index - 1] ge 0 and gain[index] lt 0) or (gain[index - 1] lt 0 and gain[index] ge 0)
      let margin_here = 180 - abs(phase[index] - 360*floor((phase[index] + 180)/360))
      if margin_here lt worst
        let worst = margin_here
      end
      let crossing = real(frequency[index])
      echo crossing of the k = $code loop at $&crossing Hz, margin $&margin_here deg
    end
    let index = index + 1
  end
  set margin = "$&worst"
end

* worst margin over every unity crossing of either loop
let phase_margin_deg = $margin
if $missed eq 1
  echo the frozen ramp point was not found, so no phase margin is printed
else
  if phase_margin_deg lt 1000
    print phase_margin_deg
  else
    echo no unity crossing was found, so no phase margin is printed
  end
end
.endc

.end
