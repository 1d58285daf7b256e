phase generator timing through the real sequencer
* Whole core with the sequencer in d_cosim. Reset is released at 2.5 clocks
* and every rising edge from the second on is checked, which covers the
* start of the first conversion, all twelve phases and a few more.

.param tper=41.6667n
.csparam tper={tper}

* SUPPLY AND REFERENCE
* Power-up from zero, so no operating point is needed.
Vdd vdd 0 PWL(0 0 50n {vdd})
Vrefp refp_src 0 0.75
Vrefn refn_src 0 0.35
Rrefp refp_src refp 50
Rrefn refn_src refn 50

* CLOCK AND RESET
Vclk clk_src 0 PULSE(0 {vdd} {tper-50p} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {2.5*tper} 0 {2.5*tper+100p} {vdd})
Rrst rst_src rst_n 100

* INPUT
* +120 mV gives d1 = +1, d2 = -1 and d3 = 0, so all three DAC levels switch.
Einp vinp_src 0 vcm 0 1
Vdp vinp_in vinp_src 0.06
Einm vinm_src 0 vcm 0 1
Vdm vinm_in vinm_src -0.06
Rinp vinp_in vinp 500
Rinm vinm_in vinm 500

* CONVERTER
Xcore vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd 0 adc_core
Xsequencer clk rst_n hi lo sample_next amplify_next swap_next
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 sequencer_cosim
.include ../circuits/adc_core.spice
.include sequencer_cosim.inc

.save v(vdd) v(clk) v(rst_n) v(xcore.wk) v(hi) v(lo) v(sample_next) v(amplify_next) v(swap_next) v(xcore.cmp_clk) v(xcore.cm1) v(xcore.cm2) v(xcore.pse) v(xcore.pd2e) v(xcore.pd3e) v(xcore.pl2e) v(xcore.pl3e) v(xcore.ps) v(xcore.ps_b) v(xcore.pa) v(xcore.pa_b) v(xcore.pd2) v(xcore.pd2_b) v(xcore.pd3) v(xcore.pd3_b) v(xcore.pl2) v(xcore.pl2_b) v(xcore.pl3) v(xcore.pl3_b) v(xcore.dp) v(xcore.dp_b) v(xcore.dn) v(xcore.dn_b) v(xcore.dz) v(xcore.dz_b)

* INTEGRATION
* Trapezoidal in place of the configuration's gear. At the truncation
* tolerance of 1 that d_cosim imposes, trap takes about two thirds of gear's
* time points at the edges, with the figures within 5 ps of gear's.
.option method=trap

.control
* Between the edges the steps sit at the limit, and 2 ns takes most of
* them out.
tran 0.01n 890n 0 2n uic

* Threshold from the settled supply: the deck powers up from zero, so the
* first sample of v(vdd) is 0 V.
let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
let t_stop = time[last]
* CONTROL GROUPS
* For a _b control a rise opens the switch. wk counts the same way: its fall
* at the release closes the CMFB's sense switches.
foreach c pse pd2e pd3e pl2e pl3e ps ps_b pa pa_b pd2 pd2_b pd3 pd3_b pl2 pl2_b pl3 pl3_b dp dp_b dn dn_b dz dz_b wk
  let pol_$c = 0
  let early_$c = 0
end
foreach c ps_b pa_b pd2_b pd3_b pl2_b pl3_b dp_b dn_b dz_b wk
  let pol_$c = 1
end
foreach c pse pd2e pd3e pl2e pl3e
  let early_$c = 1
end

