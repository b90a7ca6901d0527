* ============================================================================
* voted_timing.inc  Host timing of a voted evaluation at k = 15
* ============================================================================
* EN rises with the reset's release and stays high past the end of the run,
* so the sequencer goes from the first power-up of row 0 into the second.
* TRIM is held at 15, and VOTES = 3 gives seven power-ups a row. The core
* enters OFF after the first power-up's read on the edge at 5.325 us.
.param en_rise=0.2u en_fall=20u pulses=1000 t_off_entry=5.325u
.param code=15 recode=15 t_recode=3u votes=3 sense_half=5.1u t_sense_end=50u
