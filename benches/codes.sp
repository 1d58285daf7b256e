eight-code conversion of the whole converter
* Zero input, then eight inputs from -95% to +95% of full scale, one
* conversion each, after the wake-up. The sequencer runs in Icarus through
* d_cosim. A code is read in phase 0 of the conversion after its own, where
* valid must be high.

.param fclk=24e6
.param tper={1/fclk}
.include wakeup.inc
.param tframe={12*tper}
.param tin={tstart-tper/2}
.param fs=0.4
.csparam tper={tper}
.csparam vsupply={vdd}
.csparam tstart={tstart}
.csparam tframe={tframe}
.csparam fs={fs}

* SUPPLY AND REFERENCE
* Power-up from zero: no operating point is solved, so no latch starts
* metastable and the bias must start by itself.
Vdd vdd 0 PWL(0 0 50n {vdd})
Vrefp refp_src 0 0.75
Vrefn refn_src 0 0.35
Rrefp refp_src refp 50
Rrefn refn_src refn 50

* CLOCK AND RESET
Vclk clk_src 0 PULSE(0 {vdd} {tper-50p} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+100p} {vdd})
Rrst rst_src rst_n 100

* INPUTS
* Half the differential input on each side about the converter's own vcm.
Vdiff diff 0 PWL(0 0
+ {tin+1*tframe} 0 {tin+1*tframe+100p} {-0.95*fs}
+ {tin+2*tframe} {-0.95*fs} {tin+2*tframe+100p} {-0.95*fs+1*1.9*fs/7}
+ {tin+3*tframe} {-0.95*fs+1*1.9*fs/7} {tin+3*tframe+100p} {-0.95*fs+2*1.9*fs/7}
+ {tin+4*tframe} {-0.95*fs+2*1.9*fs/7} {tin+4*tframe+100p} {-0.95*fs+3*1.9*fs/7}
+ {tin+5*tframe} {-0.95*fs+3*1.9*fs/7} {tin+5*tframe+100p} {-0.95*fs+4*1.9*fs/7}
+ {tin+6*tframe} {-0.95*fs+4*1.9*fs/7} {tin+6*tframe+100p} {-0.95*fs+5*1.9*fs/7}
+ {tin+7*tframe} {-0.95*fs+5*1.9*fs/7} {tin+7*tframe+100p} {-0.95*fs+6*1.9*fs/7}
+ {tin+8*tframe} {-0.95*fs+6*1.9*fs/7} {tin+8*tframe+100p} {0.95*fs})
Rdiff diff 0 1meg
Einp vinp_src 0 vcm 0 1
Einp2 vinp_in vinp_src diff 0 0.5
Einm vinm_src 0 vcm 0 1
Einm2 vinm_in vinm_src diff 0 -0.5
Rinp vinp_in vinp 500
Rinm vinm_in vinm 500

* CONVERTER
Xcore vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd 0 adc_core
Xsequencer clk rst_n hi lo sample_next amplify_next swap_next
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 sequencer_cosim
.include ../circuits/adc_core.spice
.include sequencer_cosim.inc

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(diff)

.control
let tstop = tstart + 9*tframe + tper
.include cosim_tolerance.inc
tran 0.1n $&tstop 0 0.5n uic
let half = vsupply/2
echo "vref_v = 0.4"
let k = 0
while k < 9
  let tread = tstart + (k+1)*tframe + tper/2
  let tsample = tstart + k*tframe + tper
  meas tran vsampled find v(diff) at=$&tsample
.include read_code.inc
  if strobe > half
    if code >= 0
      echo "vin_$&k = $&vsampled"
      echo "code_$&k = $&code"
    else
      echo "code bits unreadable for conversion $&k"
    end
  else
    echo "no valid strobe for conversion $&k"
  end
  let k = k + 1
end
.endc
.end
