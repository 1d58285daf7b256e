residue stage error curve, capacitor values and reference for the model

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_src 0 dc 0.75 ac 0
Rrefp refp_src refp 50
Vrefn refn_src 0 dc 0.35 ac 0
Rrefn refn_src refn 50

* BIAS
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd 0 bias

* CONTROLS
* amplification with C2 on the DAC bus at +1 and C3 as the load, swapped
* for the C3 values
Vps ps 0 0
Vpsb ps_b 0 {vdd}
Vpse pse 0 0
Vpa pa 0 {vdd}
Vpab pa_b 0 0
Vpd2 pd2 0 {vdd}
Vpd2b pd2_b 0 0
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
Vdp dp 0 {vdd}
Vdpb dp_b 0 0
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Vdz dz 0 0
Vdzb dz_b 0 {vdd}

* ARRAY
Xarray vinp vinm outp outm sump summ vcmi refp refn cinp cinm
+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
+ dp dp_b dn dn_b dz dz_b vdd 0 array
* The input sources hang from a copy of vcm, so that their AC current does
* not move the ladder's midpoint.
Ecopyvcm vcm_ref 0 vcm 0 1
Vinp vinp vcm_ref dc 0 ac 0
Vinm vinm vcm_ref dc 0 ac 0

* AMPLIFIER
Xota summ sump outp outm vcmc vbp vbpc vbn vbnc vdd 0 ota

* COMPARATORS IN RESET
Vcmpclk cmp_clk 0 0
Xhi cinp cinm thp thm cmp_clk hi vdd 0 comparator
Xlo cinm cinp thp thm cmp_clk lo vdd 0 comparator

* SUMMING NODES AND SERVOS
* summ sits at vcmi and sump at vcmi + shift + 0.01 (outp - outm): the weak
* servo spreads the output over the sweep of shift, and the OTA's input
* error at each point is -(shift + 0.01 (outp - outm)) exactly, with no
* small difference of two node voltages. Both hang from a copy of vcmi, so
* the AC runs do not push their current into the bias.
Ecopy vcmi_ref 0 vcmi 0 1
Vsumm summ vcmi_ref dc 0 ac 0
Vshift shift vcmi_ref dc 0 ac 0
Esump sump shift output_dc 0 0.01

* vcmc comes from a gain of 1000 on the output common-mode error, the steady
* state of the switched-capacitor loop, held between the rails. It drives
* vcmc directly: behind 1 Mohm, vcmc found a false solution at -0.2 V at
* ss_cold with both outputs at 0 V.
Evcmc vcmc 0 vol='max(0, min(v(vdd), v(vbcm) + 1000*(v(common_dc) - v(vcm))))'

* Both servos act at DC only: they read the outputs through 1 Mohm and 1 F,
* so that an output driven in the AC runs moves neither sump nor vcmc.
Eoutput output_raw 0 outp outm 1
Routput output_raw output_dc 1meg
Coutput output_dc 0 1
Ecommon common_raw 0 vol='(v(outp) + v(outm))/2'
Rcommon common_raw common_dc 1meg
Ccommon common_dc 0 1

* OUTPUTS AT AC GROUND
* 1 F to a source holds each output still in the AC runs and is open at DC,
* so the capacitor values are read with the operating point in place. The
* source drives the output when C1 is read.
Cbigp outp outp_ac 1
Vacp outp_ac 0 dc 0 ac 0
Cbigm outm outm_ac 1
Vacm outm_ac 0 dc 0 ac 0

* The operating points start from the outputs at vcm and the folding nodes
* at their rest.
.nodeset v(outp)=0.55 v(outm)=0.55 v(xota.fm)=0.135 v(xota.fp)=0.135
.options reltol=1e-5

.control
set noaskquit
let freq = 1e6
let omega = 2*pi*freq

* REFERENCE AT THE PINS
op
let vref = v(refp) - v(refn)
echo "vref_v = $&vref"
let supply = v(vdd)
set vsup = "$&supply"

