.subckt phase_generator clk sample_next amplify_next swap_next hi lo rst_n ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b cmp_clk vdd vss

* CLOCK BUFFER
Xck_n ck_n clk vdd vss sg13g2_inv_2
Xck ck ck_n vdd vss sg13g2_inv_2

* EDGE TIMING
* A pair of long-channel inverters sets the bottom-plate opening (bottom).
* Its delay moves little with process but falls by a third from ff_hot to
* ff at -40 C, which the early lead can afford and the gap cannot.
Xdelay_bottom1 bottom_a ck vdd vss phase_generator_slow l=0.55u
Xdelay_bottom2 bottom_b bottom_a vdd vss phase_generator_slow l=0.55u
Xbottom_n bottom_n bottom_b vdd vss sg13g2_inv_1
Xbottom bottom bottom_n vdd vss sg13g2_inv_2

* The closing (load) waits for an rppd RC that discharges from vdd into a
* detector with a low trip point. rppd is nearly flat with temperature, and
* the low trip point lengthens the delay at high supply and low thresholds,
* which offsets part of the passive spread between ff_hot and ss_cold.
Xdelay_load_drive load_a bottom vdd vss sg13g2_inv_1
Xdelay_load_r load_a load_rc vss rppd w=0.5u l=42u
Xdelay_load_c load_rc vss cap_cmim w=5u l=5u
Xdelay_load_detect load_b load_rc vdd vss phase_generator_detect
Xload_n load_n load_b vdd vss sg13g2_inv_1
Xr_done load_n done_rc vss rppd w=0.5u l=31u
Xc_done done_rc vss cap_cmim w=5u l=5u
Xdone done done_rc vdd vss sg13g2_inv_1
Xdone_n done_n done vdd vss sg13g2_inv_1

* WINDOWS
* Every window ends with done, long before the falling edge opens the
* input latches again.
Xearly_window_n early_window_n ck done_n vdd vss sg13g2_nand2_1
Xbottom_window_n bottom_window_n bottom done_n vdd vss sg13g2_nand2_2
Xbottom_window bottom_window bottom_window_n vdd vss sg13g2_inv_4
Xload_pulse load_pulse load_n done vdd vss sg13g2_nor2_2
Xload_pulse_n load_pulse_n load_pulse vdd vss sg13g2_inv_2

* COMPARATOR CLOCK
* Evaluation starts one bottom delay after the falling edge, and the reset
* comes with the bottom-plate openings.
Xdrv_cmp_clk cmp_clk bottom vdd vss sg13g2_inv_4

* INPUT LATCHES
* Transparent while clk is low, so each one closes at the rising edge
* before the sequencer's outputs move.
Xin_sample sample_next s s_n ck_n ck vdd vss phase_generator_latch
Xin_amplify amplify_next a a_n ck_n ck vdd vss phase_generator_latch
Xin_swap swap_next w w_n ck_n ck vdd vss phase_generator_latch
Xin_hi hi h h_n ck_n ck vdd vss phase_generator_latch
Xin_lo lo l l_n ck_n ck vdd vss phase_generator_latch
Xin_rst rst_n r r_n ck_n ck vdd vss phase_generator_latch

* NEXT-PHASE DECODE
Xsample sample s_n vdd vss sg13g2_inv_1
Xg2 g2_n a w_n vdd vss sg13g2_nand2_1
Xf2 f2 s_n g2_n vdd vss sg13g2_nand2_1
Xg3 g3 a_n w_n vdd vss sg13g2_nor2_1
Xlp lp_n a h l_n vdd vss sg13g2_nand3_1
Xln ln_n a l h_n vdd vss sg13g2_nand3_1
Xlz lz_n a lp_n ln_n s vdd vss phase_generator_aoi31

