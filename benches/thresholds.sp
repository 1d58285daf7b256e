comparator trip points with the ladder thresholds

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vrefp refp_pin 0 0.75
Vrefn refn_pin 0 0.35
Rrefp refp_pin refp 50
Rrefn refn_pin refn 50
Xbias refp refn vcm th_p th_m vcmi vbp vbpc vbn vbnc vbcm vdd 0 bias

* SIGNAL
* The selector and the OTA output stand behind 500 ohm and the array's
* 20 fF of cinp and cinm wiring.
* Two decisions each at 0 and +/-150 mV, then a ramp of 2 mV per clock
* through each trip point.
Vsigp sigp 0 PWL(0n 0.55 84.3334n 0.55 84.4334n 0.625 167.6668n 0.625 167.7668n 0.475 251.0002n 0.475 251.1002n 0.5725 2542.669n 0.6275 2542.769n 0.5275 4834.337n 0.4725)
Vsigm sigm 0 PWL(0n 0.55 84.3334n 0.55 84.4334n 0.475 167.6668n 0.475 167.7668n 0.625 251.0002n 0.625 251.1002n 0.5275 2542.669n 0.4725 2542.769n 0.5725 4834.337n 0.6275)
Rsigp sigp cinp 500
Rsigm sigm cinm 500
XWCP cinp 0 cparasitic c=20f
XWCM cinm 0 cparasitic c=20f

* COMPARATOR CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 20.8333n 100p 100p 21.7333n 41.6667n)
Rclk clk_src cmp_clk 100

* COMPARATORS
Xhi cinp cinm th_p th_m cmp_clk hi vdd_cmp 0 comparator
Xlo cinm cinp th_p th_m cmp_clk lo vdd_cmp 0 comparator

* NEXT STAGE
Xhiff hi_ff hi vdd 0 sg13g2_inv_1
Xhiseq hi_seq hi vdd 0 sg13g2_inv_1
Xloff lo_ff lo vdd 0 sg13g2_inv_1
Xloseq lo_seq lo vdd 0 sg13g2_inv_1

.save v(hi) v(lo) v(sigp) v(sigm) v(vdd) i(Vcmp)

.control
tran 0.05n 4.84u
let half = v(vdd)[0] / 2
let period = 41.6667n

* DECISIONS AT 0 AND +/-150 MV
meas tran hi_zero find v(hi) at=83.8334n
meas tran lo_zero find v(lo) at=83.8334n
meas tran hi_plus find v(hi) at=167.1668n
meas tran lo_plus find v(lo) at=167.1668n
meas tran hi_minus find v(hi) at=250.5002n
meas tran lo_minus find v(lo) at=250.5002n
let errors = (hi_zero gt half) + (lo_zero gt half) + (hi_plus lt half) + (lo_plus gt half) + (hi_minus gt half) + (lo_minus lt half)

* DECISION TIME AT 50 MV OVERDRIVE
let tstart = 2 * period + 2n
let tedge = 2.5 * period
let decide_time = -1
meas tran decide_time when v(hi)=$&half rise=1 from=$&tstart
if decide_time gt 0
  let decide_ns = (decide_time - tedge) * 1e9
  echo "decide_ns = $&decide_ns"
end

* TRIP POINTS
let tfrom = 6 * period + 2n
let thi = -1
meas tran thi when v(hi)=$&half rise=1 from=$&tfrom
if thi gt 0
  meas tran hi_p find v(sigp) at=$&thi
  meas tran hi_m find v(sigm) at=$&thi
  let hi_mv = (hi_p - hi_m) * 1000
  echo "hi_mv = $&hi_mv"
else
  echo "hi trip point not found"
end
let tfrom = 61 * period + 2n
let tlo = -1
meas tran tlo when v(lo)=$&half rise=1 from=$&tfrom
if tlo gt 0
  meas tran lo_p find v(sigp) at=$&tlo
  meas tran lo_m find v(sigm) at=$&tlo
  let lo_mv = (lo_p - lo_m) * 1000
  echo "lo_mv = $&lo_mv"
else
  echo "lo trip point not found"
end

echo "decision_errors = $&errors"

* COMPARATOR CURRENT
let tfrom = 6 * period
let tto = 116 * period
meas tran comparator_avg avg i(Vcmp) from=$&tfrom to=$&tto
let comparators_ua = -comparator_avg * 1e6
echo "comparators_ua = $&comparators_ua"
.endc

.end
