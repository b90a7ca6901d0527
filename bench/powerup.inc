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
Xheader vdd 0 vg vvdd t0 t1 t2 t3 fullon pd clamp header
Cvvdd   vvdd  0 60f
Cvg     vg    0 15f
Ciramp  iramp 0 10f
Ciref   iref  0 20f

.include $ROOT/bench/host.inc
.include $ROOT/bench/ramp_controls.inc
