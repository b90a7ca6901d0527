* ============================================================================
* ramp_driver.spice  Current-starved gate driver with replica preset
* ============================================================================
* The preset does not rely on the IRAMP current alone, which would need about
* 2 us to bring 2.2 pF of gates from VDD to the replica level. A comparator
* against the replica pulls VG down until VG meets the replica level.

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
* Replica
* ----------------------------------------------------------------------------
* One header unit, diode-connected at the IRAMP current (VSG 0.76 V at tt,
* 0.98 V at ss_cold). IRAMP sinks straight from it in PRESET, so IRAMP sits
* at the level VG is preset to (0.64 V at ss_cold, above its 0.3 V
* compliance) and START steers it to VG with no charge to share. A level
* shift under the replica left IRAMP at 4 mV at ss_cold.
XREPLICA  REP   REP     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Minimum NMOS, it only passes 1 uA.
XSTEERP   REP   PRESET  IRAMP VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Preset of VG
* ----------------------------------------------------------------------------
* A comparator of VG against REP drives a pull-down on VG, so VG lands on
* the replica level from above without a level shift under the replica.
* Tail: a copy of the replica current, 1 uA in PRESET and next to nothing
* otherwise, since REP then floats up towards VDD.
XCOPY     TAIL  REP     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt pair, so the tail sits near REP + 0.5 V at ss_cold (a 4/0.35 lvt
* diode read 0.52 V at 1 uA there) and the copy keeps about 0.45 V of the
* 1.62 V supply. L = 0.5 um for the match.
XINR      OUT   REP     TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XING      MIR   VG      TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror load: OUT rises once VG is above REP and the VG side carries less
* than half the tail.
XMIRD     MIR   MIR     VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIRO     OUT   MIR     VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull-down, gated by PRESET. L = 1 um on the switch limits the first
* pull-down to about 50 uA, so the gate fall coupled into VVDD stays well
* inside what the clamp holds in ARM.
XSENSE    VG    OUT     SENSE VSS sky130_fd_pr__nfet_01v8   w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSESW  SENSE PRESET  VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OUT held low outside PRESET.
XOUTOFF   OUT   PREB    VSS VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ramp steering
* ----------------------------------------------------------------------------
* Minimum NMOS to keep the charge injected into VG small at k = 0.
XSTEERS   VG    START   IRAMP VSS sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ramp_driver
