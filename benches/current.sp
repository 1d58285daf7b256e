supply current of the whole converter
* The sequencer is the Yosys netlist in kit cells, on the same supply as
* the analog core. The current is averaged over twelve clocks from the
* middle of the first conversion after release to the middle of the
* second, which the converter repeats while its input stands still: at tt
* that window read 0.66317 mA, the second conversion 0.66328 mA and the
* third 0.66337 mA in one run, against 0.66390 mA over the second after
* the 1 us power-up from zero.

.param tper=41.6667n
.param nreset=4
.param trelease={(nreset-1.5)*tper}
.param tstart={(nreset+1)*tper}
.param tframe={12*tper}
.csparam tstart={tstart}
.csparam tframe={tframe}
.csparam trelease={trelease}
.csparam vdd={vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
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

* START FROM THE OPERATING POINT
* The operating point is solved with reset held and the clock low, the
* state of the wake-up, instead of a power-up from zero, and two clocks of
* reset follow before release. The latches that no input drives (phase
* holds, wake, CMFB phase state, comparators) are held at their reset levels
* while it is solved, because Newton leaves them anywhere: without this
* every hold came out at 0, with all three DAC levels on. The first load
* pulse reloads every hold from its decode, and the CMFB phase state must
* be at a logic level at release, or no figure is printed.
.ic v(xcore.xphases.wake)={vdd} v(xcore.xphases.share)={vdd}
+ v(xcore.xphases.sample_x)={vdd} v(xcore.xphases.amplify_x)={vdd} v(xcore.xphases.f2_x)={vdd}
+ v(xcore.xphases.g2_x)={vdd} v(xcore.xphases.g3_x)=0 v(xcore.xphases.lp_x)={vdd}
+ v(xcore.xphases.ln_x)={vdd} v(xcore.xphases.lz_x)=0
+ v(xcore.xhi.xp)={vdd} v(xcore.xhi.xm)=0 v(xcore.xhi.hold)={vdd} v(xcore.xhi.held)=0
+ v(xcore.xlo.xp)={vdd} v(xcore.xlo.xm)=0 v(xcore.xlo.hold)={vdd} v(xcore.xlo.held)=0

* Without a shunt on every node the operating point fails gmin and source
* stepping and silently becomes a transient one. 1e11 ohm draws at most
* 13 pA from a node at 1.32 V, against 0.66 mA of supply current.
.options rshunt=1e11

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

.save i(vdd) v(valid) v(xcore.xphases.share)

.control
let tstop = tstart + 1.5*tframe
tran 0.1n $&tstop 0 0.5n
let from = tstart + 0.5*tframe
let to = tstart + 1.5*tframe
* A failed measure keeps its last value, so each starts at a sentinel.
let share = vdd/2
let supply = 1
meas tran share find v(xcore.xphases.share) at=$&trelease
meas tran supply avg i(vdd) from=$&from to=$&to
let low = 0.1*vdd
let high = 0.9*vdd
if (share > low) & (share < high)
  echo "CMFB phase state not at a logic level at release"
else
  if supply < 0
    let supply_ma = -1000*supply
    echo "supply_ma = $&supply_ma"
  else
    echo "no supply current"
  end
end
.endc
.end
