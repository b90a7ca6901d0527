* ============================================================================
* energy_sequencer_timing.inc  Host timing of the energy bench's sequencer run
* ============================================================================
* EN rises with the reset's release, and the sequencer runs the purge, ARM,
* the RAMP of k = 0, FULLON and the read of rows 0 and 1. EN falls at 1.7 us,
* the falling edge of the 34th clock, and CLK stays low. The stand-in sense
* outputs change once a row and hold from 1.8 us.
.param en_rise=0.2u en_fall=1.7u pulses=34
.param code=0 recode=0 t_recode=3u votes=0 sense_half=150n t_sense_end=1.8u
