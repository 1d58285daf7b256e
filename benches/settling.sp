residue settling after a full-scale step
* Whole core with the phase state driven from the deck, after the same
* power-up and wake-up as the converter (with the clock paused in its
* middle), with phase 2, the first amplification, where the first
* conversion has it. That phase is stretched to 300 ns by a long
* low clock half only, so the comparators still evaluate 20.8 ns after the
* edge and their kickback lands inside the 30 ns window as it does at
* 24 MHz.

.param tper=41.6667n
.include paused_wakeup.inc
.param tedge={tstart+2*tper}
.param tlong=300n
.csparam tedge={tedge}
.csparam tlong={tlong}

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
Einp vinp_src 0 vcm 0 1
Vdp vinp_hi vinp_src 0.2
Einm vinm_src 0 vcm 0 1
Vdm vinm_lo vinm_src -0.2
Rinp vinp_hi vinp 500
Rinm vinm_lo vinm 500

Xcore vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd 0 adc_core
.include ../circuits/adc_core.spice

.save v(xcore.outp) v(xcore.outm) v(hi) v(lo)

.control
let tstop = tedge + tlong - 1n

* CMFB STATES
* One run with two clock edges before the pause and one with three, so
* phase 2 comes after an even and after an odd number of edges, and a
* phase state that alternated with the clock from power-up would meet
* phase 2 in each of its states. The figures are the worst of the runs.
set error_worst = -1
set departure_worst = -1
set final_worst = 0
set common_worst_run = 0
set runs = 0
foreach edges 2 3
  alterparam nfirst = $edges
  reset
  tran 0.1n $&tstop 0 0.5n uic
  let residue = v(xcore.outp) - v(xcore.outm)
  let common = (v(xcore.outp) + v(xcore.outm))/2
  let t30 = tedge + 30n
  let tfinal = tedge + tlong - 5n
* A failed measure keeps its last value, so each starts at a sentinel.
  let early = -100
  let final = -100
  let common_final = -100
  let common_worst = -100
  meas tran early find residue at=$&t30
  meas tran final find residue at=$&tfinal
  meas tran common_final find common at=$&tfinal
  if early > -10
    if final > -10
      let error_mv = 1000*abs(early - final)
      let final_mv = 1000*final
* OUTPUT COMMON MODE
* Its largest departure from the final level between the edge and 30 ns.
      let departure = abs(common - common_final)
      meas tran common_worst max departure from=$&tedge to=$&t30
      if common_worst > -10
        let common_final_mv = 1000*common_final
        let cm_departure_mv = 1000*common_worst
        echo "$edges edges before the pause: error $&error_mv mV, final $&final_mv mV, common mode $&common_final_mv mV, departure $&cm_departure_mv mV"
        let runs = $runs + 1
        set runs = "$&runs"
        if error_mv > $error_worst
          set error_worst = "$&error_mv"
          set final_worst = "$&final_mv"
          set common_worst_run = "$&common_final_mv"
        end
        if cm_departure_mv > $departure_worst
          set departure_worst = "$&cm_departure_mv"
        end
      else
        echo "$edges edges before the pause: no output common mode within 30 ns of the edge"
      end
    else
      echo "$edges edges before the pause: no final residue"
    end
  else
    echo "$edges edges before the pause: no residue 30 ns after the edge"
  end
end

* FIGURES
* Only when both runs gave every measure.
if $runs = 2
  echo "final_mv = $final_worst"
  echo "error_mv = $error_worst"
  echo "common_final_mv = $common_worst_run"
  echo "cm_departure_mv = $departure_worst"
else
  echo "no figures: a run gave no residue or common mode"
end
.endc
.end
