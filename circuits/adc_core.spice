.include residue_stage.spice

.subckt adc_core vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd vss

* BIAS AND REFERENCE LADDER
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss bias

* RESIDUE STAGE
Xresidue vinp vinm outp outm cinp cinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b vdd vss residue_stage

* COMPARATORS
* lo swaps only the signal pair, so it trips at -Vref/4 and the zero digit exists.
Xhi cinp cinm thp thm cmp_clk hi vdd vss comparator
Xlo cinm cinp thp thm cmp_clk lo vdd vss comparator

* PHASES
Xphases clk sample_next amplify_next swap_next hi lo rst_n
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b cmp_clk vdd vss phase_generator

.ends adc_core