* EDGE LOOP
let errors = 0
let nonoverlap = 1e9
let lead = 1e9
let close_after = 1e9
let reset_lag = 1e9
let cmfb_lag = 1e9
let k = 2
while k < 22
  let edge_count = k
  let t_edge = -1
  meas tran t_edge when v(clk)=$&half rise=$&edge_count
  if t_edge lt 0
    echo "edge $&k: clock edge not found"
    let errors = errors + 1
    break
  end
  let t_before = t_edge - 0.3n
  let t_from = t_edge - 0.05n
  let t_after = t_edge + 8n
  let t_next = t_edge + tper - 0.3n
  if t_next gt t_stop
    let t_next = t_stop
  end
  meas tran hi_at find v(hi) at=$&t_edge
  meas tran lo_at find v(lo) at=$&t_edge
  let h = hi_at gt half
  let l = lo_at gt half
  meas tran s_at find v(sample_next) at=$&t_edge
  meas tran a_at find v(amplify_next) at=$&t_edge
  meas tran w_at find v(swap_next) at=$&t_edge
  meas tran r_at find v(rst_n) at=$&t_edge
  let s = s_at gt half
  let a = a_at gt half
  let w = w_at gt half
  let g2 = a * (1 - w)
  let g3 = a * w
  let f2 = s + g2
  let lp = a * h * (1 - l)
  let ln = a * l * (1 - h)
  let lz = s + a * (h eq l)
  let exp_pse = s
  let exp_pd2e = f2
  let exp_pd3e = g3
  let exp_pl2e = g3
  let exp_pl3e = f2
  let exp_ps = s
  let exp_ps_b = 1 - s
  let exp_pa = a
  let exp_pa_b = 1 - a
  let exp_pd2 = g2
  let exp_pd2_b = 1 - g2
  let exp_pd3 = g3
  let exp_pd3_b = 1 - g3
  let exp_pl2 = g3
  let exp_pl2_b = 1 - g3
  let exp_pl3 = f2
  let exp_pl3_b = 1 - f2
  let exp_dp = lp
  let exp_dp_b = 1 - lp
  let exp_dn = ln
  let exp_dn_b = 1 - ln
  let exp_dz = lz
  let exp_dz_b = 1 - lz
  let exp_wk = r_at lt half

  let last_open = -1
  let first_close = 1e9
  let last_early = -1
  let first_bottom = 1e9
  let early_due = 0
  foreach c pse pd2e pd3e pl2e pl3e ps ps_b pa pa_b pd2 pd2_b pd3 pd3_b pl2 pl2_b pl3 pl3_b dp dp_b dn dn_b dz dz_b wk
    meas tran level_before find v(xcore.$c) at=$&t_before
    meas tran level_after find v(xcore.$c) at=$&t_after
    let was = level_before gt half
    let now = level_after gt half
    let expected = exp_$c
    let polarity = pol_$c
    let is_early = early_$c
    if is_early and was and (now eq 0)
      let early_due = 1
    end
    if now ne expected
      echo "edge $&k: $c ended wrong"
      let errors = errors + 1
    end
    if now
      let level_rest = 0
      meas tran level_rest min v(xcore.$c) from=$&t_after to=$&t_next
      let moved = level_rest lt half
    else
      let level_rest = 2 * half
      meas tran level_rest max v(xcore.$c) from=$&t_after to=$&t_next
      let moved = level_rest gt half
    end
    if moved
      echo "edge $&k: $c moved during the phase"
      let errors = errors + 1
    end
    if was eq now
      if was
        meas tran level_extreme min v(xcore.$c) from=$&t_from to=$&t_after
        let glitch = level_extreme lt half
      else
        meas tran level_extreme max v(xcore.$c) from=$&t_from to=$&t_after
        let glitch = level_extreme gt half
      end
      if glitch
        echo "edge $&k: $c glitched"
        let errors = errors + 1
      end
    else
      let t_cross = -1
      if now gt was
        meas tran t_cross when v(xcore.$c)=$&half rise=1 from=$&t_from to=$&t_after
      else
        meas tran t_cross when v(xcore.$c)=$&half fall=1 from=$&t_from to=$&t_after
      end
      if t_cross lt 0
        echo "edge $&k: $c moved before the edge"
        let errors = errors + 1
        let t_cross = t_from
      end
      let opening = (now lt was) ne polarity
      if opening
        if t_cross gt last_open
          let last_open = t_cross
        end
        if is_early
          if t_cross gt last_early
            let last_early = t_cross
          end
        else
          if t_cross lt first_bottom
            let first_bottom = t_cross
          end
        end
      else
        if t_cross lt first_close
          let first_close = t_cross
        end
      end
    end
  end

  if (last_open gt 0) and (first_close lt 1)
    let gap = (first_close - last_open) * 1e9
    if gap lt nonoverlap
      let nonoverlap = gap
    end
  end
  if first_close lt 1
    let delay = (first_close - t_edge) * 1e9
    if delay lt close_after
      let close_after = delay
    end
  end
  if early_due ne (last_early gt 0)
    echo "edge $&k: summing-side opening missing"
    let errors = errors + 1
  end
  if last_early gt 0
    if first_bottom lt 1
      let margin = (first_bottom - last_early) * 1e9
      if margin lt lead
        let lead = margin
      end
    else
      echo "edge $&k: no bottom-plate control opened"
      let errors = errors + 1
    end
    let t_reset = -1
    let t_cm1 = 1
    let t_cm2 = 1
    meas tran t_reset when v(xcore.cmp_clk)=$&half fall=1 from=$&t_from to=$&t_after
    if t_reset lt 0
      echo "edge $&k: no comparator reset"
      let errors = errors + 1
    end
    let margin = (t_reset - last_early) * 1e9
    if margin lt reset_lag
      let reset_lag = margin
    end
    meas tran t_cm1 when v(xcore.cm1)=$&half cross=1 from=$&t_from to=$&t_after
    meas tran t_cm2 when v(xcore.cm2)=$&half cross=1 from=$&t_from to=$&t_after
    let t_toggle = t_cm1
    if t_cm2 lt t_cm1
      let t_toggle = t_cm2
    end
    if t_toggle gt 0.5
      echo "edge $&k: no CMFB toggle"
      let errors = errors + 1
    end
    let margin = (t_toggle - last_early) * 1e9
    if margin lt cmfb_lag
      let cmfb_lag = margin
    end
  end
  let k = k + 1
end

if (nonoverlap gt 1e8) or (lead gt 1e8)
  echo "no phase change was measured"
  let errors = errors + 1
end
echo "timing_errors = $&errors"
if errors eq 0
  echo "nonoverlap_ns = $&nonoverlap"
  echo "early_lead_ns = $&lead"
  echo "close_after_edge_ns = $&close_after"
  echo "reset_lag_ns = $&reset_lag"
  echo "cmfb_lag_ns = $&cmfb_lag"
end
.endc

.end
