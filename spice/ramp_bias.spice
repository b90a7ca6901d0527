* ============================================================================
* ramp_bias.spice  Low-voltage cascoded NMOS mirror for the ramp
* ============================================================================

.subckt ramp_bias VDD VSS IREF PD IRAMP

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* The diode is never gated, so IREF stays at one VGS in every state and the
* host current is not drawn from VDD.

* l=4 for low DIBL (a w=8 l=4 copy loses 2.8 % at 0.25 V drain, l=2 loses 4.8 %)
* and a total W/L of 1, which puts IREF at 0.69 V at ss_cold
XREF1  IREF     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58   as=0.58   pd=4.58  ps=4.58
XREF2  IREF     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Output mirror and cascode
* ----------------------------------------------------------------------------
* The output fingers are 3 % wider than the diode's. Their drain sits at
* 0.17 to 0.26 V against 0.58 to 0.69 V on the diode, and the extra width
* cancels the DIBL loss of that gap at tt.

* small gate area limits the channel charge kicked into IREF at wake
XOUT1  sink     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8     w=2.06 l=4   ad=0.5974 as=0.5974 pd=4.70  ps=4.70
XOUT2  sink     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8     w=2.06 l=4   ad=0.5974 as=0.5974 pd=4.70  ps=4.70
* wide for a Vdsat near 0.1 V, so IRAMP stays saturated down to 0.3 V
XCAS1  IRAMP    cascode  sink     VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16   as=1.16   pd=8.58  ps=8.58
XCAS2  IRAMP    cascode  sink     VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------
* The PD header cuts the whole bias branch, and the clamp then holds the
* cascode gate at VSS, so IRAMP sinks nothing in power-down.

* half the reference W/L for about 0.4 uA, small so its drain step barely moves IREF
XLEG   pmirror  IREF     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58  ps=2.58
* hvt, holds VDD while off in power-down
XHEAD  vdd_sw   PD       VDD      VDD  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
* VSG of 1.0 to 1.1 V at 0.4 uA leaves XLEG 0.5 V of drain at ss_cold
XPDIO  pmirror  pmirror  vdd_sw   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16   as=1.16   pd=8.58  ps=8.58
XPOUT  cascode  pmirror  vdd_sw   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16   as=1.16   pd=8.58  ps=8.58
* same unit as XCAS at a similar current, so sink follows bias_mid
XBCAS  cascode  cascode  bias_mid VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16   as=1.16   pd=8.58  ps=8.58
* weak device (0.85 V of VGS at 0.5 uA) lifts bias_mid to about 0.2 V
XBBOT  bias_mid cascode  VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* minimum, only discharges the cascode gate
XCLAMP cascode  PD       VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends ramp_bias
