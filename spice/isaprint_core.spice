* ============================================================================
* isaprint_core.spice  Analog top of the macro with wire loads
* ============================================================================
* Wire loads are estimates for the floorplan, kept here and not in the leaf
* blocks, so a block that is drawn later loses only its own.

.subckt isaprint_core VDD VSS IREF T0 T1 T2 T3 PD CLAMP PRESET START FULLON
+ A0 A1 A2 A3 WLEN PURGE PREB BLHOLD SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
* First in the netlist, so its cells draw the same mismatch in every bench
* that places the core or the array first.
Xarray  VVDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 puf_array

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
Xbias   VDD VSS IREF PD IRAMP ramp_bias
Xdriver VDD VSS PD PRESET START VG IRAMP ramp_driver
Xheader VDD VSS VG VVDD T0 T1 T2 T3 FULLON PD CLAMP SG header

* ----------------------------------------------------------------------------
* Row select
* ----------------------------------------------------------------------------
Xdecoder VDD VSS A0 A1 A2 A3 WLEN PURGE SG ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 row_decoder
Xwl0  VDD VSS ROW0  WL0  wl_driver
Xwl1  VDD VSS ROW1  WL1  wl_driver
Xwl2  VDD VSS ROW2  WL2  wl_driver
Xwl3  VDD VSS ROW3  WL3  wl_driver
Xwl4  VDD VSS ROW4  WL4  wl_driver
Xwl5  VDD VSS ROW5  WL5  wl_driver
Xwl6  VDD VSS ROW6  WL6  wl_driver
Xwl7  VDD VSS ROW7  WL7  wl_driver
Xwl8  VDD VSS ROW8  WL8  wl_driver
Xwl9  VDD VSS ROW9  WL9  wl_driver
Xwl10 VDD VSS ROW10 WL10 wl_driver
Xwl11 VDD VSS ROW11 WL11 wl_driver
Xwl12 VDD VSS ROW12 WL12 wl_driver
Xwl13 VDD VSS ROW13 WL13 wl_driver
Xwl14 VDD VSS ROW14 WL14 wl_driver
Xwl15 VDD VSS ROW15 WL15 wl_driver

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
Xprecharge0  VDD VSS PREB BLHOLD BL0  BLB0  precharge
Xprecharge1  VDD VSS PREB BLHOLD BL1  BLB1  precharge
Xprecharge2  VDD VSS PREB BLHOLD BL2  BLB2  precharge
Xprecharge3  VDD VSS PREB BLHOLD BL3  BLB3  precharge
Xprecharge4  VDD VSS PREB BLHOLD BL4  BLB4  precharge
Xprecharge5  VDD VSS PREB BLHOLD BL5  BLB5  precharge
Xprecharge6  VDD VSS PREB BLHOLD BL6  BLB6  precharge
Xprecharge7  VDD VSS PREB BLHOLD BL7  BLB7  precharge
Xprecharge8  VDD VSS PREB BLHOLD BL8  BLB8  precharge
Xprecharge9  VDD VSS PREB BLHOLD BL9  BLB9  precharge
Xprecharge10 VDD VSS PREB BLHOLD BL10 BLB10 precharge
Xprecharge11 VDD VSS PREB BLHOLD BL11 BLB11 precharge
Xprecharge12 VDD VSS PREB BLHOLD BL12 BLB12 precharge
Xprecharge13 VDD VSS PREB BLHOLD BL13 BLB13 precharge
Xprecharge14 VDD VSS PREB BLHOLD BL14 BLB14 precharge
Xprecharge15 VDD VSS PREB BLHOLD BL15 BLB15 precharge

Xsense0  VDD VSS SAE BL0  BLB0  D0  sense_amp
Xsense1  VDD VSS SAE BL1  BLB1  D1  sense_amp
Xsense2  VDD VSS SAE BL2  BLB2  D2  sense_amp
Xsense3  VDD VSS SAE BL3  BLB3  D3  sense_amp
Xsense4  VDD VSS SAE BL4  BLB4  D4  sense_amp
Xsense5  VDD VSS SAE BL5  BLB5  D5  sense_amp
Xsense6  VDD VSS SAE BL6  BLB6  D6  sense_amp
Xsense7  VDD VSS SAE BL7  BLB7  D7  sense_amp
Xsense8  VDD VSS SAE BL8  BLB8  D8  sense_amp
Xsense9  VDD VSS SAE BL9  BLB9  D9  sense_amp
Xsense10 VDD VSS SAE BL10 BLB10 D10 sense_amp
Xsense11 VDD VSS SAE BL11 BLB11 D11 sense_amp
Xsense12 VDD VSS SAE BL12 BLB12 D12 sense_amp
Xsense13 VDD VSS SAE BL13 BLB13 D13 sense_amp
Xsense14 VDD VSS SAE BL14 BLB14 D14 sense_amp
Xsense15 VDD VSS SAE BL15 BLB15 D15 sense_amp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Metal 1 and 2 at about 0.2 fF/um. Control lines cross the 16 columns once
* (about 140 um). The word and bit lines inside the array come from its drawn
* layout's extraction, and their short runs to the periphery are left out.
Cvvdd  VVDD  VSS 60f
Cvg    VG    VSS 15f
* SG runs from the header to the row decoder, about 100 um.
Csg    SG    VSS 20f
Ciramp IRAMP VSS 10f
Ciref  IREF  VSS 20f
Cd0    D0    VSS 8f
Cd1    D1    VSS 8f
Cd2    D2    VSS 8f
Cd3    D3    VSS 8f
Cd4    D4    VSS 8f
Cd5    D5    VSS 8f
Cd6    D6    VSS 8f
Cd7    D7    VSS 8f
Cd8    D8    VSS 8f
Cd9    D9    VSS 8f
Cd10   D10   VSS 8f
Cd11   D11   VSS 8f
Cd12   D12   VSS 8f
Cd13   D13   VSS 8f
Cd14   D14   VSS 8f
Cd15   D15   VSS 8f
Cpreb   PREB   VSS 28f
Cblhold BLHOLD VSS 28f
Csae    SAE    VSS 28f

.ends isaprint_core
