* ============================================================================
* host_clock.inc  Host clock pin for the mapped sequencer
* ============================================================================
* 20 MHz, first rising edge at 25 ns, through a kit buffer on the host's own
* supply. Set by .param in the deck: pulses (clock cycles before CLK stops
* low).

Vclk   clk_src   0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n {pulses})
Xhclk  clk_src   0 0 vdd_host vdd_host clk_pin   sky130_fd_sc_hd__buf_2
Cpinc  clk_pin   0 5f
