core_leak: supply current of the analog core held in OFF
* ============================================================================
* core_leak.sp  Power-down current of the core alone
* ============================================================================
* The core's controls sit at their OFF levels from kit buffers on the host's
* supply, so only the core draws from VDD. The sequencer's own leakage is
* the powerdown bench's.

.param vdd=1.8
.include $ROOT/spice/isaprint_core.spice

Xcore vdd 0 iref t0 t1 t2 t3 pd clamp preset start fullon
+ a0 a1 a2 a3 wlen purge preb blhold sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 isaprint_core

.include $ROOT/bench/host.inc

* ----------------------------------------------------------------------------
* OFF levels
* ----------------------------------------------------------------------------
Xhigh  vdd_host 0 0 vdd_host vdd_host high sky130_fd_sc_hd__buf_2
Xlow   0        0 0 vdd_host vdd_host low  sky130_fd_sc_hd__buf_2
Xpd     high 0 0 vdd_host vdd_host pd     sky130_fd_sc_hd__buf_2
Xclamp  high 0 0 vdd_host vdd_host clamp  sky130_fd_sc_hd__buf_2
Xpurge  high 0 0 vdd_host vdd_host purge  sky130_fd_sc_hd__buf_2
Xblhold high 0 0 vdd_host vdd_host blhold sky130_fd_sc_hd__buf_2
Xpreb   high 0 0 vdd_host vdd_host preb   sky130_fd_sc_hd__buf_2
Xpreset low  0 0 vdd_host vdd_host preset sky130_fd_sc_hd__buf_2
Xstart  low  0 0 vdd_host vdd_host start  sky130_fd_sc_hd__buf_2
Xfullon low  0 0 vdd_host vdd_host fullon sky130_fd_sc_hd__buf_2
Xwlen   low  0 0 vdd_host vdd_host wlen   sky130_fd_sc_hd__buf_2
Xsae    low  0 0 vdd_host vdd_host sae    sky130_fd_sc_hd__buf_2
Xa0     low  0 0 vdd_host vdd_host a0     sky130_fd_sc_hd__buf_2
Xa1     low  0 0 vdd_host vdd_host a1     sky130_fd_sc_hd__buf_2
Xa2     low  0 0 vdd_host vdd_host a2     sky130_fd_sc_hd__buf_2
Xa3     low  0 0 vdd_host vdd_host a3     sky130_fd_sc_hd__buf_2
Xt0     high 0 0 vdd_host vdd_host t0     sky130_fd_sc_hd__buf_2
Xt1     high 0 0 vdd_host vdd_host t1     sky130_fd_sc_hd__buf_2
Xt2     high 0 0 vdd_host vdd_host t2     sky130_fd_sc_hd__buf_2
Xt3     high 0 0 vdd_host vdd_host t3     sky130_fd_sc_hd__buf_2

* sense outputs into kit buffer inputs, as the sequencer loads them
Xld0  d0  0 0 vdd_host vdd_host dl0  sky130_fd_sc_hd__buf_2
Xld1  d1  0 0 vdd_host vdd_host dl1  sky130_fd_sc_hd__buf_2
Xld2  d2  0 0 vdd_host vdd_host dl2  sky130_fd_sc_hd__buf_2
Xld3  d3  0 0 vdd_host vdd_host dl3  sky130_fd_sc_hd__buf_2
Xld4  d4  0 0 vdd_host vdd_host dl4  sky130_fd_sc_hd__buf_2
Xld5  d5  0 0 vdd_host vdd_host dl5  sky130_fd_sc_hd__buf_2
Xld6  d6  0 0 vdd_host vdd_host dl6  sky130_fd_sc_hd__buf_2
Xld7  d7  0 0 vdd_host vdd_host dl7  sky130_fd_sc_hd__buf_2
Xld8  d8  0 0 vdd_host vdd_host dl8  sky130_fd_sc_hd__buf_2
Xld9  d9  0 0 vdd_host vdd_host dl9  sky130_fd_sc_hd__buf_2
Xld10 d10 0 0 vdd_host vdd_host dl10 sky130_fd_sc_hd__buf_2
Xld11 d11 0 0 vdd_host vdd_host dl11 sky130_fd_sc_hd__buf_2
Xld12 d12 0 0 vdd_host vdd_host dl12 sky130_fd_sc_hd__buf_2
Xld13 d13 0 0 vdd_host vdd_host dl13 sky130_fd_sc_hd__buf_2
Xld14 d14 0 0 vdd_host vdd_host dl14 sky130_fd_sc_hd__buf_2
Xld15 d15 0 0 vdd_host vdd_host dl15 sky130_fd_sc_hd__buf_2

* The sense latches hold their last bit in OFF. Without a bit the operating
* point leaves them balanced at their trip point, drawing tens of uA, so
* each starts from 0.
.ic v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0 v(d7)=0
+ v(d8)=0 v(d9)=0 v(d10)=0 v(d11)=0 v(d12)=0 v(d13)=0 v(d14)=0 v(d15)=0

.save vdd#branch v(xcore.vvdd)
* KLU: the default solver's figures, and the extracted array's coupled nets
* solved several times faster (design failures list).
.option klu
.tran 10n 1.5u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.meas tran iavg avg i(vdd) from=1u to=1.5u
.meas tran idd_na param='-iavg*1e9'
.meas tran vvdd_off_mv find v(xcore.vvdd) at=1.5u

.end
