* ============================================================================
* sequencer_alone.inc  Mapped sequencer alone through one evaluation
* ============================================================================
* The sequencer's cells on VDD under the host's stimulus, whose timing the
* deck includes first. Its outputs see kit buffer inputs on a supply of their
* own, and the sense outputs are stood in for by host drivers that change
* once a row.

.include $ROOT/build/isaprint_seq_gates.spice

* At ngspice's default trtol of 7 the steps across a gated clock's edge grew
* to 0.16 to 0.47 ns, and flops missed edges or took them twice: the ramp
* counter went from 5 to 5 and from 14 to 31 (ff_hot and tt, seed 1). At 1
* the steps are 3 to 50 ps and the count is right. bypass skips devices
* whose voltages have not moved, about a tenth of the run's time.
.option trtol=1 bypass=1

Xseq vdd 0 clk_pin rst_pin en_pin trim0_pin trim1_pin trim2_pin trim3_pin vote0_pin vote1_pin
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 t3 pd clamp preset start fullon purge blhold preb wlen sae a0 a1 a2 a3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ dmask0 dmask1 dmask2 dmask3 dmask4 dmask5 dmask6 dmask7 dmask8 dmask9 dmask10 dmask11 dmask12 dmask13 dmask14 dmask15
+ row0 row1 row2 row3 valid done isaprint_seq_gates

.include $ROOT/bench/host.inc
.include $ROOT/bench/host_drivers.inc
.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/host_clock.inc
Vload vdd_load 0 {vdd}

