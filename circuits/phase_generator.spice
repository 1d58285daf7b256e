.subckt phase_generator clk sample_next amplify_next swap_next hi lo ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b cmp_clk vdd vss

* CLOCK BUFFER
Xclkbuf clkb clk vdd vss sg13g2_buf_2

* NEXT-PHASE DECODE
* Decoded ahead of the flip-flops, so every control comes straight from
* its own register and a control that stays on sees no decode hazard.
Xswapn swap_n swap_next vdd vss sg13g2_inv_1
Xhin hi_n hi vdd vss sg13g2_inv_1
Xlon lo_n lo vdd vss sg13g2_inv_1
Xdg2 g2_d amplify_next swap_n vdd vss sg13g2_and2_1
Xdg3 g3_d amplify_next swap_next vdd vss sg13g2_and2_1
Xdf2 f2_d sample_next g2_d vdd vss sg13g2_or2_1
Xdp level_p_d amplify_next hi lo_n vdd vss sg13g2_and3_1
Xdn level_n_d amplify_next lo hi_n vdd vss sg13g2_and3_1
Xsame same hi lo vdd vss sg13g2_xnor2_1
Xdz level_z_d amplify_next same sample_next vdd vss sg13g2_a21o_1

* RETIMING REGISTERS
Xreg_sample sample_q sample_qn clkb sample_next vdd vdd vss sg13g2_dfrbp_1
Xreg_amplify amplify_q amplify_qn clkb amplify_next vdd vdd vss sg13g2_dfrbp_1
Xreg_f2 f2_q f2_qn clkb f2_d vdd vdd vss sg13g2_dfrbp_1
Xreg_g2 g2_q g2_qn clkb g2_d vdd vdd vss sg13g2_dfrbp_1
Xreg_g3 g3_q g3_qn clkb g3_d vdd vdd vss sg13g2_dfrbp_1
Xreg_level_p level_p_q level_p_qn clkb level_p_d vdd vdd vss sg13g2_dfrbp_1
Xreg_level_n level_n_q level_n_qn clkb level_n_d vdd vdd vss sg13g2_dfrbp_1
Xreg_level_z level_z_q level_z_qn clkb level_z_d vdd vdd vss sg13g2_dfrbp_1

* TURN-OFF AND TURN-ON DELAYS
* Bottom-plate controls open after the short delay, which must keep
* 0.3 ns behind the summing-side controls at ff_hot. Every control
* closes after the long delay, which keeps a gap of at least 1 ns after
* the last opening at ff_hot.
Xshort1_sample sample_x sample_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_sample sample_short sample_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_sample sample_y sample_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_sample sample_z sample_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_sample sample_w sample_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_sample sample_long sample_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_amplify amplify_x amplify_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_amplify amplify_short amplify_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_amplify amplify_y amplify_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_amplify amplify_z amplify_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_amplify amplify_w amplify_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_amplify amplify_long amplify_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_f2 f2_x f2_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_f2 f2_short f2_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_f2 f2_y f2_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_f2 f2_z f2_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_f2 f2_w f2_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_f2 f2_long f2_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_g2 g2_x g2_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_g2 g2_short g2_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_g2 g2_y g2_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_g2 g2_z g2_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_g2 g2_w g2_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_g2 g2_long g2_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_g3 g3_x g3_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_g3 g3_short g3_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_g3 g3_y g3_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_g3 g3_z g3_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_g3 g3_w g3_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_g3 g3_long g3_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_level_p level_p_x level_p_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_level_p level_p_short level_p_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_level_p level_p_y level_p_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_level_p level_p_z level_p_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_level_p level_p_w level_p_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_level_p level_p_long level_p_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_level_n level_n_x level_n_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_level_n level_n_short level_n_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_level_n level_n_y level_n_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_level_n level_n_z level_n_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_level_n level_n_w level_n_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_level_n level_n_long level_n_w vdd vss sg13g2_dlygate4sd3_1
Xshort1_level_z level_z_x level_z_q vdd vss sg13g2_dlygate4sd3_1
Xshort2_level_z level_z_short level_z_x vdd vss sg13g2_dlygate4sd1_1
Xlong1_level_z level_z_y level_z_short vdd vss sg13g2_dlygate4sd3_1
Xlong2_level_z level_z_z level_z_y vdd vss sg13g2_dlygate4sd3_1
Xlong3_level_z level_z_w level_z_z vdd vss sg13g2_dlygate4sd3_1
Xlong4_level_z level_z_long level_z_w vdd vss sg13g2_dlygate4sd3_1

