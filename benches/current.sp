supply current of the whole converter
* The sequencer is the Yosys netlist in kit cells, on the same supply as
* the analog core. The current is averaged over the second conversion after
* the wake-up: at tt it read 0.67141 mA there and 0.67090 mA over the third
* in one run, so the deck stops a conversion earlier.

.param tper=41.6667n
.include wakeup.inc
.param tframe={12*tper}
.csparam tstart={tstart}
.csparam tframe={tframe}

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

* INPUT
* A third of full scale exercises all three DAC levels.
Einp vinp_src 0 vcm 0 1
Vdp vinp_in vinp_src 0.0667
Einm vinm_src 0 vcm 0 1
Vdm vinm_in vinm_src -0.0667
Rinp vinp_in vinp 500
Rinm vinm_in vinm 500

* CONVERTER
Xcore vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd 0 adc_core
Xsequencer clk rst_n hi lo sample_next amplify_next swap_next
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 sequencer
.include ../circuits/adc_core.spice
.include sequencer_cells.inc

* OUTPUT LOADS
Cc0 code0 0 10f
Cc1 code1 0 10f
Cc2 code2 0 10f
Cc3 code3 0 10f
Cc4 code4 0 10f
Cc5 code5 0 10f
Cc6 code6 0 10f
Cc7 code7 0 10f
Cc8 code8 0 10f
Cc9 code9 0 10f
Cv valid 0 10f

.save i(vdd) v(valid)

.control
let tstop = tstart + 2*tframe
tran 0.1n $&tstop 0 0.5n uic
let from = tstart + tframe
let to = tstart + 2*tframe
meas tran supply avg i(vdd) from=$&from to=$&to
let supply_ma = -1000*supply
echo "supply_ma = $&supply_ma"
.endc
.end
