* ============================================================================
* sense_amp.spice  StrongARM bit-line sense amplifier with SR latch
* ============================================================================
* OUTN falls when INP is above INN, which sets D. With SAE low both StrongARM
* outputs sit at VDD, both set and reset are low, and the NOR latch keeps D.

.subckt sense_amp VDD VSS SAE INP INN D

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail
* 0.42/1 sinks about 50 uA (123 uA/um at L=1, gmid table). A 2/0.15 tail
* emptied both X nodes within 0.15 ns and gave wrong decisions below about
* 38 mV in a repeated-decision scan, so the tail is kept weak.
XMT   TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* W=2 L=0.3, the largest the bit-line load allows, gives 6 mV of threshold
* sigma per device under the kit's mismatch formula and about 3 fF per side.
XMINP XP   INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMINN XN   INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58 ps=4.58

* cross-coupled NMOS
* Their threshold mismatch reaches the input almost one to one, because the
* X nodes follow the tail once the input pair is in triode. L=0.5 holds their
* sigma near 7 mV each at half the output load of a 2 um pair.
XMNP  OUTN OUTP XP   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNN  OUTP OUTN XN   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* cross-coupled PMOS
* Standard threshold is allowed here because both outputs are held at VDD
* whenever SAE is low, so neither device has VDD across it in power-down.
XMPP  OUTN OUTP VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPN  OUTP OUTN VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* reset to VDD
* minimum width restores 5 fF nodes in well under a nanosecond
XRON  OUTN SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROP  OUTP SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRXP  XP   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRXN  XN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Each StrongARM output drives one inverter, and both inverters are in the same
* state when SAE rises. With the latch gates on the outputs directly, their
* load followed the stored D, and D stayed put across a 40 mV input scan.
* Weak hvt pull-up against a wider NMOS sets the trip point near 0.75 V, well
* below the 1.4 V dip of the winning output.
XPBS  SET  OUTN VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBS  SET  OUTN VSS  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBR  RST  OUTP VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBR  RST  OUTP VSS  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* NOR SR latch
* ----------------------------------------------------------------------------
* The output low NOR holds VDD across its PMOS stack in power-down, so every
* latch PMOS is hvt (0.094 nA/um off at ff, 85 C).

* D = NOR(RST, DB)
* stacked hvt pull-up at 111 uA/um (gmid table) drives the buf_2 input and
* 5 fF of wire in about 0.2 ns
XPD1  PD   RST  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2  D    DB   PD   VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1  D    RST  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2  D    DB   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DB = NOR(SET, D)
* mirror of the D side, so set and reset see the same load
XPB1  PB   SET  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB2  DB   D    PB   VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1  DB   SET  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2  DB   D    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
