* ============================================================================
* purge_controls.inc  Core controls from a read through OFF to FULLON
* ============================================================================
* The sequencer's levels on the core pins, set by .param in the deck:
* powered (1 starts at the end of a read, 0 starts in OFF), t_off (PD,
* CLAMP, PURGE and BLHOLD rise, FULLON falls), t_arm, t_start and t_full.
* The code is k = 0, the address 0.

.param edge=0.2n

* ----------------------------------------------------------------------------
* Stepped controls
* ----------------------------------------------------------------------------
Vpd_s     pd_s     0 pwl(0 {vdd*(1-powered)} {t_off} {vdd*(1-powered)} {t_off+edge} {vdd}
+                        {t_arm} {vdd} {t_arm+edge} 0)
Vclamp_s  clamp_s  0 pwl(0 {vdd*(1-powered)} {t_off} {vdd*(1-powered)} {t_off+edge} {vdd}
+                        {t_start} {vdd} {t_start+edge} 0)
Vpreset_s preset_s 0 pwl(0 0 {t_arm} 0 {t_arm+edge} {vdd} {t_start} {vdd} {t_start+edge} 0)
Vstart_s  start_s  0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_full} {vdd} {t_full+edge} 0)
Vfullon_s fullon_s 0 pwl(0 {vdd*powered} {t_off} {vdd*powered} {t_off+edge} 0
+                        {t_full} 0 {t_full+edge} {vdd})
Vpurge_s  purge_s  0 pwl(0 {vdd*(1-powered)} {t_off} {vdd*(1-powered)} {t_off+edge} {vdd}
+                        {t_arm} {vdd} {t_arm+edge} 0)
Vblhold_s blhold_s 0 pwl(0 {vdd*(1-powered)} {t_off} {vdd*(1-powered)} {t_off+edge} {vdd}
+                        {t_full} {vdd} {t_full+edge} 0)

* ----------------------------------------------------------------------------
* Held controls
* ----------------------------------------------------------------------------
Vhigh_s   high_s   0 {vdd}
Vlow_s    low_s    0 0

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
Xbpd     pd_s     0 0 vdd vdd pd     sky130_fd_sc_hd__buf_2
Xbclamp  clamp_s  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
Xbpreset preset_s 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xbstart  start_s  0 0 vdd vdd start  sky130_fd_sc_hd__buf_2
Xbfullon fullon_s 0 0 vdd vdd fullon sky130_fd_sc_hd__buf_2
Xbpurge  purge_s  0 0 vdd vdd purge  sky130_fd_sc_hd__buf_2
Xbblhold blhold_s 0 0 vdd vdd blhold sky130_fd_sc_hd__buf_2
Xbpreb   high_s   0 0 vdd vdd preb   sky130_fd_sc_hd__buf_2
Xbwlen   low_s    0 0 vdd vdd wlen   sky130_fd_sc_hd__buf_2
Xbsae    low_s    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
Xbt3     low_s    0 0 vdd vdd t3     sky130_fd_sc_hd__buf_2
Xbt2     low_s    0 0 vdd vdd t2     sky130_fd_sc_hd__buf_2
Xbt1     low_s    0 0 vdd vdd t1     sky130_fd_sc_hd__buf_2
Xbt0     low_s    0 0 vdd vdd t0     sky130_fd_sc_hd__buf_2
Xba3     low_s    0 0 vdd vdd a3     sky130_fd_sc_hd__buf_2
Xba2     low_s    0 0 vdd vdd a2     sky130_fd_sc_hd__buf_2
Xba1     low_s    0 0 vdd vdd a1     sky130_fd_sc_hd__buf_2
Xba0     low_s    0 0 vdd vdd a0     sky130_fd_sc_hd__buf_2
