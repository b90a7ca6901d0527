ramp_tb header and ramp driver through ARM, RAMP, FULLON and OFF entry
* ============================================================================
* ramp_tb.sp  Unit testbench of the header and ramp driver
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /work/main/spice/bitcell.spice
.include /work/main/spice/puf_array.spice
.include /work/main/spice/header.spice
.include /work/main/spice/ramp_driver.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd    = 1.8
.param k      = 0
.param cycle  = 50n
.param edge   = 0.2n
.param tarm   = {4*cycle}
.param tstart = {tarm + 4*cycle}
.param tfull  = {tstart + (5*(k + 1) + 4)*cycle}
.param tread  = {tfull + 2*cycle}
.param toff   = {tfull + 8*cycle}
.param tstop  = {toff + 8*cycle}
.param bit0   = {k - 2*floor(k/2)}
.param bit1   = {floor(k/2) - 2*floor(k/4)}
.param bit2   = {floor(k/4) - 2*floor(k/8)}
.param bit3   = {floor(k/8)}

* ----------------------------------------------------------------------------
* Supply and trim
* ----------------------------------------------------------------------------
VSUPPLY  VDD 0 {vdd}
VT0      T0  0 {bit0*vdd}
VT1      T1  0 {bit1*vdd}
VT2      T2  0 {bit2*vdd}
VT3      T3  0 {bit3*vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* OFF and SYNC until tarm, ARM until tstart, RAMP until tfull, FULLON and
* READ until toff, then OFF entry with PD and CLAMP rising as FULLON falls.
VPD      PD     0 PWL(0 {vdd} {tarm} {vdd} {tarm+edge} 0 {toff} 0 {toff+edge} {vdd})
VCLAMP   CLAMP  0 PWL(0 {vdd} {tstart} {vdd} {tstart+edge} 0 {toff} 0 {toff+edge} {vdd})
VPRESET  PRESET 0 PWL(0 0 {tarm} 0 {tarm+edge} {vdd} {tstart} {vdd} {tstart+edge} 0)
VSTART   START  0 PWL(0 0 {tstart} 0 {tstart+edge} {vdd} {tfull} {vdd} {tfull+edge} 0)
VFULLON  FULLON 0 PWL(0 0 {tfull} 0 {tfull+edge} {vdd} {toff} {vdd} {toff+edge} 0)

* ----------------------------------------------------------------------------
* Ramp bias stand-in and read load
* ----------------------------------------------------------------------------
IRAMP    IRAMP  0 1u
CIRAMP   IRAMP  0 50f
* 0.5 mA array read current for four cycles of READ
IREAD    VVDD   0 PWL(0 0 {tread} 0 {tread+edge} 0.5m {tread+4*cycle} 0.5m {tread+4*cycle+edge} 0)

* ----------------------------------------------------------------------------
* Device under test and array load
* ----------------------------------------------------------------------------
XHEADER  VDD 0 VG VVDD T0 T1 T2 T3 FULLON PD CLAMP SG header
XDRIVER  VDD 0 PD PRESET START VG IRAMP ramp_driver
XARRAY   VVDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.meas tran t10        WHEN v(vvdd)={0.1*vdd} RISE=1 FROM={tstart}
.meas tran t90        WHEN v(vvdd)={0.9*vdd} RISE=1 FROM={tstart}
.meas tran ramp_us    PARAM='(t90 - t10)/0.8*1e6'
.meas tran vg_preset  FIND v(vg) AT={tstart - 1n}
.meas tran iramp_pre  FIND v(iramp) AT={tstart - 1n}
.meas tran vmin_arm   MIN v(vvdd) FROM={tarm} TO={tstart}
.meas tran vmax_arm   MAX v(vvdd) FROM={tarm} TO={tstart}
.meas tran vmin_ramp  MIN v(vvdd) FROM={tstart} TO={tfull}
.meas tran vmax_ramp  MAX v(vvdd) FROM={tstart} TO={tfull}
.meas tran vvdd_full  FIND v(vvdd) AT={tfull}
.meas tran share_full PARAM='vvdd_full/vdd'
.meas tran vmin_full  MIN v(vvdd) FROM={tfull} TO={toff}
.meas tran vmax_full  MAX v(vvdd) FROM={tfull} TO={toff}
.meas tran vvdd_read  MIN v(vvdd) FROM={tread + 2*cycle} TO={tread + 4*cycle}
.meas tran drop_read  PARAM='vdd - vvdd_read'
.meas tran vmin_off   MIN v(vvdd) FROM={toff} TO={tstop}
.meas tran vmax_off   MAX v(vvdd) FROM={toff} TO={tstop}
.meas tran vvdd_end   FIND v(vvdd) AT={tstop - 1n}
.meas tran iramp_low  MIN v(iramp) FROM={tstart + 10n} TO={tfull - 1n}
* low_ns is the time IRAMP spends below 0.3 V before FULLON, negative if none
.meas tran t_iramp03  WHEN v(iramp)=0.3 FALL=1 FROM={tstart + 10n}
.meas tran low_ns     PARAM='(tfull - t_iramp03)*1e9'
.meas tran q_off      INTEG i(vsupply) FROM={toff} TO={tstop}
.meas tran e_off_pj   PARAM='-q_off*vdd*1e12'

.save v(vvdd) v(vg) v(iramp) i(vsupply)

* ----------------------------------------------------------------------------
* Runs at k = 0 and k = 15
* ----------------------------------------------------------------------------
.control
alterparam k=0
reset
rusage time
tran 0.1n 1.65u 0 2n
rusage time
wrdata /work/runs/h1/ramp_k0.txt v(vvdd) v(vg) v(iramp)

alterparam k=15
reset
rusage time
tran 0.1n 5.4u 0 2n
rusage time
wrdata /work/runs/h1/ramp_k15.txt v(vvdd) v(vg) v(iramp)
quit
.endc

.end