* SUMMING-SIDE CONTROLS
Xearly_sample sample_early_n sample_q sample_long vdd vss sg13g2_nand2_1
Xearly_f2 f2_early_n f2_q f2_long vdd vss sg13g2_nand2_1
Xearly_g3 g3_early_n g3_q g3_long vdd vss sg13g2_nand2_1
Xdrv_pse pse sample_early_n vdd vss sg13g2_inv_2
Xdrv_pd2e pd2e f2_early_n vdd vss sg13g2_inv_2
Xdrv_pl3e pl3e f2_early_n vdd vss sg13g2_inv_2
Xdrv_pd3e pd3e g3_early_n vdd vss sg13g2_inv_2
Xdrv_pl2e pl2e g3_early_n vdd vss sg13g2_inv_2

* BOTTOM-PLATE CONTROLS
Xgate_sample sample_n sample_short sample_long vdd vss sg13g2_nand2_2
Xgate_amplify amplify_n amplify_short amplify_long vdd vss sg13g2_nand2_2
Xgate_f2 f2_n f2_short f2_long vdd vss sg13g2_nand2_2
Xgate_g2 g2_n g2_short g2_long vdd vss sg13g2_nand2_2
Xgate_g3 g3_n g3_short g3_long vdd vss sg13g2_nand2_2
Xgate_level_p level_p_n level_p_short level_p_long vdd vss sg13g2_nand2_2
Xgate_level_n level_n_n level_n_short level_n_long vdd vss sg13g2_nand2_2
Xgate_level_z level_z_n level_z_short level_z_long vdd vss sg13g2_nand2_2
Xdrv_ps ps sample_n vdd vss sg13g2_inv_16
Xpre_ps ps_p sample_n vdd vss sg13g2_inv_2
Xdrv_ps_b ps_b ps_p vdd vss sg13g2_inv_16
Xdrv_pa pa amplify_n vdd vss sg13g2_inv_8
Xpre_pa pa_p amplify_n vdd vss sg13g2_inv_2
Xdrv_pa_b pa_b pa_p vdd vss sg13g2_inv_8
Xdrv_pl3 pl3 f2_n vdd vss sg13g2_inv_8
Xpre_pl3 pl3_p f2_n vdd vss sg13g2_inv_2
Xdrv_pl3_b pl3_b pl3_p vdd vss sg13g2_inv_8
Xdrv_pd2 pd2 g2_n vdd vss sg13g2_inv_8
Xpre_pd2 pd2_p g2_n vdd vss sg13g2_inv_2
Xdrv_pd2_b pd2_b pd2_p vdd vss sg13g2_inv_8
Xdrv_pd3 pd3 g3_n vdd vss sg13g2_inv_8
Xpre_pd3 pd3_p g3_n vdd vss sg13g2_inv_2
Xdrv_pd3_b pd3_b pd3_p vdd vss sg13g2_inv_8
Xdrv_pl2 pl2 g3_n vdd vss sg13g2_inv_8
Xpre_pl2 pl2_p g3_n vdd vss sg13g2_inv_2
Xdrv_pl2_b pl2_b pl2_p vdd vss sg13g2_inv_8
Xdrv_dp dp level_p_n vdd vss sg13g2_inv_4
Xpre_dp dp_p level_p_n vdd vss sg13g2_inv_2
Xdrv_dp_b dp_b dp_p vdd vss sg13g2_inv_4
Xdrv_dn dn level_n_n vdd vss sg13g2_inv_4
Xpre_dn dn_p level_n_n vdd vss sg13g2_inv_2
Xdrv_dn_b dn_b dn_p vdd vss sg13g2_inv_4
Xdrv_dz dz level_z_n vdd vss sg13g2_inv_4
Xpre_dz dz_p level_z_n vdd vss sg13g2_inv_2
Xdrv_dz_b dz_b dz_p vdd vss sg13g2_inv_4

* COMPARATOR CLOCK AND CMFB DIVIDER
* Both follow a delayed clock, so the comparator reset and the CMFB
* toggle land after the summing-side controls have opened.
Xclkd1 clk_x clkb vdd vss sg13g2_dlygate4sd3_1
Xclkd2 clk_late clk_x vdd vss sg13g2_dlygate4sd1_1
Xcmpn cmp_n clkb clk_late vdd vss sg13g2_nand2_1
Xcmpb cmp_p cmp_n vdd vss sg13g2_inv_1
Xcmpd cmp_clk cmp_p vdd vss sg13g2_inv_4
* No reset: either starting state gives the same two phases.
Xdiv toggle toggle_n clk_late toggle_n vdd vdd vss sg13g2_dfrbp_1
Xcm1d toggle_long toggle vdd vss sg13g2_dlygate4sd1_1
Xcm2d toggle_n_long toggle_n vdd vss sg13g2_dlygate4sd1_1
Xcm1n cm1_n toggle toggle_long vdd vss sg13g2_nand2_1
Xcm2n cm2_n toggle_n toggle_n_long vdd vss sg13g2_nand2_1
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
Xwire_cmp_clk cmp_clk vss cparasitic c=30f
.ends phase_generator
