residue stage noise in the amplification phase

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.75
Rrefp refp_src refp 50
Vrefn refn_src 0 0.35
Rrefn refn_src refn 50

* BIAS
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd 0 bias

* CONTROLS
* amplification with C2 on the DAC bus at +1 and C3 as the load
Vhigh on 0 {vdd}
Vlow off 0 0
Vcm1 cm1 0 {vdd}
Vcm1b cm1_b 0 0
Vcm2 cm2 0 0
Vcm2b cm2_b 0 {vdd}
Vclk clk 0 0

* ARRAY
* ps pse pa pd2 pd3 pd2e pd3e pl2 pl3 pl2e pl3e dp dn dz, with complements
Xarray vinp vinm outp outm sump summ vcmi refp refn cinp cinm
+ off on off on off on off off on on off off on on off off on on off off on off on vdd 0 array
Vinp vinp vcm 0 ac 1
Vinm vinm vcm 0

* AMPLIFIER
Xota summ sump outp outm vcmc vbp vbpc vbn vbnc vdd 0 ota
Xcmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b 0 vdd vdd 0 cmfb

* COMPARATORS IN RESET
Xhi cinp cinm thp thm clk hi vdd 0 comparator
Xlo cinm cinp thp thm clk lo vdd 0 comparator

* DC PATHS
* 1 Gohm sets the DC of the capacitive nodes, noiseless because the sampled
* kT/C is added from the capacitor values instead. The servos take out the
* offsets that leakage through 1 Gohm leaves.
Rsump sump sump_dc 1g noisy=0
Esump sump_dc vcmi outp outm 0.001
Rsumm summ vcmi 1g noisy=0
Rvcmc vcmc vcmc_dc 1g noisy=0
Evcmc vcmc_dc 0 vol='v(vbcm) + 1000*((v(outp) + v(outm))/2 - v(vcm))'

* UNIT CAPACITOR PROBE
* one array unit at this corner, for the kT/C terms
Vunit unit 0 dc 0 ac 1
Xunit unit 0 cap_cmim w=9.08u l=9.08u

.control
set noaskquit
op
let cm = (v(outp) + v(outm))/2 - v(vcm)
let dm = v(outp) - v(outm)
echo output common mode error $&cm V, differential $&dm V
if abs(cm) > 0.01
  echo noise input: operating_point bad
else
  echo noise input: operating_point good
end
ac lin 1 1meg 1meg
let cunit = mag(i(vunit))/(2*pi*1e6)
echo noise input: unit_capacitance $&cunit
option itl1=1000 itl2=1000
noise v(outp,outm) vinp dec 20 100k 10g 1
setplot noise2
echo noise input: output_v $&onoise_total
* every density, for the contributors and the poly-resistor check
setplot noise1
set filetype=ascii
write noise_spectra.raw all
.endc
.end
