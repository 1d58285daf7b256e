residue stage step for the model
* The residue stage with its bias and both comparators, from its operating
* point in the wake-up state. The wake-up ends half a clock in, sampling
* runs up to the fifth edge as in the converter after reset, and the first
* amplification is held for 200 ns to give the final value. The controls
* follow the phase generator's order at each edge: summing side open at
* 0.3 ns, bottom plates at 0.8 ns, the new phase closed at 2 ns.

.param tper=41.6667n
.param te={5*tper}
.param tlong=200n
.param t1={te+0.3n}
.param t2={te+0.8n}
.param t3={te+2n}
.param tw={tper/2}
.csparam tper={tper}
.csparam te={te}
.csparam tlong={tlong}

* A step of a few tenths of a millivolt on 0.4 V needs a tight tolerance.
.options reltol=1e-4

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.75
Vrefn refn_src 0 0.35
Rrefp refp_src refp 50
Rrefn refn_src refn 50

* FULL-SCALE INPUT
* 0.4 V differential gives d1 = +1 and a residue of +0.4 V.
Einp vinp_src 0 vcm 0 1
Vhalfp vinp_hi vinp_src 0.2
Einm vinm_src 0 vcm 0 1
Vhalfm vinm_lo vinm_src -0.2
Rinp vinp_hi vinp 500
Rinm vinm_lo vinm 500

* CONTROLS
* Sampling with C3 as the load, then C2 on the DAC bus at +1.
Vps ps 0 PWL(0 {vdd} {t2} {vdd} {t2+100p} 0)
Vpsb ps_b 0 PWL(0 0 {t2} 0 {t2+100p} {vdd})
Vpse pse 0 PWL(0 {vdd} {t1} {vdd} {t1+100p} 0)
Vpa pa 0 PWL(0 0 {t3} 0 {t3+100p} {vdd})
Vpab pa_b 0 PWL(0 {vdd} {t3} {vdd} {t3+100p} 0)
Vpd2 pd2 0 PWL(0 0 {t3} 0 {t3+100p} {vdd})
Vpd2b pd2_b 0 PWL(0 {vdd} {t3} {vdd} {t3+100p} 0)
Vpd3 pd3 0 0
Vpd3b pd3_b 0 {vdd}
Vpd2e pd2e 0 {vdd}
Vpd3e pd3e 0 0
Vpl2 pl2 0 0
Vpl2b pl2_b 0 {vdd}
Vpl3 pl3 0 {vdd}
Vpl3b pl3_b 0 0
Vpl2e pl2e 0 0
Vpl3e pl3e 0 {vdd}
Vdp dp 0 PWL(0 0 {t3} 0 {t3+100p} {vdd})
Vdpb dp_b 0 PWL(0 {vdd} {t3} {vdd} {t3+100p} 0)
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Vdz dz 0 PWL(0 {vdd} {t2} {vdd} {t2+100p} 0)
Vdzb dz_b 0 PWL(0 0 {t2} 0 {t2+100p} {vdd})

* WAKE-UP AND CMFB PHASES
* The refresh capacitors sit on cm1 through the wake-up, share on cm2 in
* the sampling phases after it and return to cm1 for the amplification.
* At every edge the phase in use opens at 0.3 ns and the next one closes
* at 0.8 ns.
Vwk wk 0 PWL(0 {vdd} {tw} {vdd} {tw+100p} 0)
Vwkb wk_b 0 PWL(0 0 {tw} 0 {tw+100p} {vdd})
Vcm1 cm1 0 PWL(0 {vdd} {tper+0.3n} {vdd} {tper+0.4n} 0 {te+0.8n} 0 {te+0.9n} {vdd})
Vcm1b cm1_b 0 PWL(0 0 {tper+0.3n} 0 {tper+0.4n} {vdd} {te+0.8n} {vdd} {te+0.9n} 0)
Vcm2 cm2 0 PWL(0 0 {tper+0.8n} 0 {tper+0.9n} {vdd}
+ {2*tper+0.3n} {vdd} {2*tper+0.4n} 0 {2*tper+0.8n} 0 {2*tper+0.9n} {vdd}
+ {3*tper+0.3n} {vdd} {3*tper+0.4n} 0 {3*tper+0.8n} 0 {3*tper+0.9n} {vdd}
+ {4*tper+0.3n} {vdd} {4*tper+0.4n} 0 {4*tper+0.8n} 0 {4*tper+0.9n} {vdd}
+ {te+0.3n} {vdd} {te+0.4n} 0)
Vcm2b cm2_b 0 PWL(0 {vdd} {tper+0.8n} {vdd} {tper+0.9n} 0
+ {2*tper+0.3n} 0 {2*tper+0.4n} {vdd} {2*tper+0.8n} {vdd} {2*tper+0.9n} 0
+ {3*tper+0.3n} 0 {3*tper+0.4n} {vdd} {3*tper+0.8n} {vdd} {3*tper+0.9n} 0
+ {4*tper+0.3n} 0 {4*tper+0.4n} {vdd} {4*tper+0.8n} {vdd} {4*tper+0.9n} 0
+ {te+0.3n} 0 {te+0.4n} {vdd})

* COMPARATOR CLOCK
* Evaluation from just after each falling edge, reset at the next edge.
Vclk cmp_clk_src 0 PULSE(0 {vdd} {tper/2+0.8n} 100p 100p {tper/2-100p} {tper})
Rclk cmp_clk_src cmp_clk 100

* STAGE, BIAS, COMPARATORS
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd 0 bias
Xstage vinp vinm outp outm cinp cinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b vdd 0 residue_stage
Xhi cinp cinm thp thm cmp_clk hi vdd 0 comparator
Xlo cinm cinp thp thm cmp_clk lo vdd 0 comparator
Xhiload hi_next hi vdd 0 sg13g2_inv_1
Xloload lo_next lo vdd 0 sg13g2_inv_1
.include ../circuits/residue_stage.spice

.save v(outp) v(outm)

.control
let tstop = te + tlong
tran 0.1n $&tstop 0 0.5n
let residue = v(outp) - v(outm)
* the whole step, for the datasheet's plot
wrdata residue.txt residue
let t30 = te + 30n
let tcapture = te + tper + 0.3n
let tfinal = tstop - 2n
* A failed measure keeps its last value, so each starts at a sentinel.
let early = -100
let captured = -100
let final = -100
meas tran early find residue at=$&t30
meas tran captured find residue at=$&tcapture
meas tran final find residue at=$&tfinal
if final > -10
  echo "residue_30ns_v = $&early"
  echo "residue_capture_v = $&captured"
  echo "residue_final_v = $&final"
else
  echo "no final residue"
end
.endc
.end
