* ============================================================================
* bitcell.spice  Symmetric 6T power-up cell
* ============================================================================
* Q faces BL and is the bit's value. The n-well is tied to VVDD, so the
* well and the cell rise together on the header's ramp.

.subckt bitcell VVDD VSS WL BL BLB

* cross-coupled pair
* Minimum pull-ups give the largest threshold spread, which the power-up state
* needs. Pull-downs at twice the access width keep the read from flipping the
* cell (Design methodology for reliable 6T and 8T SRAM PUFs, section 4.3:
* unequal N and P sizing gives the more assured response).
XPL   Q   QB  VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR   QB  Q   VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL   Q   QB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR   QB  Q   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access
* Minimum width, so the cell ratio is 2 and one cell still discharges a
* 16-cell bit line in well under a cycle.
XAL   BL  WL  Q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAR   BLB WL  QB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
