* ============================================================================
* row_decoder.spice  Static 4-to-16 row decoder with purge
* ============================================================================
* OUT of a row is (WLEN and A = row) or (PURGE and SG). SG is the header's
* strong-clamp gate, high once the header is off and VVDD is low, so the
* purge never raises the word lines while the cells still hold VVDD at VDD
* against the held bit lines (at OFF entry that drew 6.5 mA through the
* header). The purge reaches the rows in four groups of four, 2.8 ns apart
* at tt as the word lines rise and 1.5 ns as they fall, so the word lines'
* charge is not drawn in one edge. Every PMOS is hvt because each gate
* holds VDD across one of its devices in power-down.

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Loads are one or two gates and the cycle is 50 ns, so devices are near
* minimum. Series stacks get double width to keep edges even.

.subckt rd_inv VDD VSS A Y
XP      Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN      Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rd_inv

.subckt rd_nor2 VDD VSS A B Y
XPA     MID    A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB     Y      B      MID    VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA     Y      A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB     Y      B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rd_nor2

.subckt rd_nand2 VDD VSS A B Y
XPA     Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA     Y      A      MID    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB     MID    B      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand2

.subckt rd_nand3 VDD VSS A B C Y
XPA     Y      A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     Y      B      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC     Y      C      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA     Y      A      M1     VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB     M1     B      M2     VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC     M2     C      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends rd_nand3

* Delay stage of the purge groups: a long inverter, then a minimum one that
* restores the edge. L = 4 um of each polarity gives about 8 uA into some
* 15 fF; the groups then part by 2.8 ns at tt as the word lines rise and
* 1.5 ns as they fall (the decoder alone on a hand deck), longer than a
* group's word-line edge (0.5 ns).
.subckt rd_delay VDD VSS A Y
XPL     MID    A      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=4    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNL     MID    A      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP      Y      MID    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN      Y      MID    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rd_delay
* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

.subckt row_decoder VDD VSS A0 A1 A2 A3 WLEN PURGE SG WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* address complements
XIA0 VDD VSS A0 A0B rd_inv
XIA1 VDD VSS A1 A1B rd_inv
XIA2 VDD VSS A2 A2B rd_inv
XIA3 VDD VSS A3 A3B rd_inv

* purge once the strong clamp holds VVDD, then one group after another
* (PURGEB0 is active low, each delay stage is non-inverting)
XPG  VDD VSS PURGE SG PURGEB0 rd_nand2
XPD1 VDD VSS PURGEB0 PURGEB1 rd_delay
XPD2 VDD VSS PURGEB1 PURGEB2 rd_delay
XPD3 VDD VSS PURGEB2 PURGEB3 rd_delay

* predecode, low pair and high pair
XLO0 VDD VSS A0 A1 LO0 rd_nor2
XLO1 VDD VSS A0B A1 LO1 rd_nor2
XLO2 VDD VSS A0 A1B LO2 rd_nor2
XLO3 VDD VSS A0B A1B LO3 rd_nor2
XHI0 VDD VSS A2 A3 HI0 rd_nor2
XHI1 VDD VSS A2B A3 HI1 rd_nor2
XHI2 VDD VSS A2 A3B HI2 rd_nor2
XHI3 VDD VSS A2B A3B HI3 rd_nor2

* row select, then purge override
XSEL0  VDD VSS LO0 HI0 WLEN SELB0 rd_nand3
XSEL1  VDD VSS LO1 HI0 WLEN SELB1 rd_nand3
XSEL2  VDD VSS LO2 HI0 WLEN SELB2 rd_nand3
XSEL3  VDD VSS LO3 HI0 WLEN SELB3 rd_nand3
XSEL4  VDD VSS LO0 HI1 WLEN SELB4 rd_nand3
XSEL5  VDD VSS LO1 HI1 WLEN SELB5 rd_nand3
XSEL6  VDD VSS LO2 HI1 WLEN SELB6 rd_nand3
XSEL7  VDD VSS LO3 HI1 WLEN SELB7 rd_nand3
XSEL8  VDD VSS LO0 HI2 WLEN SELB8 rd_nand3
XSEL9  VDD VSS LO1 HI2 WLEN SELB9 rd_nand3
XSEL10 VDD VSS LO2 HI2 WLEN SELB10 rd_nand3
XSEL11 VDD VSS LO3 HI2 WLEN SELB11 rd_nand3
XSEL12 VDD VSS LO0 HI3 WLEN SELB12 rd_nand3
XSEL13 VDD VSS LO1 HI3 WLEN SELB13 rd_nand3
XSEL14 VDD VSS LO2 HI3 WLEN SELB14 rd_nand3
XSEL15 VDD VSS LO3 HI3 WLEN SELB15 rd_nand3
XOUT0  VDD VSS SELB0 PURGEB0 WL0 rd_nand2
XOUT1  VDD VSS SELB1 PURGEB0 WL1 rd_nand2
XOUT2  VDD VSS SELB2 PURGEB0 WL2 rd_nand2
XOUT3  VDD VSS SELB3 PURGEB0 WL3 rd_nand2
XOUT4  VDD VSS SELB4 PURGEB1 WL4 rd_nand2
XOUT5  VDD VSS SELB5 PURGEB1 WL5 rd_nand2
XOUT6  VDD VSS SELB6 PURGEB1 WL6 rd_nand2
XOUT7  VDD VSS SELB7 PURGEB1 WL7 rd_nand2
XOUT8  VDD VSS SELB8 PURGEB2 WL8 rd_nand2
XOUT9  VDD VSS SELB9 PURGEB2 WL9 rd_nand2
XOUT10 VDD VSS SELB10 PURGEB2 WL10 rd_nand2
XOUT11 VDD VSS SELB11 PURGEB2 WL11 rd_nand2
XOUT12 VDD VSS SELB12 PURGEB3 WL12 rd_nand2
XOUT13 VDD VSS SELB13 PURGEB3 WL13 rd_nand2
XOUT14 VDD VSS SELB14 PURGEB3 WL14 rd_nand2
XOUT15 VDD VSS SELB15 PURGEB3 WL15 rd_nand2

.ends row_decoder
