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
* 20 fF of cinp and cinm wiring. One clock each: the hi candidate, the lo
* candidate, then 0, +150 and -150 mV for the decisions. The search moves
* the candidates and reruns only their two clocks.
.param tper=41.6667n
.param dhi=0.1
.param dlo=-0.1
Vsigp sigp 0 PWL(0 {0.55+dhi/2} {tper+2n} {0.55+dhi/2} {tper+2.1n} {0.55+dlo/2}
+ {2*tper+2n} {0.55+dlo/2} {2*tper+2.1n} 0.55 {3*tper+2n} 0.55 {3*tper+2.1n} 0.625
+ {4*tper+2n} 0.625 {4*tper+2.1n} 0.475)
Vsigm sigm 0 PWL(0 {0.55-dhi/2} {tper+2n} {0.55-dhi/2} {tper+2.1n} {0.55-dlo/2}
+ {2*tper+2n} {0.55-dlo/2} {2*tper+2.1n} 0.55 {3*tper+2n} 0.55 {3*tper+2.1n} 0.475
+ {4*tper+2n} 0.475 {4*tper+2.1n} 0.625)
Rsigp sigp cinp 500
Rsigm sigm cinm 500
XWCP cinp 0 cparasitic c=20f
XWCM cinm 0 cparasitic c=20f

* COMPARATOR CLOCK
* evaluation from the middle of each clock
Vclk clk_src 0 PULSE(0 {vdd} {tper/2} 100p 100p {tper/2+0.9n} {tper})
Rclk clk_src cmp_clk 100

* COMPARATORS
Xhi cinp cinm th_p th_m cmp_clk hi vdd_cmp 0 comparator
Xlo cinm cinp th_p th_m cmp_clk lo vdd_cmp 0 comparator

* NEXT STAGE
Xhiff hi_ff hi vdd 0 sg13g2_inv_1
Xhiseq hi_seq hi vdd 0 sg13g2_inv_1
Xloff lo_ff lo vdd 0 sg13g2_inv_1
Xloseq lo_seq lo vdd 0 sg13g2_inv_1

.save v(hi) v(lo) v(th_p) v(th_m) v(vdd) i(Vcmp)

.control
let period = 41.6667n
* Each decision is read 15 ns into its evaluation.
let read = 15n

* FIRST RUN: CANDIDATES AT +/-100 MV AND THE DECISIONS
tran 0.05n 205n
let half = v(vdd)[0] / 2
set halfs = "$&half"
let tread = 2.5*period + read
meas tran hi_zero find v(hi) at=$&tread
meas tran lo_zero find v(lo) at=$&tread
let tread = 3.5*period + read
meas tran hi_plus find v(hi) at=$&tread
meas tran lo_plus find v(lo) at=$&tread
let tread = 4.5*period + read
meas tran hi_minus find v(hi) at=$&tread
meas tran lo_minus find v(lo) at=$&tread
let errors = (hi_zero gt half) + (lo_zero gt half) + (hi_plus lt half) + (lo_plus gt half) + (hi_minus gt half) + (lo_minus lt half)
set errors = "$&errors"

* DECISION TIME AT 50 MV OVERDRIVE
let tedge = 3.5 * period
let decide_time = -1
meas tran decide_time when v(hi)=$&half rise=1 from=$&tedge
if decide_time gt 0
  let decide_ns = (decide_time - tedge) * 1e9
  echo "decide_ns = $&decide_ns"
end

* COMPARATOR CURRENT AND NOMINAL TRIP POINT
let tfrom = 2 * period
let tto = 4.9 * period
meas tran comparator_avg avg i(Vcmp) from=$&tfrom to=$&tto
let comparators_ua = -comparator_avg * 1e6
set comparators_ua = "$&comparators_ua"
meas tran thp_avg avg v(th_p) from=$&tfrom to=$&tto
meas tran thm_avg avg v(th_m) from=$&tfrom to=$&tto
let nominal = (thp_avg - thm_avg) * 1000
set nominal = "$&nominal"

* TRIP-POINT SEARCH
* Bisection over 0 to 200 mV for hi and -200 to 0 mV for lo, nine steps of
* which the first is the run above. hi = 1 puts its candidate above the
* trip point, lo = 1 below. A trip point counts as found only when both
* answers were seen, so a comparator that never trips gives no figure.
set hi_low = 0
set hi_high = 0.2
set lo_low = -0.2
set lo_high = 0
set hi_seen0 = 0
set hi_seen1 = 0
set lo_seen0 = 0
set lo_seen1 = 0
set hi_mid = 0.1
set lo_mid = -0.1
set unread = 0
set first = 1
repeat 9
  if $first = 0
    alterparam dhi = $hi_mid
    alterparam dlo = $lo_mid
    reset
    tran 0.05n 80n
  end
  let thi = 0.5*period + read
  let tlo = 1.5*period + read
  let hi_level = -100
  let lo_level = -100
  meas tran hi_level find v(hi) at=$&thi
  meas tran lo_level find v(lo) at=$&tlo
  if hi_level < -10
    set unread = 1
  end
  if lo_level < -10
    set unread = 1
  end
  if hi_level > $halfs
    set hi_high = $hi_mid
    set hi_seen1 = 1
  else
    set hi_low = $hi_mid
    set hi_seen0 = 1
  end
  if lo_level > $halfs
    set lo_low = $lo_mid
    set lo_seen1 = 1
  else
    set lo_high = $lo_mid
    set lo_seen0 = 1
  end
  let mid = ($hi_low + $hi_high)/2
  set hi_mid = "$&mid"
  let mid = ($lo_low + $lo_high)/2
  set lo_mid = "$&mid"
  set first = 0
end

if $unread = 0
  if $hi_seen0 = 1
    if $hi_seen1 = 1
      let hi_mv = $hi_mid * 1000
      let hi_offset_mv = hi_mv - $nominal
      echo "hi_mv = $&hi_mv"
      echo "hi_offset_mv = $&hi_offset_mv"
    else
      echo "hi trip point not found: hi never decided high"
    end
  else
    echo "hi trip point not found: hi never decided low"
  end
  if $lo_seen0 = 1
    if $lo_seen1 = 1
      let lo_mv = $lo_mid * 1000
      let lo_offset_mv = lo_mv + $nominal
      echo "lo_mv = $&lo_mv"
      echo "lo_offset_mv = $&lo_offset_mv"
    else
      echo "lo trip point not found: lo never decided high"
    end
  else
    echo "lo trip point not found: lo never decided low"
  end
else
  echo "a comparator output could not be read"
end

echo "decision_errors = $errors"
echo "comparators_ua = $comparators_ua"
.endc

.end
