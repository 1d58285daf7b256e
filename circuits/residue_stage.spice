.subckt residue_stage vinp vinm outp outm cinp cinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b vdd vss

* CAPACITORS AND SWITCHES
Xarray vinp vinm outp outm sump summ vcmi refp refn cinp cinm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b vdd vss array

* AMPLIFIER
* sump carries C1p, whose bottom plate is on outp: it feeds the inverting input.
Xota summ sump outp outm vcmc vbp vbpc vbn vbnc vdd vss ota
Xcmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b wk wk_b vdd vss cmfb
.ends residue_stage
