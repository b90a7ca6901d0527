powerdown: supply current with EN low and CLK stopped after one evaluation
* ============================================================================
* powerdown.sp  Power-down current after one evaluation
* ============================================================================
* The sequencer is its mapped netlist of kit cells at transistor level. CLK
* stops low on the edge where EN falls, and IREF stays fed. To keep the deck
* short the evaluation runs at k = 0 and EN falls after the fourth row is
* read, once every block has been through its active states and every sense
* latch holds a bit.

.param vdd=1.8
.include $ROOT/spice/isaprint_core.spice
.include $ROOT/build/isaprint_seq_gates.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xcore vdd 0 iref t0 t1 t2 t3 pd clamp preset start fullon
+ a0 a1 a2 a3 wlen purge preb blhold sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 isaprint_core

Xseq vdd 0 clk_pin rst_pin en_pin trim0_pin trim1_pin trim2_pin trim3_pin
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ t0 t1 t2 t3 pd clamp preset start fullon purge blhold preb wlen sae a0 a1 a2 a3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ row0 row1 row2 row3 valid done isaprint_seq_gates

* output pins into 5 fF each
Cdone  done  0 5f
Cvalid valid 0 5f
Crow0  row0  0 5f
Crow1  row1  0 5f
Crow2  row2  0 5f
Crow3  row3  0 5f
Cdo0   dout0  0 5f
Cdo1   dout1  0 5f
Cdo2   dout2  0 5f
Cdo3   dout3  0 5f
Cdo4   dout4  0 5f
Cdo5   dout5  0 5f
Cdo6   dout6  0 5f
Cdo7   dout7  0 5f
Cdo8   dout8  0 5f
Cdo9   dout9  0 5f
Cdo10  dout10 0 5f
Cdo11  dout11 0 5f
Cdo12  dout12 0 5f
Cdo13  dout13 0 5f
Cdo14  dout14 0 5f
Cdo15  dout15 0 5f

.include $ROOT/bench/host.inc

* ----------------------------------------------------------------------------
* Host stimulus
* ----------------------------------------------------------------------------
* EN falls at 3.0 us, the falling edge of the 60th clock, and CLK stays low.
.param en_rise=1.3u en_fall=3.0u pulses=60
.param code=0 recode=0 t_recode=3u
.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/host_clock.inc
.include $ROOT/bench/host_drivers.inc

.save vdd#branch v(done) v(en_pin) v(pd) v(xcore.vvdd)
* KLU: the default solver's figures, and the extracted array's coupled nets
* solved several times faster (design failures list).
.option klu
.tran 10n 4.5u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran iavg avg i(vdd) from=4u to=4.5u
.meas tran idd_na param='-iavg*1e9'
.meas tran vvdd_off_mv find v(xcore.vvdd) at=4.5u

.end
