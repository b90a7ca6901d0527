* ============================================================================
* evaluation_timing.inc  Host timing of one evaluation at k = 15
* ============================================================================
* EN rises with the reset's release, as at a wake-up, so the evaluation
* waits for the whole purge, and falls well after DONE. TRIM is 15 when EN
* rises and drops to 0 during the ramp. t_off_entry is the clock edge at
* which the core returns to OFF, one cycle after the last row is taken: the
* first ARM at 0.625 us plus 139 cycles (ARM 4, RAMP 84, FULLON 2, READ 48,
* and the one that ends the read).
.param en_rise=0.2u en_fall=8u pulses=1000 t_off_entry=7.575u
.param code=15 recode=0 t_recode=3u votes=0 sense_half=150n t_sense_end=50u
