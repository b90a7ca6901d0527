* ============================================================================
* wl_driver.spice  Two-stage word-line driver
* ============================================================================

.subckt wl_driver VDD VSS IN WL

* first stage
* Sized to drive the second stage at a fan-out of about 2.4.
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* 32 access gates and the row wire are about 50 fF. 2 um of hvt PMOS and
* 1 um of NMOS give edges near 0.5 ns at tt, well under the 2 ns limit.
* Both are hvt or NMOS because one of them holds VDD in power-down.
XP2 WL  MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN2 WL  MID VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends wl_driver