* ERROR CURVE
dc vshift -15m 15m 0.05m
let out = v(outp) - v(outm)
let error = -(v(shift) - v(vcmi)) - 0.01*out
let points = length(out)
let k = 0
while k < points
  let point_out = out[k]
  let point_error = error[k]
  echo "curve $&point_out $&point_error"
  let k = k + 1
end

* NULL OF THE OUTPUT
* The shift that puts the output nearest zero, so that the AC runs see the
* OTA in its linear range.
let nearest = 0
let k = 0
while k < points
  if abs(out[k]) < abs(out[nearest])
    let nearest = k
  end
  let k = k + 1
end
let null = v(shift)[nearest] - v(vcmi)[nearest]
set nulls = "$&null"
alter vshift dc = $nulls

* CAPACITORS
* Each value is the summing node's current over j omega times the drive,
* with every other node at AC ground: C1 from the output, the DAC
* capacitor from the reference pin, and the whole node from the node.
foreach swap 0 1
  if $swap = 1
    alter vpd2 dc = 0
    alter vpd2b dc = $vsup
    alter vpd3 dc = $vsup
    alter vpd3b dc = 0
    alter vpd2e dc = 0
    alter vpd3e dc = $vsup
    alter vpl2 dc = $vsup
    alter vpl2b dc = 0
    alter vpl3 dc = 0
    alter vpl3b dc = $vsup
    alter vpl2e dc = $vsup
    alter vpl3e dc = 0
  end
  op
  let outnull = v(outp) - v(outm)
  let cmerror = (v(outp) + v(outm))/2 - v(vcm)
  echo "null_output_v $swap $&outnull"
  echo "common_mode_error $swap $&cmerror"

  alter vacp acmag = 1
  alter vacm acmag = 1
  alter @vacm[acphase] = 180
  ac lin 1 $&freq $&freq
  let c1p = imag(i(vshift)/v(outp))/omega
  let c1m = imag(i(vsumm)/v(outm))/omega
  echo "capacitor $swap c1p $&c1p"
  echo "capacitor $swap c1m $&c1m"
  alter vacp acmag = 0
  alter vacm acmag = 0

  alter vrefp acmag = 1
  alter vrefn acmag = 1
  alter @vrefn[acphase] = 180
  ac lin 1 $&freq $&freq
  let cdp = imag(i(vshift)/v(refp))/omega
  let cdm = imag(i(vsumm)/v(refn))/omega
  echo "capacitor $swap cdp $&cdp"
  echo "capacitor $swap cdm $&cdm"
  alter vrefp acmag = 0
  alter vrefn acmag = 0

  alter vshift acmag = 1
  alter vsumm acmag = 1
  ac lin 1 $&freq $&freq
  let ctp = -imag(i(vshift))/omega
  let ctm = -imag(i(vsumm))/omega
  echo "capacitor $swap ctp $&ctp"
  echo "capacitor $swap ctm $&ctm"
  alter vshift acmag = 0
  alter vsumm acmag = 0
end

* SAMPLING
* C1 and C2 on the input with the summing node released, as at the end of
* sampling: the charge that the input leaves on the node.
alter vps dc = $vsup
alter vpsb dc = 0
alter vpa dc = 0
alter vpab dc = $vsup
alter vpd3 dc = 0
alter vpd3b dc = $vsup
alter vpd2e dc = $vsup
alter vpd3e dc = 0
alter vpl2 dc = 0
alter vpl2b dc = $vsup
alter vpl3 dc = $vsup
alter vpl3b dc = 0
alter vpl2e dc = 0
alter vpl3e dc = $vsup
op
let cmerror = (v(outp) + v(outm))/2 - v(vcm)
echo "common_mode_error sampling $&cmerror"
alter vinp acmag = 1
alter vinm acmag = 1
alter @vinm[acphase] = 180
ac lin 1 $&freq $&freq
let csp = imag(i(vshift)/v(vinp))/omega
let csm = imag(i(vsumm)/v(vinm))/omega
echo "capacitor 0 csp $&csp"
echo "capacitor 0 csm $&csm"
.endc
.end
