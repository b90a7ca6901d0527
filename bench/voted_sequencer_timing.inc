* ============================================================================
* voted_sequencer_timing.inc  Host timing of the voted sequencer run, k = 0
* ============================================================================
* EN rises with the reset's release and stays high past the end of the run.
* TRIM is held at 0 and VOTES = 3, and each power-up (27 cycles) changes the
* stand-in sense outputs once.
.param en_rise=0.2u en_fall=20u pulses=1000
.param code=0 recode=0 t_recode=3u votes=3 sense_half=1.35u t_sense_end=50u
