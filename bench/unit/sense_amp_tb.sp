sense_amp unit testbench
* ============================================================================
* sense_amp_tb.sp  Unit testbench of the bit-line sense amplifier
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/sense_amp.spice

.temp 27
.param vdd  = 1.8
.param vlow = 'vdd-0.1'
.option method=gear

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The load buffer has its own supply, so i(vvdd) is the sense amplifier alone.
VVDD  VDD  0 'vdd'
VBUF  VDDB 0 'vdd'
VVSS  VSS  0 0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* One row read is precharge, word line, then SAE, 50 ns each. Precharge and
* power-down start on the same edge as SAE falls, as the sequencer does it.
*   decision 1  100 ns  INN to 0 V        D 0 -> 1, then power-down hold
*   decision 2  350 ns  INP to VDD-0.1 V  D 1 -> 0
*   decision 3  500 ns  INN to VDD-0.1 V  D 0 -> 1
*   decision 4  650 ns  INP to 0 V        D 1 -> 0
*   decision 5  800 ns  INP to VDD-0.1 V  D stays 0, then power-down hold
VSAE  SAE  0 PWL(0 0  100n 0  100.2n 'vdd'  150n 'vdd'  150.2n 0
+                     350n 0  350.2n 'vdd'  400n 'vdd'  400.2n 0
+                     500n 0  500.2n 'vdd'  550n 'vdd'  550.2n 0
+                     650n 0  650.2n 'vdd'  700n 'vdd'  700.2n 0
+                     800n 0  800.2n 'vdd'  850n 'vdd'  850.2n 0)

VBLP  BLPS 0 PWL(0 'vdd'  150n 'vdd'  150.2n 0  250n 0  250.2n 'vdd'
+                     300n 'vdd'  320n 'vlow'  400n 'vlow'  400.2n 'vdd'
+                     600n 'vdd'  620n 0  700n 0  700.2n 'vdd'
+                     750n 'vdd'  770n 'vlow'  850n 'vlow'  850.2n 0)
VBLN  BLNS 0 PWL(0 'vdd'  50n 'vdd'  70n 0  250n 0  250.2n 'vdd'
+                     450n 'vdd'  470n 'vlow'  550n 'vlow'  550.2n 'vdd'
+                     850n 'vdd'  850.2n 0)

* bit-line model
RBLP  BLPS INP 5k
CBLP  INP  VSS 20f
RBLN  BLNS INN 5k
CBLN  INN  VSS 20f

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
XSA   VDD VSS SAE INP INN D sense_amp
XLOAD D VSS VSS VDDB VDDB DBUF sky130_fd_sc_hd__buf_2
CWIRE D VSS 5f

* Start D low, so the first decision is a transition.
.ic v(d)=0 v(xsa.db)='vdd'

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(sae) v(inp) v(inn) v(d) i(vvdd) i(vsae)
.tran 10p 1150n 0 20p

* decision time, SAE 50 % to D 50 %
.meas tran tdec1 trig v(sae) val='vdd/2' rise=1 targ v(d) val='vdd/2' rise=1
.meas tran tdec2 trig v(sae) val='vdd/2' rise=2 targ v(d) val='vdd/2' fall=1
.meas tran tdec3 trig v(sae) val='vdd/2' rise=3 targ v(d) val='vdd/2' rise=2
.meas tran tdec4 trig v(sae) val='vdd/2' rise=4 targ v(d) val='vdd/2' fall=2
.meas tran t_decide_full_rise_ns  param='tdec1*1e9'
.meas tran t_decide_100mv_fall_ns param='tdec2*1e9'
.meas tran t_decide_100mv_rise_ns param='tdec3*1e9'
.meas tran t_decide_full_fall_ns  param='tdec4*1e9'

* settling to 90 % of the swing
.meas tran tset1 trig v(sae) val='vdd/2' rise=1 targ v(d) val='0.9*vdd' rise=1
.meas tran tset2 trig v(sae) val='vdd/2' rise=2 targ v(d) val='0.1*vdd' fall=1
.meas tran tset3 trig v(sae) val='vdd/2' rise=3 targ v(d) val='0.9*vdd' rise=2
.meas tran tset4 trig v(sae) val='vdd/2' rise=4 targ v(d) val='0.1*vdd' fall=2
.meas tran t_settle_full_rise_ns  param='tset1*1e9'
.meas tran t_settle_100mv_fall_ns param='tset2*1e9'
.meas tran t_settle_100mv_rise_ns param='tset3*1e9'
.meas tran t_settle_full_fall_ns  param='tset4*1e9'

* D levels at the end of each SAE cycle
.meas tran d_end_dec1 find v(d) at=149n
.meas tran d_end_dec2 find v(d) at=399n
.meas tran d_end_dec3 find v(d) at=549n
.meas tran d_end_dec4 find v(d) at=699n
.meas tran d_end_dec5 find v(d) at=849n

* D held through SAE falling, precharge, power-down and the next word line
* The last window also spans decision 5, which must not glitch D.
.meas tran d_hold1_min min v(d) from=105n to=350n
.meas tran d_hold2_max max v(d) from=355n to=500n
.meas tran d_hold3_min min v(d) from=505n to=650n
.meas tran d_hold4_max max v(d) from=655n to=1150n

* energy per decision over one 100 ns SAE period, reset included
.meas tran q_dec1 integ i(vvdd) from=99n  to=199n
.meas tran q_dec2 integ i(vvdd) from=349n to=449n
.meas tran q_dec3 integ i(vvdd) from=499n to=599n
.meas tran q_dec4 integ i(vvdd) from=649n to=749n
.meas tran q_dec5 integ i(vvdd) from=799n to=899n
.meas tran e_dec_full_rise_pj  param='-q_dec1*vdd*1e12'
.meas tran e_dec_100mv_fall_pj param='-q_dec2*vdd*1e12'
.meas tran e_dec_100mv_rise_pj param='-q_dec3*vdd*1e12'
.meas tran e_dec_full_fall_pj  param='-q_dec4*vdd*1e12'
.meas tran e_dec_100mv_same_pj param='-q_dec5*vdd*1e12'

* SAE gate charge, drawn from the SAE driver and not from VDD
.meas tran q_sae integ i(vsae) from=99n to=149n
.meas tran e_sae_pj param='-q_sae*vdd*1e12'

* power-down leakage, SAE low and both bit lines at 0 V
.meas tran i_off avg i(vvdd) from=1050n to=1150n
.meas tran i_leak_na param='-i_off*1e9'

.end
