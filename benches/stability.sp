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
* offset leave: its gain is 1 for the loop measurements, so that a mismatch
* sample's offset moves the output by no more than itself, and 0.001 for the
* DC gain. Gate leakage moves vcmc by tenths of a volt through 1 Gohm, so its
* level comes from a gain of 1000 on the output common-mode error, the steady
* state of the switched-capacitor loop. That level is held between the rails,
* as the switched-capacitor loop holds it: unclamped, the extracted cells'
* operating point with 1 Mohm DC paths found a false solution with vcmc at
* 2.07 V and both outputs at 1.33 V, where the gain read 0.96.
Rsump sump sump_dc 1g
Esump sump_dc sump_ref outp outm 0.001
Vsump sump_ref sump_step 0
* Offsets about the servo level: entries 1 to 22 are -0.00133 x level
* +20 uV and -20 uV for the eleven output levels of the DC gain below, in
* their order, and 23 and 24 the null's own pair. A DC sweep of vstep over
* them solves each point from the one before, where a separate operating
* point starts again from nothing and, at a mismatch sample, needs source
* stepping every time. vstep is 0 in every other analysis.
Vstep step 0 0
Bstep sump_step vcmi V = pwl(v(step), 0, 0,
+ 1, 631.8u, 2, 591.8u, 3, 552u, 4, 512u, 5, 419u, 6, 379u, 7, 286u, 8, 246u,
+ 9, 153u, 10, 113u, 11, 20u, 12, -20u, 13, -113u, 14, -153u, 15, -246u, 16, -286u,
+ 17, -379u, 18, -419u, 19, -512u, 20, -552u, 21, -591.8u, 22, -631.8u,
+ 23, 20u, 24, -20u)
Rsumm summ vcmi 1g
Rvcmc vcmc_ota vcmc_dc 1g
Evcmc vcmc_dc 0 vol='max(0, min(v(vdd), v(vbcm) + 1000*((v(outp) + v(outm))/2 - v(vcm))))'
* Every operating point starts from the outputs at vcm, away from that
* false solution.
.nodeset v(outp)=0.55 v(outm)=0.55 v(oap)=0.55 v(oam)=0.55
* Mismatch samples failed true gmin stepping at nearly every operating point
* before source stepping solved them, at 13 minutes a sample. Source
* stepping alone gives the same figures in 5 minutes.
.option gminsteps=0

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
set fullvalid = 1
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

  alter esump gain = 1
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
  * The servo on sump (gain k = 0.001) parks the output at each level. Two
  * operating points 20 uV either side give the closed slope S, and the OTA
  * gain is S/(1 - k S). Open-loop operating points with the servo removed
  * converge to scattered solutions at ss_cold and ff_hot, so they are not used.
  * The solver's current tolerance of 1 pA is 1 mV through 1 Gohm, so the DC
  * paths are 1 Mohm for these operating points, which carry no AC.
  alter rsump = 1meg
  alter rsumm = 1meg
  alter rvcmc = 1meg
  set g2first = 1e12
  set g4first = 1e12
  set reached = 0
  set widest = 0

  * Input offset: the input, inp (summ) minus inm (sump), that nulls the
  * differential output. Through the weak servo a millivolt of offset moves
  * the output by most of a volt, so the null is found first with the unity
  * servo, which keeps the output near zero, by four secant steps on the
  * servo level. The same level nulls the output with the weak servo, and
  * the output range is swept about it.
  set nullshift = 0
  set offsetv = 0
  repeat 4
    let shiftp = $nullshift + 20u
    let shiftm = $nullshift - 20u
    set shiftps = "$&shiftp"
    set shiftms = "$&shiftm"
    alter vsump dc = $nullshift
    dc vstep 23 24 1
    let vodpair = v(outp) - v(outm)
    let vidpair = v(summ) - v(sump)
    let vodp = vodpair[0]
    let vidp = vidpair[0]
    set vodps = "$&vodp"
    set vidps = "$&vidp"
    let vodm = vodpair[1]
    let vidm = vidpair[1]
    let nulled = $shiftps - $vodps*($shiftms - $shiftps)/(vodm - $vodps)
    let offset = $vidps - $vodps*(vidm - $vidps)/(vodm - $vodps)
    set nullshift = "$&nulled"
    set offsetv = "$&offset"
  end
  alter esump gain = 0.001
  let offset_state = 1000*$offsetv
  echo CMFB state $state: input offset $&offset_state mV
  let offsets = $offsets + offset_state/2
  set offsets = "$&offsets"

  * OUTPUT LEVELS
  * A sweep that stops short leaves its missing levels to the separate
  * operating points below.
  alter vsump dc = $nullshift
  dc vstep 1 22 1
  let vodsweep = v(outp) - v(outm)
  let swept = length(vodsweep)
  set sweepplot = $curplot
  set swept = "$&swept"
  let pair = 0
  foreach level -0.46 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.46
    let shift = $nullshift - 0.00133*$level
    let shiftp = shift + 20u
    let shiftm = shift - 20u
    set shiftps = "$&shiftp"
    set shiftms = "$&shiftm"
    let vodp = 0
    let vodm = 0
    if 2*pair + 1 < $swept
      let vodp = {$sweepplot}.vodsweep[2*pair]
      let vodm = {$sweepplot}.vodsweep[2*pair + 1]
    end
    set vodps = "$&vodp"
    let slope = (vodm - $vodps)/40u
    let pair = pair + 1
    * An operating point that fails to converge keeps the last solution and
    * gives a negative slope, so such a pair is solved once more from the
    * other side, and a second failure withholds the figures.
    if slope <= 0
      echo CMFB state $state: operating points at output level $level did not converge, solved again
      alter vsump dc = $shiftms
      op
      let vodm = v(outp) - v(outm)
      set vodms = "$&vodm"
      alter vsump dc = $shiftps
      op
      let vodp = v(outp) - v(outm)
      set vodps = "$&vodp"
      let vodm = $vodms
      let slope = (vodm - $vodps)/40u
    end
    if slope <= 0
      echo CMFB state $state: no DC gain at output level $level
      set valid = 0
      let slope = 1
    end
    let g = slope/(1 - 0.001*slope)
    let vodmid = (vodm + $vodps)/2
    echo CMFB state $state: output $&vodmid V, gain $&g
    if abs(vodmid) > 0.39
      set reached = 1
    end
    if abs(vodmid) > $widest
      let widest = abs(vodmid)
      set widest = "$&widest"
    end
    if abs(vodmid) < 0.41
      if g < $g4first
        set g4first = "$&g"
      end
    end
    if abs(vodmid) < 0.21
      if g < $g2first
        set g2first = "$&g"
      end
    end
  end
  alter vsump dc = 0
  alter rsump = 1g
  alter rsumm = 1g
  alter rvcmc = 1g
  let gmin2 = $g2first
  let gmin4 = $g4first
  * An output that stops short of 0.4 V differential has no full-swing
  * gain; the other figures stand.
  if $reached = 0
    echo CMFB state $state: the output reached only $widest V differential
    set fullvalid = 0
  end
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
  if $fullvalid = 1
    echo "dc_gain_full_db = $&gfdb"
  else
    echo "no dc_gain_full_db: the output did not reach 0.4 V differential"
  end
  echo "offset_mv = $offsets"
  if $boostvalid = 1
    echo "booster_margin_deg = $bmw"
  else
    echo "no booster_margin_deg: a booster loop gave no crossing"
  end
else
  echo "no figures: the output common mode missed vcm, a loop gave no crossing or an operating point gave no gain"
end
.endc
.end
