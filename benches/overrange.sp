overrange inputs and reset in mid-conversion
* Conversions: 0 V, +110%, 0 V, -110%, 0 V, then +50% with reset asserted
* in its phase 5 for two clocks. After the restart one more +50% conversion
* runs, whose code must be right.

.param tper=41.6667n
.include wakeup.inc
.param tframe={12*tper}
.param tin={tstart-tper/2}
.param trst={tstart+5*tframe+5.5*tper}
.param trestart={tstart+5*tframe+10*tper}
.param fs=0.4
.csparam tper={tper}
.csparam vsupply={vdd}
.csparam tstart={tstart}
.csparam tframe={tframe}
.csparam trst={trst}
.csparam trestart={trestart}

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
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+100p} {vdd}
+ {trst} {vdd} {trst+100p} 0 {trst+2*tper} 0 {trst+2*tper+100p} {vdd})
Rrst rst_src rst_n 100

* INPUTS
Vdiff diff 0 PWL(0 0
+ {tin+1*tframe} 0 {tin+1*tframe+100p} {1.1*fs}
+ {tin+2*tframe} {1.1*fs} {tin+2*tframe+100p} 0
+ {tin+3*tframe} 0 {tin+3*tframe+100p} {-1.1*fs}
+ {tin+4*tframe} {-1.1*fs} {tin+4*tframe+100p} 0
+ {tin+5*tframe} 0 {tin+5*tframe+100p} {0.5*fs})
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
let tstop = trestart + tframe + tper
.include cosim_tolerance.inc
tran 0.1n $&tstop 0 0.5n uic
let half = vsupply/2

* CODES BEFORE THE RESET, AND THE ONE AFTER IT
let k = 0
while k < 6
  if k < 5
    let tread = tstart + (k+1)*tframe + tper/2
    let tsample = tstart + k*tframe + tper
  else
    let tread = trestart + tframe + tper/2
    let tsample = trestart + tper
  end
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

* NO CODE FOR THE ABORTED CONVERSION
let tquiet = trestart + tframe - tper/2
meas tran stray max v(valid) from=$&trst to=$&tquiet
if stray > half
  echo "stray_valid = 1"
else
  echo "stray_valid = 0"
end
.endc
.end