* ----------------------------------------------------------------------------
* Loads of the controls
* ----------------------------------------------------------------------------
Xlt0     t0     0 0 vdd_load vdd_load t0_l     sky130_fd_sc_hd__buf_2
Xlt1     t1     0 0 vdd_load vdd_load t1_l     sky130_fd_sc_hd__buf_2
Xlt2     t2     0 0 vdd_load vdd_load t2_l     sky130_fd_sc_hd__buf_2
Xlt3     t3     0 0 vdd_load vdd_load t3_l     sky130_fd_sc_hd__buf_2
Xlpd     pd     0 0 vdd_load vdd_load pd_l     sky130_fd_sc_hd__buf_2
Xlclamp  clamp  0 0 vdd_load vdd_load clamp_l  sky130_fd_sc_hd__buf_2
Xlpreset preset 0 0 vdd_load vdd_load preset_l sky130_fd_sc_hd__buf_2
Xlstart  start  0 0 vdd_load vdd_load start_l  sky130_fd_sc_hd__buf_2
Xlfullon fullon 0 0 vdd_load vdd_load fullon_l sky130_fd_sc_hd__buf_2
Xlpurge  purge  0 0 vdd_load vdd_load purge_l  sky130_fd_sc_hd__buf_2
Xlblhold blhold 0 0 vdd_load vdd_load blhold_l sky130_fd_sc_hd__buf_2
Xlpreb   preb   0 0 vdd_load vdd_load preb_l   sky130_fd_sc_hd__buf_2
Xlwlen   wlen   0 0 vdd_load vdd_load wlen_l   sky130_fd_sc_hd__buf_2
Xlsae    sae    0 0 vdd_load vdd_load sae_l    sky130_fd_sc_hd__buf_2
Xla0     a0     0 0 vdd_load vdd_load a0_l     sky130_fd_sc_hd__buf_2
Xla1     a1     0 0 vdd_load vdd_load a1_l     sky130_fd_sc_hd__buf_2
Xla2     a2     0 0 vdd_load vdd_load a2_l     sky130_fd_sc_hd__buf_2
Xla3     a3     0 0 vdd_load vdd_load a3_l     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Sense outputs
* ----------------------------------------------------------------------------
* Two phases of a square wave whose half-period, sense_half from the deck's
* timing, is one row's read in an evaluation or one power-up in a voted one,
* so every column changes once in that time, as the sense outputs do. From
* t_sense_end they hold low, as the sense latches hold D once the read is
* over; toggling on, they drew 3 uA through the vote logic in power-down.
Vsense sense_on 0 pwl(0 {vdd} {t_sense_end} {vdd} {t_sense_end+0.2n} 0)
Vd0  dsrc0  0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd1  dsrc1  0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd2  dsrc2  0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd3  dsrc3  0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd4  dsrc4  0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd5  dsrc5  0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd6  dsrc6  0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd7  dsrc7  0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd8  dsrc8  0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd9  dsrc9  0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd10 dsrc10 0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd11 dsrc11 0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd12 dsrc12 0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd13 dsrc13 0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd14 dsrc14 0 pulse(0 {vdd} 0 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Vd15 dsrc15 0 pulse(0 {vdd} {sense_half} 0.2n 0.2n {sense_half-0.2n} {2*sense_half})
Xhd0  dsrc0  sense_on 0 0 vdd_host vdd_host d0  sky130_fd_sc_hd__and2_2
Xhd1  dsrc1  sense_on 0 0 vdd_host vdd_host d1  sky130_fd_sc_hd__and2_2
Xhd2  dsrc2  sense_on 0 0 vdd_host vdd_host d2  sky130_fd_sc_hd__and2_2
Xhd3  dsrc3  sense_on 0 0 vdd_host vdd_host d3  sky130_fd_sc_hd__and2_2
Xhd4  dsrc4  sense_on 0 0 vdd_host vdd_host d4  sky130_fd_sc_hd__and2_2
Xhd5  dsrc5  sense_on 0 0 vdd_host vdd_host d5  sky130_fd_sc_hd__and2_2
Xhd6  dsrc6  sense_on 0 0 vdd_host vdd_host d6  sky130_fd_sc_hd__and2_2
Xhd7  dsrc7  sense_on 0 0 vdd_host vdd_host d7  sky130_fd_sc_hd__and2_2
Xhd8  dsrc8  sense_on 0 0 vdd_host vdd_host d8  sky130_fd_sc_hd__and2_2
Xhd9  dsrc9  sense_on 0 0 vdd_host vdd_host d9  sky130_fd_sc_hd__and2_2
Xhd10 dsrc10 sense_on 0 0 vdd_host vdd_host d10 sky130_fd_sc_hd__and2_2
Xhd11 dsrc11 sense_on 0 0 vdd_host vdd_host d11 sky130_fd_sc_hd__and2_2
Xhd12 dsrc12 sense_on 0 0 vdd_host vdd_host d12 sky130_fd_sc_hd__and2_2
Xhd13 dsrc13 sense_on 0 0 vdd_host vdd_host d13 sky130_fd_sc_hd__and2_2
Xhd14 dsrc14 sense_on 0 0 vdd_host vdd_host d14 sky130_fd_sc_hd__and2_2
Xhd15 dsrc15 sense_on 0 0 vdd_host vdd_host d15 sky130_fd_sc_hd__and2_2

* pins into 5 fF each
Cdone   done   0 5f
Cvalid  valid  0 5f
Crow0   row0   0 5f
Crow1   row1   0 5f
Crow2   row2   0 5f
Crow3   row3   0 5f
Cdout0  dout0  0 5f
Cdout1  dout1  0 5f
Cdout2  dout2  0 5f
Cdout3  dout3  0 5f
Cdout4  dout4  0 5f
Cdout5  dout5  0 5f
Cdout6  dout6  0 5f
Cdout7  dout7  0 5f
Cdout8  dout8  0 5f
Cdout9  dout9  0 5f
Cdout10 dout10 0 5f
Cdout11 dout11 0 5f
Cdout12 dout12 0 5f
Cdout13 dout13 0 5f
Cdout14 dout14 0 5f
Cdout15 dout15 0 5f
Cdmask0  dmask0  0 5f
Cdmask1  dmask1  0 5f
Cdmask2  dmask2  0 5f
Cdmask3  dmask3  0 5f
Cdmask4  dmask4  0 5f
Cdmask5  dmask5  0 5f
Cdmask6  dmask6  0 5f
Cdmask7  dmask7  0 5f
Cdmask8  dmask8  0 5f
Cdmask9  dmask9  0 5f
Cdmask10 dmask10 0 5f
Cdmask11 dmask11 0 5f
Cdmask12 dmask12 0 5f
Cdmask13 dmask13 0 5f
Cdmask14 dmask14 0 5f
Cdmask15 dmask15 0 5f
