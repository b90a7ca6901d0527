* ============================================================================
* precharge.spice  Bit-line precharge, equaliser and hold-low
* ============================================================================

.subckt precharge VDD VSS PREB BLHOLD BL BLB

* precharge and equalise
* hvt because these hold VDD across them in power-down with the bit lines
* held low. 0.84 um charges 30 fF of bit line to VDD in about 1 ns.
XPBL  BL  PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB BLB PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser only trims the last few mV, so minimum width
XPEQ  BL  PREB BLB VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold low for purge and ramp
* Minimum width: the bit lines only have to follow VSS, and a weak hold
* loads the bit line least during the read.
XHBL  BL  BLHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHBLB BLB BLHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
