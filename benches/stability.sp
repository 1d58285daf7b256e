residue stage loop stability in the amplification phase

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
Vinp vinp vcm 0
Vinm vinm vcm 0

* AMPLIFIER
* the OTA outputs oa reach the array outputs through the loop probes
Xota summ sump oap oam vcmc_ota vbp vbpc vbn vbnc vdd 0 ota
Xcmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b 0 vdd vdd 0 cmfb

* COMPARATORS IN RESET
Xhi cinp cinm thp thm clk hi vdd 0 comparator
Xlo cinm cinp thp thm clk lo vdd 0 comparator

* LOOP PROBES
Vprp oap outp dc 0 ac 0
Iprp 0 oap dc 0 ac 0
Vprm oam outm dc 0 ac 0
Iprm 0 oam dc 0 ac 0
Vprc vcmc vcmc_ota dc 0 ac 0
Iprc 0 vcmc dc 0 ac 0

* BOOSTER PROBES
* current injection on both sides of each gate resistor, from which the
* booster loop is broken between booster output and resistor
Igbm 0 xota.gbm dc 0 ac 0
Igcm 0 xota.gcm dc 0 ac 0
Igbp 0 xota.gbp dc 0 ac 0
Igcp 0 xota.gcp dc 0 ac 0

* DC PATHS
* 1 Gohm sets the DC of the capacitive nodes. A servo on sump takes out the
* differential output offset that leakage through 1 Gohm and the OTA's own
* offset leave, at a gain of 1, so that a mismatch sample's offset moves the
* output by no more than itself. Gate leakage moves vcmc by tenths of a volt
* through 1 Gohm, so its level comes from a gain of 1000 on the output
* common-mode error, the steady state of the switched-capacitor loop. That
* level is held between the rails, as the switched-capacitor loop holds it:
* unclamped, the extracted cells' operating point found a false solution
* with vcmc at 2.07 V and both outputs at 1.33 V.
Rsump sump sump_dc 1g
Esump sump_dc sump_ref outp outm 1
Vsump sump_ref vcmi 0
Rsumm summ vcmi 1g
Rvcmc vcmc_ota vcmc_dc 1g
Evcmc vcmc_dc 0 vol='max(0, min(v(vdd), v(vbcm) + 1000*((v(outp) + v(outm))/2 - v(vcm))))'
.nodeset v(outp)=0.55 v(outm)=0.55 v(oap)=0.55 v(oam)=0.55

* FORCED OUTPUTS
* For the DC gain the outputs are held at vcm +/- lev/2 through 1 mohm, and
* two servos, joined through 1 Mohm in place of the paths above, null the
* OTA's differential output current at sump and its common-mode current at
* vcmc. Open (1e12 ohm) otherwise.
Vlev lev 0 dc 0 ac 0
Bfp outp_f 0 V = v(vcm) + v(lev)/2
Bfm outm_f 0 V = v(vcm) - v(lev)/2
Rfp outp outp_f 1e12
Rfm outm outm_f 1e12
Bnull sump_n 0 V = v(vcmi) + 1e6*(i(vprp) - i(vprm))
Rnull sump sump_n 1e12
Bcmnull vcmc_n 0 V = max(0, min(v(vdd), v(vbcm) + 1e8*(i(vprp) + i(vprm))))
Rcmnull vcmc_ota vcmc_n 1e12

