* ============================================================================
* host_drivers.inc  Host drivers of the logic pins
* ============================================================================
* Kit buffers on the host's own supply, so their current is not the macro's.

Xhrst  rst_src   0 0 vdd_host vdd_host rst_pin   sky130_fd_sc_hd__buf_2
Xhen   en_src    0 0 vdd_host vdd_host en_pin    sky130_fd_sc_hd__buf_2
Xhtr0  trim0_src 0 0 vdd_host vdd_host trim0_pin sky130_fd_sc_hd__buf_2
Xhtr1  trim1_src 0 0 vdd_host vdd_host trim1_pin sky130_fd_sc_hd__buf_2
Xhtr2  trim2_src 0 0 vdd_host vdd_host trim2_pin sky130_fd_sc_hd__buf_2
Xhtr3  trim3_src 0 0 vdd_host vdd_host trim3_pin sky130_fd_sc_hd__buf_2
Xhvo0  vote0_src 0 0 vdd_host vdd_host vote0_pin sky130_fd_sc_hd__buf_2
Xhvo1  vote1_src 0 0 vdd_host vdd_host vote1_pin sky130_fd_sc_hd__buf_2
Cpinr  rst_pin   0 5f
Cpine  en_pin    0 5f
Cpint0 trim0_pin 0 5f
Cpint1 trim1_pin 0 5f
Cpint2 trim2_pin 0 5f
Cpint3 trim3_pin 0 5f
Cpinv0 vote0_pin 0 5f
Cpinv1 vote1_pin 0 5f
