* ============================================================================
* powerup.inc  Array, header, ramp driver and bias for one power-up
* ============================================================================
* The array comes first, so its cells draw the same mismatch as in the core.
* Word and bit lines are held at VSS, as in the ramp. Wire loads are the
* core's estimates.

Xarray  vvdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array
Xbias   vdd 0 iref pd iramp ramp_bias
Xdriver vdd 0 pd preset start vg iramp ramp_driver
Xheader vdd 0 vg vvdd t0 t1 t2 t3 fullon pd clamp sg header
Cvvdd   vvdd  0 60f
Cvg     vg    0 15f
Ciramp  iramp 0 10f
Ciref   iref  0 20f

* preset target
* Where the k + 1 selected units together carry I_R: 16 header units
* diode-connected, each at I_R / (k + 1). Placed after the macro's devices,
* so their mismatch draws do not move the array's.
Xtarget0  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget1  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget2  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget3  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget4  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget5  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget6  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget7  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget8  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget9  target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget10 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget11 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget12 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget13 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget14 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtarget15 target target vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Itarget   target 0 {16u/(code+1)}