* PHASE HOLDS AND GATES
* A hold takes its decoded signal during the load pulse and is kept by its
* own gate, so a control that stays on across an edge never glitches. While
* a window is open, the gate also opens its control as soon as the decoded
* next state is off. OAI gates take true signals and drive active-low
* nodes, AOI gates take complements and drive active-high ones.
Xhold_sample sample sample_x sample_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_sample sample_g sample bottom_window_n sample_x vdd vss phase_generator_oai wn=3u wp=4u
Xearly_sample sample_e sample early_window_n sample_x vdd vss phase_generator_oai wn=1.5u wp=2u
Xhold_amplify a_n amplify_x amplify_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_amplify amplify_g bottom_window a_n amplify_x vdd vss phase_generator_aoi wn=1.5u wp=3u
Xhold_f2 f2 f2_x f2_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_f2 f2_g f2 bottom_window_n f2_x vdd vss phase_generator_oai wn=2u wp=2u
Xearly_f2 f2_e f2 early_window_n f2_x vdd vss phase_generator_oai wn=1.5u wp=2u
Xhold_g2 g2_n g2_x g2_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_g2 g2_g bottom_window g2_n g2_x vdd vss phase_generator_aoi wn=1.5u wp=3u
Xhold_g3 g3 g3_x g3_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_g3 g3_g g3 bottom_window_n g3_x vdd vss phase_generator_oai wn=3u wp=4u
Xearly_g3 g3_e g3 early_window_n g3_x vdd vss phase_generator_oai wn=1.5u wp=2u
Xhold_lp lp_n lp_x lp_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_lp lp_g bottom_window lp_n lp_x vdd vss phase_generator_aoi wn=1.5u wp=3u
Xhold_ln ln_n ln_x ln_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_ln ln_g bottom_window ln_n ln_x vdd vss phase_generator_aoi wn=1.5u wp=3u
Xhold_lz lz_n lz_x lz_g load_pulse load_pulse_n vdd vss phase_generator_hold
Xgate_lz lz_g bottom_window lz_n lz_x vdd vss phase_generator_aoi wn=1.5u wp=3u

* WAKE-UP
* Taken by the load pulse like the phase holds, so wk moves with the
* closings of the edge that registers the reset. wk_b comes from wk and
* lags it, which the CMFB uses for its break-before-make.
Xhold_wake r_n wake wake_n load_pulse load_pulse_n vdd vss phase_generator_latch
Xdrv_wk wk wake_n vdd vss sg13g2_inv_2
Xdrv_wk_b wk_b wk vdd vss sg13g2_inv_2

* SUMMING-SIDE DRIVERS
Xdrv_pse pse sample_e vdd vss sg13g2_inv_2
Xdrv_pd2e pd2e f2_e vdd vss sg13g2_inv_2
Xdrv_pl3e pl3e f2_e vdd vss sg13g2_inv_2
Xdrv_pd3e pd3e g3_e vdd vss sg13g2_inv_2
Xdrv_pl2e pl2e g3_e vdd vss sg13g2_inv_2

