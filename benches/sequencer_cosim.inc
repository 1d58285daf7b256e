.subckt sequencer_cosim clk rst_n cmp_hi cmp_lo sample_next amplify_next swap_next
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd vss

* INPUT LOADS
* Pin loads of the synthesised cells plus wiring: 32 flip-flop clocks,
* two reset pins, four gate inputs on each decision.
xload_clk clk vss cparasitic c=100f
xload_rst_n rst_n vss cparasitic c=15f
xload_cmp_hi cmp_hi vss cparasitic c=10f
xload_cmp_lo cmp_lo vss cparasitic c=10f

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(cmp_hi vss) %vd(cmp_lo vss)]
+ [dclk drst_n dcmp_hi dcmp_lo] sequencer_cosim_in
.model sequencer_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* ICARUS CORE
* The output delay stands for a flip-flop's clock-to-output, so the phase
* generator's retiming flops see a hold margin instead of a race. Icarus
* hands over a vector port with its most significant bit first.
acore [dclk drst_n dcmp_hi dcmp_lo]
+ [dsample damplify dswap dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ sequencer_cosim_core
.model sequencer_cosim_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/sequencer.vvp"] delay=300p

* OUTPUT BRIDGES
aoutputs [dsample damplify dswap dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dvalid]
+ [%vd(sample_next vss) %vd(amplify_next vss) %vd(swap_next vss)
+ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss)
+ %vd(code5 vss) %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss) %vd(valid vss)]
+ sequencer_cosim_out
.model sequencer_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.ends
