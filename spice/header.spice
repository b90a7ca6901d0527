* ============================================================================
* header.spice  Segmented PMOS header with Miller capacitors
* ============================================================================
* Segment gates are VG (1 unit, always on), G1 (T0, 1 unit), G2 (T1, 2 units),
* G3 (T2, 4 units) and G4 (T3, 8 units).

.subckt header VDD VSS VG VVDD T0 T1 T2 T3 FULLON PD CLAMP SG
* SG, the strong clamp's gate, is also an output: high once the header is
* off and VVDD low in OFF, and through ARM. The row decoder's purge waits
* for it.

* ----------------------------------------------------------------------------
* Header units
* ----------------------------------------------------------------------------
* 16 x 5 um hvt is 50 ohm fully on (0.8 kohm per unit at VSG 1.8 V, tt), so
* the 0.5 mA read drops 25 mV. hvt keeps the power-down leakage near 1 nA
* (ff, 85 C, 1.98 V).
XHEAD0   VVDD VG   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD1   VVDD G1   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD2   VVDD G2   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD3   VVDD G2   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD4   VVDD G3   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD5   VVDD G3   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD6   VVDD G3   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD7   VVDD G3   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD8   VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD9   VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD10  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD11  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD12  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD13  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD14  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHEAD15  VVDD G4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Miller capacitors
* ----------------------------------------------------------------------------
* 7.7 um square is 124 fF. With the unit's gate-drain overlap and the slow
* drift of VG during the ramp this sets T15 near 3.9 us. The bottom plate
* sits on VVDD, the quieter end.
* The always-on unit is 7.3 um square (111 fF). At k = 0 it alone carries
* the array's charging current, so VG drifts further than at k = 15, and at
* 7.7 um T0 read 0.299 us at fs_hot on the extracted array, against 0.3.
XMILLER0   VG   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XMILLER1   G1   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER2   G2   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER3   G2   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER4   G3   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER5   G3   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER6   G3   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER7   G3   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER8   G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER9   G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER10  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER11  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER12  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER13  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER14  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMILLER15  G4   VVDD sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
* Minimum size, they only drive switch gates. hvt pull-ups because an
* inverter with a low output holds VDD across its PMOS in power-down.
XPDINVP  PDB  PD   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDINVN  PDB  PD   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0INVP  T0B  T0   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0INVN  T0B  T0   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1INVP  T1B  T1   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1INVN  T1B  T1   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2INVP  T2B  T2   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2INVN  T2B  T2   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3INVP  T3B  T3   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3INVN  T3B  T3   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Segment switches to VG
* ----------------------------------------------------------------------------
* 1 um of each polarity per unit keeps the switch R times C_U the same in
* every segment, a few nanoseconds, well above the Miller loop crossover.
* hvt PMOS, because an unused segment holds VDD - VG across its switch
* through the whole ramp, and a standard PMOS there leaks about 0.86 uA at
* ff, 85 C against the 1 uA ramp current. lvt NMOS, because with VG near
* 0.8 V at 1.62 V and -40 C neither standard device conducts well, and the
* segment gates then lag VG through ARM.
XSW1N    G1   T0   VG   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P    G1   T0B  VG   VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2N    G2   T1   VG   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW2P    G2   T1B  VG   VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW3N    G3   T2   VG   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW3P    G3   T2B  VG   VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW4N    G4   T3   VG   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSW4P    G4   T3B  VG   VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Hold of unused segments
* ----------------------------------------------------------------------------
* 0.42 um per unit: the ramp pushes an unused gate above VDD through its
* Miller caps (8 uA into G4 at k = 0), and the hold must sink that before
* the gate reaches the switch PMOS threshold and leaks into VG, which slows
* the ramp. The PD device opens the stack in OFF so that only the weak
* pull-ups act there.
XHOLD1A  H1A  T0     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD1B  H1B  PD     H1A VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD1C  G1   FULLON H1B VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD2A  H2A  T1     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHOLD2B  H2B  PD     H2A VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHOLD2C  G2   FULLON H2B VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHOLD3A  H3A  T2     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLD3B  H3B  PD     H3A VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLD3C  G3   FULLON H3B VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLD4A  H4A  T3     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XHOLD4B  H4B  PD     H4A VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XHOLD4C  G4   FULLON H4B VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ----------------------------------------------------------------------------
* Power-down pull-ups
* ----------------------------------------------------------------------------
* 0.42 um / 1 um hvt per unit gives about 9 uA, 150 uA in all. The gates
* then rise in tens of nanoseconds. Until they pass the header threshold the
* header is still on and keeps VVDD from being kicked above VDD through the
* Miller caps.
XPULL0   VG   PDB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULL1   G1   PDB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULL2   G2   PDB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPULL3   G3   PDB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPULL4   G4   PDB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ----------------------------------------------------------------------------
* Full-on pull-downs
* ----------------------------------------------------------------------------
* The limiter (gate at VDD, L = 8 um) sets about 6 uA per unit, so unused
* gates fall from VDD in some 40 ns. A faster fall couples VVDD down through
* their Miller caps before they conduct, at k = 0 while one unit alone holds
* VVDD (0.16 V with L = 4 um). The switch sits on the gate side, because the
* channel charge of a limiter there kicked the gates, and VVDD, 0.13 V above
* VDD at the FULLON edge.
XFULL0S  VG   FULLON F0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFULL0L  F0   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFULL1S  G1   FULLON F1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFULL1L  F1   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFULL2S  G2   FULLON F2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFULL2L  F2   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFULL3S  G3   FULLON F3  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XFULL3L  F3   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XFULL4S  G4   FULLON F4  VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XFULL4L  F4   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ----------------------------------------------------------------------------
* VVDD clamps
* ----------------------------------------------------------------------------
* About 0.14 mA at tt (0.11 mA at ss_cold), near the Miller current of the
* pull-ups. At OFF entry it lets VVDD fall only as fast as the pull-ups move
* the gates, so the header turns off instead of fighting a clamp.
XWEAK    VVDD CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* About 6 mA. It must hold VVDD within 0.1 V of VSS against the fast edges
* at the start of ARM, where the word lines fall and the preset pulls VG
* down through 2.2 pF. On the extracted array the word lines couple 120 fF
* into VVDD, and 6 um (3 mA) let VVDD reach -109 mV there. In OFF it waits
* for SG, so it never meets a conducting header.
XCLAMP   VVDD SG    VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------------
* Strong clamp enable
* ----------------------------------------------------------------------------
* SG is CLAMP and (PD low, or VG up and VVDD low). The VVDD term is needed
* because VG reaches the detector level at the start of the Miller plateau,
* with VVDD still near VDD. A strong clamp there kicks the gates back below
* the header threshold and the two fight again.

* hvt like the header units, so VGLOW falls where the 16 units carry some
* tens of microamperes (VG near 0.95 V at tt) against the 3 uA limiter.
* The limiter conducts only in OFF.
XDETP    VGLOW  VG     VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDETN    VGLOW  PD     VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCLINVP  CLAMPB CLAMP  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLINVN  CLAMPB CLAMP  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI gate. XSGP4 against XSGN4 sets the VVDD level, near 0.6 V at tt, and
* its 1 um length about 8 uA into SG, so the strong clamp comes on over a
* few nanoseconds and the last of the Miller kick is small.
XSGP1    SGP    CLAMPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSGP2    SG     PD     SGP VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSGP3    SGQ    VGLOW  SGP VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSGP4    SG     VVDD   SGQ VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN1    SG     CLAMPB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN2    SG     PD     SGN VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN3    SGN    VGLOW  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN4    SGN    VVDD   VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends header