* BOTTOM-PLATE DRIVERS
Xdrv_ps ps sample_g vdd vss sg13g2_inv_16
Xpre_ps ps_p sample_g vdd vss sg13g2_inv_2
Xdrv_ps_b ps_b ps_p vdd vss sg13g2_inv_16
Xdrv_pa_b pa_b amplify_g vdd vss sg13g2_inv_8
Xpre_pa pa_p amplify_g vdd vss sg13g2_inv_2
Xdrv_pa pa pa_p vdd vss sg13g2_inv_8
Xdrv_pl3 pl3 f2_g vdd vss sg13g2_inv_8
Xpre_pl3 pl3_p f2_g vdd vss sg13g2_inv_2
Xdrv_pl3_b pl3_b pl3_p vdd vss sg13g2_inv_8
Xdrv_pd2_b pd2_b g2_g vdd vss sg13g2_inv_8
Xpre_pd2 pd2_p g2_g vdd vss sg13g2_inv_2
Xdrv_pd2 pd2 pd2_p vdd vss sg13g2_inv_8
Xdrv_pd3 pd3 g3_g vdd vss sg13g2_inv_8
Xpre_pd3 pd3_p g3_g vdd vss sg13g2_inv_2
Xdrv_pd3_b pd3_b pd3_p vdd vss sg13g2_inv_8
Xdrv_pl2 pl2 g3_g vdd vss sg13g2_inv_8
Xpre_pl2 pl2_p g3_g vdd vss sg13g2_inv_2
Xdrv_pl2_b pl2_b pl2_p vdd vss sg13g2_inv_8
Xdrv_dp_b dp_b lp_g vdd vss sg13g2_inv_4
Xpre_dp dp_p lp_g vdd vss sg13g2_inv_2
Xdrv_dp dp dp_p vdd vss sg13g2_inv_4
Xdrv_dn_b dn_b ln_g vdd vss sg13g2_inv_4
Xpre_dn dn_p ln_g vdd vss sg13g2_inv_2
Xdrv_dn dn dn_p vdd vss sg13g2_inv_4
Xdrv_dz_b dz_b lz_g vdd vss sg13g2_inv_4
Xpre_dz dz_p lz_g vdd vss sg13g2_inv_2
Xdrv_dz dz dz_p vdd vss sg13g2_inv_4

* CMFB PHASES
* The refresh capacitors share onto the outputs (cm2) only in the two
* sampling phases, where the outputs are shorted, and charge on vcm and
* vbcm (cm1) in every amplification, so no residue step meets the share.
* The state is taken by the load pulse, inside the bottom window, which
* holds both CMFB phases open meanwhile.
Xshare sample share share_n load_pulse load_pulse_n vdd vss phase_generator_latch

* The wake-up parks the refresh capacitors on cm1, between vcm and vbcm,
* because on cm2 they would be shorted across the tied outputs and vcmc.
Xcm1_select cm1_select share wake_n vdd vss sg13g2_nand2_1
Xcm2_select cm2_select share_n wake vdd vss sg13g2_nor2_1
Xcm1n cm1_n cm1_select bottom_window_n vdd vss sg13g2_nand2_1
Xcm2n cm2_n cm2_select bottom_window_n vdd vss sg13g2_nand2_1
Xdrv_cm1 cm1 cm1_n vdd vss sg13g2_inv_4
Xpre_cm1 cm1_p cm1_n vdd vss sg13g2_inv_1
Xdrv_cm1_b cm1_b cm1_p vdd vss sg13g2_inv_4
Xdrv_cm2 cm2 cm2_n vdd vss sg13g2_inv_4
Xpre_cm2 cm2_p cm2_n vdd vss sg13g2_inv_1
Xdrv_cm2_b cm2_b cm2_p vdd vss sg13g2_inv_4

* CONTROL LINE WIRING
Xwire_ps ps vss cparasitic c=30f
Xwire_ps_b ps_b vss cparasitic c=30f
Xwire_pse pse vss cparasitic c=30f
Xwire_pa pa vss cparasitic c=30f
Xwire_pa_b pa_b vss cparasitic c=30f
Xwire_pd2 pd2 vss cparasitic c=30f
Xwire_pd2_b pd2_b vss cparasitic c=30f
Xwire_pd3 pd3 vss cparasitic c=30f
Xwire_pd3_b pd3_b vss cparasitic c=30f
Xwire_pd2e pd2e vss cparasitic c=30f
Xwire_pd3e pd3e vss cparasitic c=30f
Xwire_pl2 pl2 vss cparasitic c=30f
Xwire_pl2_b pl2_b vss cparasitic c=30f
Xwire_pl3 pl3 vss cparasitic c=30f
Xwire_pl3_b pl3_b vss cparasitic c=30f
Xwire_pl2e pl2e vss cparasitic c=30f
Xwire_pl3e pl3e vss cparasitic c=30f
Xwire_dp dp vss cparasitic c=30f
Xwire_dp_b dp_b vss cparasitic c=30f
Xwire_dn dn vss cparasitic c=30f
Xwire_dn_b dn_b vss cparasitic c=30f
Xwire_dz dz vss cparasitic c=30f
Xwire_dz_b dz_b vss cparasitic c=30f
Xwire_cm1 cm1 vss cparasitic c=30f
Xwire_cm1_b cm1_b vss cparasitic c=30f
Xwire_cm2 cm2 vss cparasitic c=30f
Xwire_cm2_b cm2_b vss cparasitic c=30f
Xwire_wk wk vss cparasitic c=30f
Xwire_wk_b wk_b vss cparasitic c=30f
Xwire_cmp_clk cmp_clk vss cparasitic c=30f
.ends phase_generator

