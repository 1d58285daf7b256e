.subckt ota inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss

* TAIL AND INPUT PAIR
* tail 250 uA at tt, L 2u like every vbp device
Xtail tail vbp vdd vdd sg13_lv_pmos w=800u l=2u ng=80 ad=116p as=118.9p pd=823.2u ps=843.78u
* Short L keeps the summing node light. Beside the drawn stage's 70 fF of
* summing-node wiring, 112u settles faster than 80u: the gm gained
* outweighs the gate added.
Xinp fm inp tail tail sg13_lv_pmos w=112u l=0.25u ng=16 ad=16.24p as=18.27p pd=116.64u ps=131.22u
Xinm fp inm tail tail sg13_lv_pmos w=112u l=0.25u ng=16 ad=16.24p as=18.27p pd=116.64u ps=131.22u

* FOLDING SINKS
* 210 uA at tt, half the tail and a 90 uA branch. The branch was 110 uA,
* and the lower current cut the sink and source noise.
Xsinkm fm vbn vss vss sg13_lv_nmos w=140u l=1.5u ng=20 ad=20.3p as=22.33p pd=145.8u ps=160.38u
Xsinkp fp vbn vss vss sg13_lv_nmos w=140u l=1.5u ng=20 ad=20.3p as=22.33p pd=145.8u ps=160.38u

* NMOS CASCODES
* 90 uA at tt, gates driven by the boosters
Xncasm outm gcm fm vss sg13_lv_nmos w=96u l=0.8u ng=12 ad=13.92p as=16.24p pd=99.48u ps=116.06u
Xncasp outp gcp fp vss sg13_lv_nmos w=96u l=0.8u ng=12 ad=13.92p as=16.24p pd=99.48u ps=116.06u
* Gate resistors between each booster output and its cascode gate give the
* stability bench a branch at which to break the booster loop. Their pole
* with the gate is above 1 GHz.
Xrgm gbm gcm vss rppd w=1u l=2u
Xrgp gbp gcp vss rppd w=1u l=2u

* PMOS CASCODES
* wide for a low saturation voltage, which the output needs at ss and 85 C
Xpcasm outm vbpc sm vdd sg13_lv_pmos w=240u l=1u ng=24 ad=34.8p as=37.7p pd=246.96u ps=267.54u
Xpcasp outp vbpc sp vdd sg13_lv_pmos w=240u l=1u ng=24 ad=34.8p as=37.7p pd=246.96u ps=267.54u

* PMOS SOURCES
* fixed part on vbp, a little over half the branch current
Xsrcm sm vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=20 ad=23.2p as=25.52p pd=165.8u ps=182.38u
Xsrcp sp vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=20 ad=23.2p as=25.52p pd=165.8u ps=182.38u
* The common-mode devices carry the rest. Their gate area sits on vcmc
* against 200 fF of sense capacitors: at 40u/1u for a third of the branch
* the common-mode loop was too slow to hold the output common mode while
* the residue slewed at ss_cold, and outp ran out of headroom at 1.08 V.
* Short channels give more gm on half the gate area, at a current density
* low enough to keep them in saturation at full swing when slow and hot.
Xcmm sm vcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
Xcmp sp vcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u

* BOOSTER MINUS SIDE
* holds the folding node at vbnc, the tail at twice the first width: the
* slower booster left a 0.4 mV tail at 30 ns at tt
Xbtm bsm vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=23.2p as=29p pd=164.64u ps=205.8u
* bulk on vdd raises the source above the cascode gate. Short channels
* keep the gate load on the folding node small, through which the booster
* noise reached the output, and the narrow mirror has a low gm.
Xbrefm bdm vbnc bsm vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=34.32u ps=42.9u
Xbinm gbm fm bsm vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=34.32u ps=42.9u
Xbldm bdm bdm vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u
Xblom gbm bdm vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u

* BOOSTER PLUS SIDE
* holds the folding node at vbnc, the tail at twice the first width: the
* slower booster left a 0.4 mV tail at 30 ns at tt
Xbtp bsp vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=23.2p as=29p pd=164.64u ps=205.8u
* bulk on vdd raises the source above the cascode gate. Short channels
* keep the gate load on the folding node small, through which the booster
* noise reached the output, and the narrow mirror has a low gm.
Xbrefp bdp vbnc bsp vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=34.32u ps=42.9u
Xbinp gbp fp bsp vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=34.32u ps=42.9u
Xbldp bdp bdp vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u
Xblop gbp bdp vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u

.ends