.control
set noaskquit
op
let supply = v(vdd)
set vsup = "$&supply"
set pmw = 1000
set cmpmw = 1000
set gainw = 1e12
set gainfw = 1e12
set bmw = 1000
set boostvalid = 1
set offsets = 0
set valid = 1
foreach state 0 1
  if $state = 0
    alter vcm1 dc = $vsup
    alter vcm1b dc = 0
    alter vcm2 dc = 0
    alter vcm2b dc = $vsup
  else
    alter vcm1 dc = 0
    alter vcm1b dc = $vsup
    alter vcm2 dc = $vsup
    alter vcm2b dc = 0
  end

  op
  let cm = (v(outp) + v(outm))/2 - v(vcm)
  let dm = v(outp) - v(outm)
  echo CMFB state $state: output common mode error $&cm V, differential $&dm V
  if abs(cm) > 0.01
    set valid = 0
  end

  * differential loop, voltage then current injection
  alter vprp acmag = 1
  alter vprm acmag = 1
  alter @vprm[acphase] = 180
  ac dec 40 1k 10g
  let tv = -v(oap)/v(outp)
  set vplot = $curplot
  alter vprp acmag = 0
  alter vprm acmag = 0
  alter iprp acmag = 1
  alter iprm acmag = 1
  alter @iprm[acphase] = 180
  ac dec 40 1k 10g
  let ib = i(vprp)
  let ti = (1 - ib)/ib
  alter iprp acmag = 0
  alter iprm acmag = 0
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  * A failed measure keeps its last value, so the phase starts at a sentinel.
  let ph_dm = -1000
  meas ac fc_dm when tdb=0 fall=1
  meas ac ph_dm find tph when tdb=0 fall=1
  if ph_dm < -900
    echo CMFB state $state: no differential unity-gain crossing
    set valid = 0
  end
  let pm = 180 + ph_dm
  echo CMFB state $state: differential crossover $&fc_dm Hz, margin $&pm deg
  if pm < $pmw
    set pmw = "$&pm"
  end

  * common-mode loop at vcmc
  alter vprc acmag = 1
  ac dec 40 1k 10g
  let tvc = -v(vcmc)/v(vcmc_ota)
  set vplot = $curplot
  alter vprc acmag = 0
  alter iprc acmag = 1
  ac dec 40 1k 10g
  let ibc = i(vprc)
  let tic = (1 - ibc)/ibc
  alter iprc acmag = 0
  let tc = ({$vplot}.tvc*tic - 1)/({$vplot}.tvc + tic + 2)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let ph_cm = -1000
  meas ac fc_cm when tcdb=0 fall=1
  meas ac ph_cm find tcph when tcdb=0 fall=1
  if ph_cm < -900
    echo CMFB state $state: no common-mode unity-gain crossing
    set valid = 0
  end
  let cmpm = 180 + ph_cm
  echo CMFB state $state: common-mode crossover $&fc_cm Hz, margin $&cmpm deg
  if cmpm < $cmpmw
    set cmpmw = "$&cmpm"
  end

  * booster loops
  * Two current injections, one either side of the gate resistor, give the
  * admittance matrix of the two nodes. Below the loop's poles the gate
  * draws nothing, so the resistor's conductance is the real part of the
  * gate node's admittance at the first point. Tian's two injections at the
  * booster output are then solved from the matrix, as if an ideal source
  * were placed between the booster output and the resistor.
  foreach side m p
    alter igb$side acmag = 1
    ac dec 40 1k 10g
    let za = v(xota.gb$side)
    let zb = v(xota.gc$side)
    set bplot = $curplot
    alter igb$side acmag = 0
    alter igc$side acmag = 1
    ac dec 40 1k 10g
    let det = {$bplot}.za*v(xota.gc$side) - v(xota.gb$side)*{$bplot}.zb
    let yaa = v(xota.gc$side)/det
    let yab = -v(xota.gb$side)/det
    let yba = -{$bplot}.zb/det
    let ybb = {$bplot}.za/det
    alter igc$side acmag = 0
    let gres = real(ybb[0])
    let det2 = yba*yab - ybb*yaa
    let vload = (ybb*(yaa - gres) - yab*(yba + gres))/det2
    let tvb = -(vload + 1)/vload
    let isrc = -gres*(ybb + yba)/det2
    let tib = (1 - isrc)/isrc
    let tb = (tvb*tib - 1)/(tvb + tib + 2)
    let tbdb = db(tb)
    let tbph = 180/pi*cph(tb)
    let ph_boost = -1000
    meas ac fc_boost when tbdb=0 fall=1
    meas ac ph_boost find tbph when tbdb=0 fall=1
    let ohms = 1/gres
    if gres <= 0
      echo CMFB state $state: booster $side has no gate resistor, conductance $&gres S
      set boostvalid = 0
    else
      if ph_boost < -900
        echo CMFB state $state: no unity-gain crossing of booster $side
        set boostvalid = 0
      else
        let bm = 180 + ph_boost
        echo CMFB state $state: booster $side crossover $&fc_boost Hz, margin $&bm deg, gate resistor $&ohms ohm
        if bm < $bmw
          set bmw = "$&bm"
        end
      end
    end
  end

  * open-loop DC gain over the output range
  * At each forced output level, two AC runs at 1 Hz (the input driven, then
  * the outputs) give the OTA's differential output current against its
  * input and output voltages, i = Gm vid + Go vod, and the gain is Gm/Go.
  * The small-signal solution carries none of the solver's tolerance, which
  * at 0.1% of the summing node's 0.4 V had made gains from pairs of
  * operating points 20 uV apart scatter by up to a factor of 7. At level 0
  * the null servo holds the input offset.
  alter rsump = 1e12
  alter rvcmc = 1e12
  alter rfp = 1m
  alter rfm = 1m
  alter rnull = 1meg
  alter rcmnull = 1meg
  set g2first = 1e12
  set g4first = 1e12
  foreach level 0 -0.4 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.4
    alter vlev dc = $level
    op
    let idc = i(vprp) - i(vprm)
    let icm = i(vprp) + i(vprm)
    let vidc = v(summ) - v(sump)
    if $level = 0
      let offset_state = 1000*vidc
      echo CMFB state $state: input offset $&offset_state mV
      let offsets = $offsets + offset_state/2
      set offsets = "$&offsets"
    end
    * A null servo out of its range (0.1 V at sump, 1 V at vcmc) leaves
    * the current that it could not null.
    if abs(idc) > 1e-7 or abs(icm) > 1e-8
      echo CMFB state $state: output currents not nulled at level $level: $&idc A, $&icm A
      set valid = 0
    end
    alter vsump acmag = 1
    ac lin 1 1 1
    let ia = i(vprp) - i(vprm)
    let via = v(summ) - v(sump)
    let voa = v(outp) - v(outm)
    set aplot = $curplot
    alter vsump acmag = 0
    alter vlev acmag = 1
    ac lin 1 1 1
    alter vlev acmag = 0
    let ib = i(vprp) - i(vprm)
    let vib = v(summ) - v(sump)
    let vob = v(outp) - v(outm)
    let det = {$aplot}.via*vob - vib*{$aplot}.voa
    let gm = ({$aplot}.ia*vob - ib*{$aplot}.voa)/det
    let go = ({$aplot}.via*ib - vib*{$aplot}.ia)/det
    let g = mag(gm/go)
    echo CMFB state $state: output $level V, gain $&g
    if abs($level) < 0.45
      if g < $g4first
        set g4first = "$&g"
      end
    end
    if abs($level) < 0.25
      if g < $g2first
        set g2first = "$&g"
      end
    end
  end
  alter vlev dc = 0
  alter rfp = 1e12
  alter rfm = 1e12
  alter rnull = 1e12
  alter rcmnull = 1e12
  alter rsump = 1g
  alter rvcmc = 1g
  let gmin2 = $g2first
  let gmin4 = $g4first
  echo CMFB state $state: least gain $&gmin2 within 0.2 V, $&gmin4 within 0.4 V
  if gmin4 <= 0
    echo CMFB state $state: a gain above the servo's limit, no DC gain figure
    set valid = 0
  end
  if gmin2 < $gainw
    set gainw = "$&gmin2"
  end
  if gmin4 < $gainfw
    set gainfw = "$&gmin4"
  end
end

if $valid = 1
  let gdb = 20*log10($gainw)
  let gfdb = 20*log10($gainfw)
  echo "phase_margin_deg = $pmw"
  echo "cm_phase_margin_deg = $cmpmw"
  echo "dc_gain_db = $&gdb"
  echo "dc_gain_full_db = $&gfdb"
  echo "offset_mv = $offsets"
  if $boostvalid = 1
    echo "booster_margin_deg = $bmw"
  else
    echo "no booster_margin_deg: a booster loop gave no crossing"
  end
else
  echo "no figures: the output common mode missed vcm, or a null servo ran out of range"
end
.endc
.end
