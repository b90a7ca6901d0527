* ============================================================================
* powerdown_timing.inc  Host timing of the power-down bench, k = 0
* ============================================================================
* One evaluation at k = 0 from the reset's release. DONE rises at 3.825 us
* and the sequencer's clock gate closes 8 cycles later. EN falls at 4.95 us,
* the falling edge of the 99th clock, and CLK stays low. The core enters OFF
* on the edge at 3.825 us, where DONE rises.
.param en_rise=0.2u en_fall=4.95u pulses=99 t_off_entry=3.825u
.param code=0 recode=0 t_recode=3u votes=0 sense_half=150n t_sense_end=3.9u
