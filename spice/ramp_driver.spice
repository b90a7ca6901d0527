* ============================================================================
* ramp_driver.spice  Current-starved gate driver with replica preset
* ============================================================================

.subckt ramp_driver VDD VSS PD PRESET START VG IRAMP

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
* Minimum size, hvt pull-ups for the power-down leakage.
XPDINVP   PDB   PD      VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPDINVN   PDB   PD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPREINVP  PREB  PRESET  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPREINVN  PREB  PRESET  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Power-down pull-up
* ----------------------------------------------------------------------------
* About 2 uA, the header's own pull-ups do the bulk of the work.
XPULLUP   VG    PDB     VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* All 16 header units at IRAMP: the level where the selected units together
* carry the ramp current at k = 15. At k = 0 VG then starts about 0.15 V
* above the one-unit level and falls that far at I_R after START before the
* unit conducts, a start delay in place of a VVDD step.
* REP is held at VSS in OFF with the source switch open. When PD falls the
* units pull REP up at once, and IRAMP only has to take back the few tens of
* millivolts REP creeps above the level while the bias wakes. From VDD,
* IRAMP alone would need most of ARM to bring REP down at ss_cold.
* The source switch is a unit too, so it drops about 1 mV at 1 uA.
XREPSW    RS    PD      VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP0     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP1     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP2     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP3     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP4     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP5     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP6     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP7     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP8     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP9     REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP10    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP11    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP12    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP13    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP14    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREP15    REP   REP     RS   VDD sky130_fd_pr__pfet_01v8_hvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XREPCLR   REP   PD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* IRAMP sinks straight from REP in PRESET, so at START it already sits near
* the level of VG and START steers it with no charge to share.
XSTEERP   REP   PRESET  IRAMP VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Buffer bias
* ----------------------------------------------------------------------------
* The bias must be up before IRAMP wakes, so it comes from a long PMOS with
* its gate at VSS in PRESET rather than from IRAMP. The tail copies it
* sixteen times: at eight, VG slewed from VDD for 100 of the 200 ns of ARM at
* ss_cold and was still 10 mV from REP 30 ns before START.
XBIASP    NB    PREB    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBIASD    NB    NB      VSS  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
XBIASCLR  NB    PREB    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Wide for gm/ID near 15 and a saturation voltage under 0.1 V, because the
* tail keeps only 0.15 V under the pair at ss_cold.
XTAIL     TAIL  NB      VSS  VSS sky130_fd_pr__nfet_01v8     w=24   l=0.5  ad=6.96   as=6.96   pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
* Five-transistor OTA in unity gain. The gates on VG set its dominant pole
* at every code, and the tail sets its slew in both directions.
* lvt pair at gm/ID 12 to 20, because REP is only 0.78 V at ss_cold. 8 um2
* each for about 3 mV of pair offset (sigma).
XINREP    MIR   REP     TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58
XINVG     VG    VG      TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58
* lvt mirror at gm/ID near 10, so MIR sits within 60 mV of VG and both
* halves see the same drain voltage. 16 um2 each for matching.
XMIRD     MIR   MIR     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
XMIRO     VG    MIR     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
* Outside PRESET MIR is held at VDD, which leaves VG free for the ramp.
XMIROFF   MIR   PRESET  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Ramp steering
* ----------------------------------------------------------------------------
* Minimum NMOS to keep the charge injected into VG small at k = 0.
XSTEERS   VG    START   IRAMP VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends ramp_driver
