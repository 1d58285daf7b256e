switch on-resistance over the level range
* Each array copy holds one control state. Every port and inner node sits at
* the swept level, and each probed node 5 mV above it, so every probe current
* is that of the one closed switch between the probed node and the level.
* Nodes marked "raised" sit at the probe level too, so they carry no current.

Vdd vdd 0 {vdd}
Vlev lev 0 0.55

* SAMPLING, ZERO LEVEL
XS lev lev lev s_outm s_sump lev lev lev lev s_cinp lev
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd vdd 0 0 vdd
+ 0 vdd 0 vdd vdd 0 vdd 0 array
VS1 xs.b1p lev 5m
VS2 xs.b2p lev 5m
VS3 s_cinp lev 5m
VS4 s_outm lev 5m
VS5 s_sump lev 5m
VS6 xs.t3p lev 5m
VS7 xs.dacm lev 5m
VS8 xs.b3p lev 5m
VSR1 xs.b3m lev 5m
VSR2 xs.t2p lev 5m
VST1 xs.b1m lev 0
VST2 xs.b2m lev 0
VST3 xs.t2m lev 0
VST4 xs.t3m lev 0
VST5 xs.dacp lev 0

* AMPLIFY, C2 ON THE DAC, LEVEL +1
XA lev lev lev lev lev lev lev lev lev a_cinp lev
+ 0 vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd
+ vdd 0 0 vdd 0 vdd vdd 0 array
VA1 xa.b1p lev 5m
VA2 xa.t2p lev 5m
VA3 a_cinp lev 5m
VA4 xa.dacp lev 5m
VA5 xa.dacm lev 5m
VAR1 xa.b2p lev 5m
VAR2 xa.b2m lev 5m
VAT1 xa.b1m lev 0
VAT2 xa.b3p lev 0
VAT3 xa.b3m lev 0
VAT4 xa.t2m lev 0
VAT5 xa.t3p lev 0
VAT6 xa.t3m lev 0

* AMPLIFY, C3 ON THE DAC, LEVEL -1
XB lev lev lev lev lev lev lev lev lev lev lev
+ 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0
+ 0 vdd vdd 0 0 vdd vdd 0 array
VB1 xb.b2p lev 5m
VB2 xb.t3p lev 5m
VB3 xb.t2p lev 5m
VB4 xb.dacp lev 5m
VB5 xb.dacm lev 5m
VBR1 xb.b3p lev 5m
VBR2 xb.b3m lev 5m
VBT1 xb.b1p lev 0
VBT2 xb.b1m lev 0
VBT3 xb.b2m lev 0
VBT4 xb.t2m lev 0
VBT5 xb.t3m lev 0

* AMPLIFY, C2 ON THE DAC, ZERO LEVEL
XC lev lev lev lev lev lev lev lev lev lev lev
+ 0 vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd
+ 0 vdd 0 vdd vdd 0 vdd 0 array
VC1 xc.b2p lev 5m
VCT1 xc.dacp lev 0
VCT2 xc.dacm lev 0
VCT3 xc.b1p lev 0
VCT4 xc.b1m lev 0
VCT5 xc.b2m lev 0
VCT6 xc.b3p lev 0
VCT7 xc.b3m lev 0
VCT8 xc.t2p lev 0
VCT9 xc.t2m lev 0
VCT10 xc.t3p lev 0
VCT11 xc.t3m lev 0

* AMPLIFY, C3 ON THE DAC, ZERO LEVEL
XD lev lev lev lev lev lev lev lev lev lev lev
+ 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0
+ 0 vdd 0 vdd vdd 0 vdd 0 array
VD1 xd.b3p lev 5m
VDT1 xd.dacp lev 0
VDT2 xd.dacm lev 0
VDT3 xd.b1p lev 0
VDT4 xd.b1m lev 0
VDT5 xd.b2p lev 0
VDT6 xd.b2m lev 0
VDT7 xd.b3m lev 0
VDT8 xd.t2p lev 0
VDT9 xd.t2m lev 0
VDT10 xd.t3p lev 0
VDT11 xd.t3m lev 0

.control
dc vlev 0.3 0.8 0.025

* RESISTANCE IN KOHM
let input = 5e-6/abs(i(vs1))
let sample2 = 5e-6/abs(i(vs2))
let select_in = 5e-6/abs(i(vs3))
let reset = 5e-6/abs(i(vs4))
let reset_sum = 5e-6/abs(i(vs5))
let load3_top = 5e-6/abs(i(vs6))
let zero = 5e-6/abs(i(vs7))
let load3 = 5e-6/abs(i(vs8))
let feedback = 5e-6/abs(i(va1))
let dac2_top = 5e-6/abs(i(va2))
let select_out = 5e-6/abs(i(va3))
let refp_p = 5e-6/abs(i(va4))
let refn_m = 5e-6/abs(i(va5))
let load2 = 5e-6/abs(i(vb1))
let dac3_top = 5e-6/abs(i(vb2))
let load2_top = 5e-6/abs(i(vb3))
let refn_p = 5e-6/abs(i(vb4))
let refp_m = 5e-6/abs(i(vb5))
let dac2 = 5e-6/abs(i(vc1))
let dac3 = 5e-6/abs(i(vd1))

* WORST OVER EACH LEVEL RANGE
* Points 0 to 20 run from 0.3 to 0.8 V. Signal switches span all of it,
* reference switches their own line +/- 50 mV (refn 0.3 to 0.4 V, refp
* 0.7 to 0.8 V), and the summing-side switches vcmi's 0.3 to 0.4 V.
let input_max = max(vecmax(input), vecmax(sample2))
let loop_max = max(max(vecmax(feedback), vecmax(reset)), max(vecmax(load2), vecmax(load3)))
let dac_max = max(max(vecmax(dac2), vecmax(dac3)), vecmax(zero))
let ref_max = max(max(vecmax(refp_p[16,20]), vecmax(refp_m[16,20])), max(vecmax(refn_p[0,4]), vecmax(refn_m[0,4])))
let select_max = max(vecmax(select_in), vecmax(select_out))
let sum_a = max(vecmax(reset_sum[0,4]), vecmax(load3_top[0,4]))
let sum_b = max(vecmax(dac2_top[0,4]), vecmax(dac3_top[0,4]))
let summing_max = max(max(sum_a, sum_b), vecmax(load2_top[0,4]))
let worst = max(max(max(input_max, loop_max), max(dac_max, ref_max)), max(select_max, summing_max))
echo "ron_input_kohm = $&input_max"
echo "ron_loop_kohm = $&loop_max"
echo "ron_dac_kohm = $&dac_max"
echo "ron_reference_kohm = $&ref_max"
echo "ron_select_kohm = $&select_max"
echo "ron_summing_kohm = $&summing_max"
echo "ron_max_kohm = $&worst"
.endc
.end
