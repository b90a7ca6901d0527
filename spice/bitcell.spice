* ============================================================================
* bitcell.spice  Symmetric 6T power-up cell
* ============================================================================
* Q faces BL and is the bit's value. The n-well is tied to VVDD, so the
* well and the cell rise together on the header's ramp.

.subckt bitcell VVDD VSS WL BL BLB

* cross-coupled pair
* Minimum pull-ups give the largest threshold spread (23 mV sigma); pull-downs
* five times as wide spread 6 mV, a quarter of it, so the pull-ups' offset
* decides the power-up state at every corner and not only
* where the NMOS are slow (Design methodology for reliable 6T and 8T SRAM
* PUFs, sections 4.3 and 4.4.1: the best 6T cell has Wp / Wn = 1/5). At
* w = 0.84 the cells that fast NMOS decide at fs_hot kept their typical value
* only 76 to 82 % of the time; the wide pull-downs also hold the read.
XPL   Q   QB  VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR   QB  Q   VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL   Q   QB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78 ps=4.78
XNR   QB  Q   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78 ps=4.78

* access
* Minimum width: the cell ratio is 5, and one cell still discharges a
* 16-cell bit line in well under a cycle.
XAL   BL  WL  Q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAR   BLB WL  QB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
