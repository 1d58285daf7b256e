.subckt cmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b wk wk_b vdd vss

* SENSE CAPACITORS
* 100 fF each, a tenth of the output load
Xcsp sp sb cap_cmim w=8.2u l=8.2u
Xcsm sm sb cap_cmim w=8.2u l=8.2u

* REFRESH CAPACITORS
* 100 fF each, as large as the sense capacitors for a fast refresh
Xcrp rtp rbp cap_cmim w=8.2u l=8.2u
Xcrm rtm rbm cap_cmim w=8.2u l=8.2u

* CHARGE ON CM1
* small gates, the refresh capacitors need no low resistance
Xs1tpn rtp cm1 vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs1tpp rtp cm1_b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs1bpn rbp cm1 vbcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs1bpp rbp cm1_b vbcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs1tmn rtm cm1 vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs1tmp rtm cm1_b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs1bmn rbm cm1 vbcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs1bmp rbm cm1_b vbcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* SHARE ON CM2
Xs2tpn rtp cm2 outp vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs2tpp rtp cm2_b outp vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs2bpn rbp cm2 vcmc vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs2bpp rbp cm2_b vcmc vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs2tmn rtm cm2 outm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs2tmp rtm cm2_b outm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xs2bmn rbm cm2 vcmc vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xs2bmp rbm cm2_b vcmc vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* WAKE-UP CONTROLS
* wk_b lags wk, and a long inverter delays it again, so the wake switches
* open before the sense switches close when wk falls, and the sense
* switches open first when wk rises. An overlap at release would join the
* sense capacitors' plates to the outputs and vcmc while they still sit on
* vcm and vbcm, and store the wrong charge.
Xlate_n wk_late wk_b vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u
Xlate_p wk_late wk_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.174p as=0.174p pd=1.78u ps=1.78u
* wake_n = !(wk & wk_late)
Xwake_na wake_n wk wake_mid vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwake_nb wake_mid wk_late vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwake_pa wake_n wk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwake_pb wake_n wk_late vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwake_in wake wake_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwake_ip wake wake_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* run = !(wk | wk_late)
Xrun_na run wk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrun_nb run wk_late vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrun_pa run_mid wk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xrun_pb run wk_late run_mid vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xrun_in run_b run vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrun_ip run_b run vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* SENSE SWITCHES
* Closed in normal operation. Their resistance with 100 fF is a pole far
* above the common-mode loop's crossover.
Xsspn sp run outp vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsspp sp run_b outp vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xssmn sm run outm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xssmp sm run_b outm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xssbn sb run vcmc vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xssbp sb run_b vcmc vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* WAKE-UP CHARGE
* The sense capacitors take vcm - vbcm, the steady charge of the loop.
Xswpn sp wake vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xswpp sp wake_n vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xswmn sm wake vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xswmp sm wake_n vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xswbn sb wake vbcm vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xswbp sb wake_n vbcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* WAKE-UP COMMON MODE
* vcmc tied to the outputs keeps the OTA's common-mode loop closed, at
* unity feedback, while the sense capacitors are away. Twice the sense
* switch width keeps the switch pole on vcmc's gate load above that loop's
* crossover.
Xslpn outp wake vcmc vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xslpp outp wake_n vcmc vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xslmn outm wake vcmc vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xslmp outm wake_n vcmc vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

.ends
