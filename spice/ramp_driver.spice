* ============================================================================
* ramp_driver.spice  Current-starved gate driver with replica preset
* ============================================================================
* The preset does not rely on the IRAMP current alone, which would need about
* 2 us to bring 2.2 pF of gates from VDD to the replica level. A follower
* pulls VG down until it meets a copy of the replica current.

.subckt ramp_driver VDD VSS PD PRESET START VG IRAMP

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
* Minimum size, hvt pull-ups for the power-down leakage.
XPDINVP   PDB   PD      VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDINVN   PDB   PD      VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREINVP  PREB  PRESET  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPREINVN  PREB  PRESET  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down pull-up
* ----------------------------------------------------------------------------
* About 2 uA, the header's own pull-ups do the bulk of the work.
XPULLUP   VG    PDB     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Replica and level shift
* ----------------------------------------------------------------------------
* One header unit, diode-connected at the IRAMP current (VSG 0.76 V, tt).
XREPLICA  REP   REP     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Wide and short so the shift is only 0.64 V at 1 uA, which keeps IRAMP near
* 0.4 V during PRESET (tt). Own well on the source avoids the body effect.
XSHIFT    SHIFT SHIFT   REP REP sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Minimum NMOS, it only passes 1 uA.
XSTEERP   SHIFT PRESET  IRAMP VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Preset of VG
* ----------------------------------------------------------------------------
* Copy of the replica, 1 uA into VG.
XCOPY     COPY  REP     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1 um hvt passes 1 uA with a few millivolts and holds VDD in power-down.
XCOPYSW   VG    PREB    COPY VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Follower referred to XSHIFT: VG falls until it sinks the 1 uA of XCOPY,
* so VG lands on the replica level from above. A quarter of the XSHIFT
* width offsets its larger drain voltage (VG lands within 5 mV of REP at
* k = 0, tt). The switch is on the drain side to keep its drop out of the
* match, and its L of 1 um limits the first pull-down to 50 uA, so the gate
* fall coupled into VVDD stays well inside what the clamp holds in ARM.
XSENSE    SENSE SHIFT   VG  VG  sky130_fd_pr__pfet_01v8   w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSESW  SENSE PRESET  VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ramp steering
* ----------------------------------------------------------------------------
* Minimum NMOS to keep the charge injected into VG small at k = 0.
XSTEERS   VG    START   IRAMP VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ramp_driver