* LATCH WITH KEEPER
* q follows d while on is high. The keeper is long and narrow so that the
* pass gate overwrites it at every corner.
.subckt phase_generator_latch d q q_n on on_b vdd vss
* minimum pass gate, PMOS wider for the high level
XNpass d on q vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPpass d on_b q vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
* drives up to three decode inputs
XNout q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XPout q_n q vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.2175p as=0.2175p pd=2.08u ps=2.08u
* keeper, L = 1 um for a weak hold
XNkeep q q_n vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XPkeep q q_n vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
.ends phase_generator_latch

* HOLD NODE
* The latch without its inverter. The keeper is fed from the control gate,
* whose output is the complement of x whenever no window is open. A gate
* that opens its control early also turns x over through the keeper, to the
* value that the load pulse then brings.
.subckt phase_generator_hold d x feedback on on_b vdd vss
* pass gate wide enough to load x early in the load pulse at ss_cold
XNpass d on x vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPpass d on_b x vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* keeper, L = 1 um for a weak hold
XNkeep x feedback vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XPkeep x feedback vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
.ends phase_generator_hold

* CONTROL GATES
* y = !((a1 | a2) & b1) and y = !((a1 & a2) | b1). Widths are set per
* instance for drivers of up to 50 fF. The window input sits in the series
* pair that opens the control, and b1 closes it through the other pair.
.subckt phase_generator_oai y a1 a2 b1 vdd vss wn=1u wp=2u
XNb1 y b1 mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
XNa1 mid a1 vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
XNa2 mid a2 vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
XPa1 top a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
XPa2 y a2 top vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
* single device, half the series width
XPb1 y b1 vdd vdd sg13_lv_pmos w={wp/2} l=0.13u ad={wp*0.145u} as={wp*0.145u} pd={wp+0.58u} ps={wp+0.58u}
.ends phase_generator_oai

.subckt phase_generator_aoi y a1 a2 b1 vdd vss wn=1u wp=2u
XNa1 y a1 mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
XNa2 mid a2 vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
* single device, half the series width
XNb1 y b1 vss vss sg13_lv_nmos w={wn/2} l=0.13u ad={wn*0.145u} as={wn*0.145u} pd={wn+0.58u} ps={wn+0.58u}
XPa1 top a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
XPa2 top a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
XPb1 y b1 top vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
.ends phase_generator_aoi

* y = !((a1 & a2 & a3) | b1), decode only
.subckt phase_generator_aoi31 y a1 a2 a3 b1 vdd vss
XNa1 y a1 mid1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XNa2 mid1 a2 mid2 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XNa3 mid2 a3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XNb1 y b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XPa1 top a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPa2 top a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPa3 top a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPb1 y b1 top vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends phase_generator_aoi31

* SLOW INVERTER
* Narrow and long: at L of 0.5 um and more the threshold is low enough for
* the higher mobility in the cold to offset the slow process.
.subckt phase_generator_slow y a vdd vss l=1u
XN y a vss vss sg13_lv_nmos w=0.3u l={l} ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP y a vdd vdd sg13_lv_pmos w=0.3u l={l} ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends phase_generator_slow

* LOW-TRIP DETECTOR
* NMOS six times the PMOS width puts the trip point near 0.45 V.
.subckt phase_generator_detect y a vdd vss
XN y a vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends phase_generator_detect
