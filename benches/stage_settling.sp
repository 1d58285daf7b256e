residue stage settling and static error, extracted stage
* The drawn stage with the schematic bias, comparators and phase generator.
* The phase state is driven from the deck after the converter's power-up
* and wake-up (with the clock paused in its middle), and phase 2, the
* first amplification, is stretched to 300 ns by a long low clock half
* only, so the comparators still evaluate 20.8 ns after the edge and
* their kickback lands inside the 30 ns window as at 24 MHz.

.param tper=41.6667n

.include paused_wakeup.inc

.param tedge={tstart+2*tper}
.param tlong=300n
.csparam tedge={tedge}
.csparam tlong={tlong}

* One run, or with runs=2 a second with one more edge before the pause.
.param runs=1
.csparam runs={runs}

* A 0.4 mV error on a 0.4 V step needs a tighter tolerance than the rest.
.options reltol=1e-4

* SUPPLY AND REFERENCE
* Power-up from zero: no operating point is solved, so no latch starts
* metastable and the bias must start by itself.
Vdd vdd 0 PWL(0 0 50n {vdd})
Vrefp refp_src 0 0.75
Vrefn refn_src 0 0.35
Rrefp refp_src refp 50
Rrefn refn_src refn 50

* CLOCK AND RESET
* 24 MHz for the first nfirst edges and again from edge nresume up to
* the edge of phase 2, then one pulse and a long low half.
Vclk_first clk_src clk_rest PULSE(0 {vdd} {tper-50p} 100p 100p {tper/2-100p} {tper} {nfirst})
Vclk clk_rest clk_mid PULSE(0 {vdd} {nresume*tper-50p} 100p 100p {tper/2-100p} {tper} {nwake+3-nresume})
Vlong clk_mid 0 PULSE(0 {vdd} {tedge-50p} 100p 100p {tper/2-100p} {2*tlong} 1)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+100p} {vdd})
Rrst rst_src rst_n 100

* PHASE STATE
* Presented a phase ahead, 0.3 ns after each edge, as the sequencer does.
Vsample sample_src 0 PWL(0 {vdd} {tedge-tper+0.3n} {vdd} {tedge-tper+0.4n} 0)
Vamplify amplify_src 0 PWL(0 0 {tedge-tper+0.3n} 0 {tedge-tper+0.4n} {vdd})
Vswap swap_src 0 PWL(0 0 {tedge+0.3n} 0 {tedge+0.4n} {vdd})
Rsample sample_src sample_next 100
Ramplify amplify_src amplify_next 100
Rswap swap_src swap_next 100

* FULL-SCALE INPUT
* 0.4 V differential gives d = +1, so C2 takes refp - refn.
Einp vinp_src 0 vcm 0 1
Vdp vinp_hi vinp_src 0.2
Einm vinm_src 0 vcm 0 1
Vdm vinm_lo vinm_src -0.2
Rinp vinp_hi vinp 500
Rinm vinm_lo vinm 500

* STAGE, BIAS, COMPARATORS, PHASES
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd 0 bias
Xstage vinp vinm outp outm cinp cinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b vdd 0 residue_stage
* lo swaps only the signal pair, so it trips at -Vref/4.
Xhi cinp cinm thp thm cmp_clk hi vdd 0 comparator
Xlo cinm cinp thp thm cmp_clk lo vdd 0 comparator
Xphases clk sample_next amplify_next swap_next hi lo rst_n
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b cmp_clk vdd 0 phase_generator
.include ../circuits/bias.spice
.include ../circuits/comparator.spice
.include ../circuits/phase_generator.spice

.save v(outp) v(outm) v(vinp) v(vinm) v(refp) v(refn) v(hi) v(lo) v(vdd)

.control
let tstop = tedge + tlong - 1n

* CMFB STATES
* A second run with three clock edges before the pause instead of two
* meets phase 2 after an odd number of edges, so a phase state that
* alternated with the clock from power-up would meet phase 2 in each of
* its states. The figures are the worst of the runs.
set edge_list = ( 2 )
if runs > 1.5
  set edge_list = ( 2 3 )
end
set settle_worst = -1
set final_worst = 0
set static_worst = -1
set digit_worst = 0
set vref_worst = 0
set settled = 0
set judged = 0
foreach edges $edge_list
  alterparam nfirst = $edges
  reset
  tran 0.1n $&tstop 0 0.5n uic
  let residue = v(outp) - v(outm)
  let vin = v(vinp) - v(vinm)
  let vref = v(refp) - v(refn)
  let t30 = tedge + 30n
  let tfinal = tedge + tlong - 5n
* The input and the digit of phase 2 are read just before its edge.
  let tsample = tedge - 2n

* A failed measure keeps its last value, so every one starts at a sentinel.
  let early = -100
  let final = -100
  let vin_s = -100
  let vref_f = -100
  let hi_s = -100
  let lo_s = -100
  let vdd_s = -100
  meas tran early find residue at=$&t30
  meas tran final find residue at=$&tfinal
  meas tran vin_s find vin at=$&tsample
  meas tran vref_f find vref at=$&tfinal
  meas tran hi_s find v(hi) at=$&tsample
  meas tran lo_s find v(lo) at=$&tsample
  meas tran vdd_s find v(vdd) at=$&tsample

  if early > -10
    if final > -10
      let settle_error_mv = 1000*abs(early - final)
      let final_mv = 1000*final
      echo "$edges edges before the pause: settling error $&settle_error_mv mV, final $&final_mv mV"
      let settled = $settled + 1
      set settled = "$&settled"
      if settle_error_mv > $settle_worst
        set settle_worst = "$&settle_error_mv"
        set final_worst = "$&final_mv"
      end
    else
      echo "$edges edges before the pause: no final residue"
    end
  else
    echo "$edges edges before the pause: no residue 30 ns after the edge"
  end

* STATIC ERROR
* Withheld when a level is missing or no DAC level was switched (d = 0).
  let digit = 0
  if hi_s > vdd_s/2
    let digit = digit + 1
  end
  if lo_s > vdd_s/2
    let digit = digit - 1
  end
  if final > -10 and vin_s > -10 and vref_f > -10 and hi_s > -10 and lo_s > -10 and vdd_s > 0.5
    if abs(digit) > 0.5
      let ideal = 2*vin_s - digit*vref_f
      let static_error_mv = 1000*abs(final - ideal)
      let vref_mv = 1000*vref_f
      echo "$edges edges before the pause: digit $&digit, static error $&static_error_mv mV"
      let judged = $judged + 1
      set judged = "$&judged"
      if static_error_mv > $static_worst
        set static_worst = "$&static_error_mv"
        set digit_worst = "$&digit"
        set vref_worst = "$&vref_mv"
      end
    else
      echo "$edges edges before the pause: no DAC level switched, the comparators gave d = 0"
    end
  else
    echo "$edges edges before the pause: no static error, the input, the reference or the digit was not measured"
  end
end

* FIGURES
* Each only when every run gave it.
if $settled = $&runs
  echo "final_mv = $final_worst"
  echo "settle_error_mv = $settle_worst"
else
  echo "no settling figure: a run gave no residue"
end
if $judged = $&runs
  echo "digit = $digit_worst"
  echo "vref_mv = $vref_worst"
  echo "static_error_mv = $static_worst"
else
  echo "no static figure: a run gave no digit or no level"
end
.endc
.end
