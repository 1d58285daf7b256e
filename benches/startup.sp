bias start-up after a supply ramp

.param tramp=1e-6

* SUPPLY RAMP
* separate sources so that the bias block's own current can be read
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddb vddb 0 pwl(0 0 {tramp} {vdd})
Vrefp refp_src 0 pwl(0 0 {tramp} 0.75)
Rrefp refp_src refp 50
Vrefn refn_src 0 pwl(0 0 {tramp} 0.35)
Rrefn refn_src refn 50

* BIAS
Xbias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vddb 0 bias

* LOADS
* the OTA inputs at vcmi as in sampling, the CMFB parked with cm2 closed
Xota vcmi vcmi outp outm vcmc vbp vbpc vbn vbnc vdd 0 ota
Xcmfb outp outm vcmc vcm vbcm 0 vdd vdd 0 0 vdd vdd 0 cmfb

* DESIGN CURRENT
* The same bias block on a steady supply, solved in the transient's initial
* operating point at the same corner and temperature, draws the current of
* a started bias there. A current keyed to the supply alone was wrong where
* process and supply cross (ff at 1.08 V draws 106 uA, not ss_cold's 49).
Vddd vddd 0 {vdd}
Vrefpd refpd_src 0 0.75
Rrefpd refpd_src refpd 50
Vrefnd refnd_src 0 0.35
Rrefnd refnd_src refnd 50
Xdesign refpd refnd vcmd thpd thmd vcmid vbpd vbpcd vbnd vbncd vbcmd vddd 0 bias

* RAMP END
Vramp nramp 0 {tramp}

.tran 10n {tramp + 20u}

.control
set noaskquit
save vddb#branch vddd#branch nramp
run
let ib = -1e6*i(vddb)
let ramp = v(nramp)[0]
let design = -1e6*i(vddd)[0]
let final = ib[length(ib) - 1]
let dev = abs(ib - final)/final
meas tran tlast when dev=0.05 cross=last
let settle = 1e6*(tlast - ramp)
if settle < 0
  let settle = 0
end
echo "bias_ua = $&final"
echo design current $&design uA, band 0.8 to 1.25 of it
if final > 0.8*design
  if final < 1.25*design
    echo "settle_us = $&settle"
  else
    echo "no settle_us: the final bias current is outside its band"
  end
else
  echo "no settle_us: the final bias current is outside its band"
end
.endc
.end
