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

.param vdd=1.8
.param iload0=22u iload15=1.4u
.include $ROOT/bench/header_split.inc

Vpd     pd     0 0
Vpreset preset 0 0
Vstart  start  0 {vdd}
Vfullon fullon 0 0
Vclamp  clamp  0 0
Vlow    tlow   0 0
Vhigh   thigh  0 {vdd}
Vdd     vdd    0 {vdd}

* ----------------------------------------------------------------------------
* Loop at k = 0
* ----------------------------------------------------------------------------
Xarray0  vvdd0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array
Xbias0   vdd 0 iref0 pd iramp0 ramp_bias
Xdriver0 vdd 0 pd preset start vg0 iramp0 ramp_driver
Xheader0 vdd 0 vg0 gate0 vvdd0 tlow tlow tlow tlow fullon pd clamp header_split0
Cvvdd0   vvdd0  0 60f
Cvg0     vg0    0 15f
Ciramp0  iramp0 0 10f
Iref0    0 iref0 1u
Rref0    iref0 0 100meg
Cref0    iref0 0 1p

* break: the injection drives the PMOS gates from the capacitor side
Vbreak0  gate0 vg0 dc 0 ac 1

* frozen ramp: VVDD and VG held through inductors that open above a few Hz,
* VG by a servo that sets the header current to the load
Lvg0     vg0   vgbias0 1e9
Hvg0     vgbias0 vgstart0 Vhold0 1e7
Vvg0     vgstart0 0 dc 1.0
Lhold0   vvdd0 vhold0 1e9
Vhold0   vhold0 0 dc {vdd/2}
Iload0   vvdd0 0 dc {iload0}

* ----------------------------------------------------------------------------
* Loop at k = 15
* ----------------------------------------------------------------------------
Xarray15  vvdd15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array
Xbias15   vdd 0 iref15 pd iramp15 ramp_bias
Xdriver15 vdd 0 pd preset start vg15 iramp15 ramp_driver
Xheader15 vdd 0 vg15 gate15 vvdd15 thigh thigh thigh thigh fullon pd clamp header_split15
Cvvdd15   vvdd15  0 60f
Cvg15     vg15    0 15f
Ciramp15  iramp15 0 10f
Iref15    0 iref15 1u
Rref15    iref15 0 100meg
Cref15    iref15 0 1p

* break: the injection drives the PMOS gates from the capacitor side
Vbreak15  gate15 vg15 dc 0 ac 1

* frozen ramp: VVDD and VG held through inductors that open above a few Hz,
* VG by a servo that sets the header current to the load
Lvg15     vg15   vgbias15 1e9
Hvg15     vgbias15 vgstart15 Vhold15 1e7
Vvg15     vgstart15 0 dc 1.0
Lhold15   vvdd15 vhold15 1e9
Vhold15   vhold15 0 dc {vdd/2}
Iload15   vvdd15 0 dc {iload15}

.control
op
ac dec 40 1k 1g
let phase_margin_deg = 1000

* worst margin over every unity crossing of either loop
foreach code 0 15
  let gain = db(-v(vg$code)/v(gate$code))
  let phase = 180/pi*cph(-v(vg$code)/v(gate$code))
  let index = 1
  while index < length(gain)
    if (gain[index - 1] ge 0 and gain[index] lt 0) or (gain[index - 1] lt 0 and gain[index] ge 0)
      let margin = 180 - abs(phase[index] - 360*floor((phase[index] + 180)/360))
      if margin lt phase_margin_deg
        let phase_margin_deg = margin
      end
      let crossing = real(frequency[index])
      echo crossing of the k = $code loop at $&crossing Hz, margin $&margin deg
    end
    let index = index + 1
  end
end

if phase_margin_deg lt 1000
  print phase_margin_deg
else
  echo no unity crossing was found, so no phase margin is printed
end
.endc

.end
