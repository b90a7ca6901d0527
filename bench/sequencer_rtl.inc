* ============================================================================
* sequencer_rtl.inc  RTL sequencer in d_cosim with kit-cell bridges
* ============================================================================
* Host pins enter Icarus from their drivers' outputs, except the clock,
* which is a digital source. Each control leaves through a buffer on VDD, and
* each sense amplifier output is loaded by a buffer input before it is
* sampled.

* ----------------------------------------------------------------------------
* Sense outputs into the sequencer
* ----------------------------------------------------------------------------
Xld0  d0  0 0 vdd vdd dl0  sky130_fd_sc_hd__buf_2
Xld1  d1  0 0 vdd vdd dl1  sky130_fd_sc_hd__buf_2
Xld2  d2  0 0 vdd vdd dl2  sky130_fd_sc_hd__buf_2
Xld3  d3  0 0 vdd vdd dl3  sky130_fd_sc_hd__buf_2
Xld4  d4  0 0 vdd vdd dl4  sky130_fd_sc_hd__buf_2
Xld5  d5  0 0 vdd vdd dl5  sky130_fd_sc_hd__buf_2
Xld6  d6  0 0 vdd vdd dl6  sky130_fd_sc_hd__buf_2
Xld7  d7  0 0 vdd vdd dl7  sky130_fd_sc_hd__buf_2
Xld8  d8  0 0 vdd vdd dl8  sky130_fd_sc_hd__buf_2
Xld9  d9  0 0 vdd vdd dl9  sky130_fd_sc_hd__buf_2
Xld10 d10 0 0 vdd vdd dl10 sky130_fd_sc_hd__buf_2
Xld11 d11 0 0 vdd vdd dl11 sky130_fd_sc_hd__buf_2
Xld12 d12 0 0 vdd vdd dl12 sky130_fd_sc_hd__buf_2
Xld13 d13 0 0 vdd vdd dl13 sky130_fd_sc_hd__buf_2
Xld14 d14 0 0 vdd vdd dl14 sky130_fd_sc_hd__buf_2
Xld15 d15 0 0 vdd vdd dl15 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Thresholds at half the supply, 50 ps into the logic and 0.3 ns of
* clock-to-output, near a kit flop's at tt.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/isaprint_seq.vvp"] delay=300p

* The host clock: 20 MHz, first rising edge at 25 ns and 250 ps later in
* the logic, near the analog pin's buffer and bridge. It reaches only the
* sequencer, and as an analog pin its edges, two a cycle, set the time step
* of the whole core: 0 to 1.3 us of the evaluation, with no control moving,
* took 128 s with it and 20 s with this source (tt, seed 1).
Vclkc clk_cntl 0 1
Aclk  clk_cntl clk_d host_clock
.model host_clock d_osc cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5
+ init_phase=0 rise_delay=250p fall_delay=250p

Ain [rst_pin en_pin trim3_pin trim2_pin trim1_pin trim0_pin vote1_pin vote0_pin
+ dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0]
+ [rst_d en_d trim3_d trim2_d trim1_d trim0_d vote1_d vote0_d
+ dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] bridge_in

Aseq [clk_d rst_d en_d trim3_d trim2_d trim1_d trim0_d vote1_d vote0_d
+ dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [pd_d clamp_d preset_d start_d fullon_d purge_d blhold_d preb_d wlen_d sae_d
+ t3_d t2_d t1_d t0_d a3_d a2_d a1_d a0_d
+ done_d valid_d row3_d row2_d row1_d row0_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dmask15_d dmask14_d dmask13_d dmask12_d dmask11_d dmask10_d dmask9_d dmask8_d
+ dmask7_d dmask6_d dmask5_d dmask4_d dmask3_d dmask2_d dmask1_d dmask0_d] sequencer_rtl

Aout [pd_d clamp_d preset_d start_d fullon_d purge_d blhold_d preb_d wlen_d sae_d
+ t3_d t2_d t1_d t0_d a3_d a2_d a1_d a0_d]
+ [pd_q clamp_q preset_q start_q fullon_q purge_q blhold_q preb_q wlen_q sae_q
+ t3_q t2_q t1_q t0_q a3_q a2_q a1_q a0_q] bridge_out

Apins [done_d valid_d row3_d row2_d row1_d row0_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [done valid row3 row2 row1 row0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] bridge_out

Amask [dmask15_d dmask14_d dmask13_d dmask12_d dmask11_d dmask10_d dmask9_d dmask8_d
+ dmask7_d dmask6_d dmask5_d dmask4_d dmask3_d dmask2_d dmask1_d dmask0_d]
+ [dmask15 dmask14 dmask13 dmask12 dmask11 dmask10 dmask9 dmask8
+ dmask7 dmask6 dmask5 dmask4 dmask3 dmask2 dmask1 dmask0] bridge_out

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
Xbpd     pd_q     0 0 vdd vdd pd     sky130_fd_sc_hd__buf_2
Xbclamp  clamp_q  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
Xbpreset preset_q 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xbstart  start_q  0 0 vdd vdd start  sky130_fd_sc_hd__buf_2
Xbfullon fullon_q 0 0 vdd vdd fullon sky130_fd_sc_hd__buf_2
Xbpurge  purge_q  0 0 vdd vdd purge  sky130_fd_sc_hd__buf_2
Xbblhold blhold_q 0 0 vdd vdd blhold sky130_fd_sc_hd__buf_2
Xbpreb   preb_q   0 0 vdd vdd preb   sky130_fd_sc_hd__buf_2
Xbwlen   wlen_q   0 0 vdd vdd wlen   sky130_fd_sc_hd__buf_2
Xbsae    sae_q    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
Xbt3     t3_q     0 0 vdd vdd t3     sky130_fd_sc_hd__buf_2
Xbt2     t2_q     0 0 vdd vdd t2     sky130_fd_sc_hd__buf_2
Xbt1     t1_q     0 0 vdd vdd t1     sky130_fd_sc_hd__buf_2
Xbt0     t0_q     0 0 vdd vdd t0     sky130_fd_sc_hd__buf_2
Xba3     a3_q     0 0 vdd vdd a3     sky130_fd_sc_hd__buf_2
Xba2     a2_q     0 0 vdd vdd a2     sky130_fd_sc_hd__buf_2
Xba1     a1_q     0 0 vdd vdd a1     sky130_fd_sc_hd__buf_2
Xba0     a0_q     0 0 vdd vdd a0     sky130_fd_sc_hd__buf_2
