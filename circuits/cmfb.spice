.subckt cmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b vdd vss

* SENSE CAPACITORS
* 100 fF each, a tenth of the output load
Xcsp outp vcmc cap_cmim w=8.2u l=8.2u
Xcsm outm vcmc cap_cmim w=8.2u l=8.2u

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

.ends
