* ============================================================================
* stimulus.inc  Host reset, enable, trim and votes
* ============================================================================
* Set by .param in the deck: en_rise and en_fall (EN edges), code (TRIM when
* EN rises) and, from t_recode on, recode, and votes (VOTES, held). The clock is the sequencer's own:
* host_clock.inc for the mapped sequencer, sequencer_rtl.inc for the RTL.

Vrst   rst_src   0 pwl(0 0 0.2u 0 0.2002u {vdd})
Ven    en_src    0 pwl(0 0 {en_rise} 0 {en_rise+0.2n} {vdd} {en_fall} {vdd} {en_fall+0.2n} 0)
Vtrim0 trim0_src 0 pwl(0 {vdd*(code-2*floor(code/2))} {t_recode} {vdd*(code-2*floor(code/2))} {t_recode+0.2n} {vdd*(recode-2*floor(recode/2))})
Vtrim1 trim1_src 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/(2*2)))} {t_recode} {vdd*(floor(code/2)-2*floor(code/(2*2)))} {t_recode+0.2n} {vdd*(floor(recode/2)-2*floor(recode/(2*2)))})
Vtrim2 trim2_src 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/(2*4)))} {t_recode} {vdd*(floor(code/4)-2*floor(code/(2*4)))} {t_recode+0.2n} {vdd*(floor(recode/4)-2*floor(recode/(2*4)))})
Vtrim3 trim3_src 0 pwl(0 {vdd*floor(code/8)} {t_recode} {vdd*floor(code/8)} {t_recode+0.2n} {vdd*floor(recode/8)})
Vvote0 vote0_src 0 {vdd*(votes-2*floor(votes/2))}
Vvote1 vote1_src 0 {vdd*floor(votes/2)}
