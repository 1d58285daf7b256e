.subckt ota inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss

* TAIL AND INPUT PAIR
* tail 250 uA at tt, L 2u like every vbp device
Xtail tail vbp vdd vdd sg13_lv_pmos w=800u l=2u ng=80 ad=116p as=118.9p pd=823.2u ps=843.78u
* gm/Id 16, short L keeps the summing node light
Xinp fm inp tail tail sg13_lv_pmos w=80u l=0.25u ng=16 ad=11.6p as=13.05p pd=84.64u ps=95.22u
Xinm fp inm tail tail sg13_lv_pmos w=80u l=0.25u ng=16 ad=11.6p as=13.05p pd=84.64u ps=95.22u

* FOLDING SINKS
* wide for a low saturation voltage
Xsinkm fm vbn vss vss sg13_lv_nmos w=168u l=1.5u ng=24 ad=24.36p as=26.39p pd=174.96u ps=189.54u
Xsinkp fp vbn vss vss sg13_lv_nmos w=168u l=1.5u ng=24 ad=24.36p as=26.39p pd=174.96u ps=189.54u

* NMOS CASCODES
* 110 uA at tt, gates driven by the boosters
Xncasm outm gbm fm vss sg13_lv_nmos w=96u l=0.8u ng=12 ad=13.92p as=16.24p pd=99.48u ps=116.06u
Xncasp outp gbp fp vss sg13_lv_nmos w=96u l=0.8u ng=12 ad=13.92p as=16.24p pd=99.48u ps=116.06u

* PMOS CASCODES
Xpcasm outm vbpc sm vdd sg13_lv_pmos w=120u l=1u ng=12 ad=17.4p as=20.3p pd=123.48u ps=144.06u
Xpcasp outp vbpc sp vdd sg13_lv_pmos w=120u l=1u ng=12 ad=17.4p as=20.3p pd=123.48u ps=144.06u

* PMOS SOURCES
* fixed part on vbp, two thirds of the branch current
Xsrcm sm vbp vdd vdd sg13_lv_pmos w=300u l=2u ng=30 ad=43.5p as=46.4p pd=308.7u ps=329.3u
Xsrcp sp vbp vdd vdd sg13_lv_pmos w=300u l=2u ng=30 ad=43.5p as=46.4p pd=308.7u ps=329.3u
* Keep the common-mode devices small: their gate area sits on vcmc and
* slowed the switched-capacitor refresh to tens of cycles after power-up.
Xcmm sm vcmc vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
Xcmp sp vcmc vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u

* BOOSTER MINUS SIDE
* holds the folding node at vbnc, at twice the first width: the slower
* booster left a 0.4 mV tail at 30 ns at tt
Xbtm bsm vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=23.2p as=29p pd=164.64u ps=205.8u
* bulk on vdd raises the source above the cascode gate
Xbrefm bdm vbnc bsm vdd sg13_lv_pmos w=32u l=1.5u ng=8 ad=4.64p as=6.96p pd=34.32u ps=51.48u
Xbinm gbm fm bsm vdd sg13_lv_pmos w=32u l=1.5u ng=8 ad=4.64p as=6.96p pd=34.32u ps=51.48u
Xbldm bdm bdm vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=4.64p as=9.28p pd=33.16u ps=66.32u
Xblom gbm bdm vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=4.64p as=9.28p pd=33.16u ps=66.32u

* BOOSTER PLUS SIDE
* holds the folding node at vbnc, at twice the first width: the slower
* booster left a 0.4 mV tail at 30 ns at tt
Xbtp bsp vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=23.2p as=29p pd=164.64u ps=205.8u
* bulk on vdd raises the source above the cascode gate
Xbrefp bdp vbnc bsp vdd sg13_lv_pmos w=32u l=1.5u ng=8 ad=4.64p as=6.96p pd=34.32u ps=51.48u
Xbinp gbp fp bsp vdd sg13_lv_pmos w=32u l=1.5u ng=8 ad=4.64p as=6.96p pd=34.32u ps=51.48u
Xbldp bdp bdp vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=4.64p as=9.28p pd=33.16u ps=66.32u
Xblop gbp bdp vss vss sg13_lv_nmos w=32u l=4u ng=4 ad=4.64p as=9.28p pd=33.16u ps=66.32u

.ends
