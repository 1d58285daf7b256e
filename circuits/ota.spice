.subckt ota inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss

* TAIL AND INPUT PAIR
* tail 150 uA, L 2u like every vbp device
Xtail tail vbp vdd vdd sg13_lv_pmos w=400u l=2u ng=40 ad=58p as=60.9p pd=411.6u ps=432.18u
* 75 uA each, gm/Id 16, short L keeps the summing node light
Xinp fm inp tail tail sg13_lv_pmos w=40u l=0.25u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u
Xinm fp inm tail tail sg13_lv_pmos w=40u l=0.25u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u

* FOLDING SINKS
* 135 uA each, wide for low saturation voltage
Xsinkm fm vbn vss vss sg13_lv_nmos w=84u l=1.5u ng=12 ad=12.18p as=14.21p pd=87.48u ps=102.06u
Xsinkp fp vbn vss vss sg13_lv_nmos w=84u l=1.5u ng=12 ad=12.18p as=14.21p pd=87.48u ps=102.06u

* NMOS CASCODES
* 60 uA, short L keeps the booster load light
Xncasm outm gbm fm vss sg13_lv_nmos w=48u l=0.8u ng=6 ad=6.96p as=9.28p pd=49.74u ps=66.32u
Xncasp outp gbp fp vss sg13_lv_nmos w=48u l=0.8u ng=6 ad=6.96p as=9.28p pd=49.74u ps=66.32u

* PMOS CASCODES
Xpcasm outm vbpc sm vdd sg13_lv_pmos w=60u l=1u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u
Xpcasp outp vbpc sp vdd sg13_lv_pmos w=60u l=1u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u

* PMOS SOURCES
* 30 uA fixed part on vbp, wide for a low saturation voltage
Xsrcm sm vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u
Xsrcp sp vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u
* 30 uA controlled by the common-mode loop
Xcmm sm vcmc vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
Xcmp sp vcmc vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u

* BOOSTER MINUS SIDE
* holds the folding node at vbnc, 15 uA tail
Xbtm bsm vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
* bulk on vdd raises the source above the cascode gate
Xbrefm bdm vbnc bsm vdd sg13_lv_pmos w=8u l=1.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
Xbinm gbm fm bsm vdd sg13_lv_pmos w=8u l=1.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
Xbldm bdm bdm vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xblom gbm bdm vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* BOOSTER PLUS SIDE
* holds the folding node at vbnc, 15 uA tail
Xbtp bsp vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
* bulk on vdd raises the source above the cascode gate
Xbrefp bdp vbnc bsp vdd sg13_lv_pmos w=8u l=1.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
Xbinp gbp fp bsp vdd sg13_lv_pmos w=8u l=1.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
Xbldp bdp bdp vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xblop gbp bdp vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

.ends
