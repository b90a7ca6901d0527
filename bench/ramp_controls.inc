* ============================================================================
* ramp_controls.inc  Power-up controls through kit buffers
* ============================================================================
* The state sequence of one power-up (OFF, ARM, RAMP, FULLON) as the
* sequencer drives it, with the times set by .param in the deck: t_arm
* (PD falls, PRESET rises), t_start (CLAMP and PRESET fall, START rises) and
* t_full (START falls, FULLON rises). T3..T0 is the code k.

.param edge=0.2n

Vpd_s     pd_s     0 pwl(0 {vdd} {t_arm} {vdd} {t_arm+edge} 0)
Vclamp_s  clamp_s  0 pwl(0 {vdd} {t_start} {vdd} {t_start+edge} 0)
Vpreset_s preset_s 0 pwl(0 0 {t_arm} 0 {t_arm+edge} {vdd} {t_start} {vdd} {t_start+edge} 0)
Vstart_s  start_s  0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_full} {vdd} {t_full+edge} 0)
Vfullon_s fullon_s 0 pwl(0 0 {t_full} 0 {t_full+edge} {vdd})
Vt0_s     t0_s     0 {vdd*(code-2*floor(code/2))}
Vt1_s     t1_s     0 {vdd*(floor(code/2)-2*floor(code/(2*2)))}
Vt2_s     t2_s     0 {vdd*(floor(code/4)-2*floor(code/(2*4)))}
Vt3_s     t3_s     0 {vdd*floor(code/8)}

Xbpd     pd_s     0 0 vdd vdd pd     sky130_fd_sc_hd__buf_2
Xbclamp  clamp_s  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
Xbpreset preset_s 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xbstart  start_s  0 0 vdd vdd start  sky130_fd_sc_hd__buf_2
Xbfullon fullon_s 0 0 vdd vdd fullon sky130_fd_sc_hd__buf_2
Xbt0     t0_s     0 0 vdd vdd t0     sky130_fd_sc_hd__buf_2
Xbt1     t1_s     0 0 vdd vdd t1     sky130_fd_sc_hd__buf_2
Xbt2     t2_s     0 0 vdd vdd t2     sky130_fd_sc_hd__buf_2
Xbt3     t3_s     0 0 vdd vdd t3     sky130_fd_sc_hd__buf_2
