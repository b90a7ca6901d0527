* ============================================================================
* evaluation_timing.inc  Host timing of one evaluation at k = 15
* ============================================================================
* EN rises 1.1 us after reset, as the 23-cycle purge ends, and falls
* after DONE. TRIM is 15 when EN rises and drops to 0 during the ramp.
.param en_rise=1.3u en_fall=8.7u pulses=1000
.param code=15 recode=0 t_recode=3u
