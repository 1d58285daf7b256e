.subckt bias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss

* CONSTANT-GM CORE
* 22 uA per branch at tt, 4:1 ratio, weak inversion for a small spread.
* The core's loop settles vbp, which carries about 25 pF of OTA gates. At
* 11 uA per branch vbn was still 14 mV off at the end of the 1 us wake-up
* at ff and 85 C, and the OTA's output common mode followed it through the
* first conversion. Every core device is now twice as wide at the same
* current density, so the bias voltages stay where they were.
Xcn1 ng ng vss vss sg13_lv_nmos w=80u l=1u ng=8 ad=11.6p as=17.4p pd=82.32u ps=123.48u
Xcn2 vbp ng rs vss sg13_lv_nmos w=320u l=1u ng=32 ad=46.4p as=52.2p pd=329.28u ps=370.44u
* Three quarters of the core resistor are rsil, whose +3.1e-3/K takes out
* most of the core's PTAT rise: all rppd gave 49 uA at ss_cold and 118 uA
* at ff, 85 C, so the OTA slewed too slowly when cold and ran out of output
* range when hot at 1.08 V. The rsil is split in four: as one 340 um
* device its model lost the operating point of the noise deck at ss_cold.
Xrs rs rsa vss rsil w=1u l=85u
Xrsa rsa rsb vss rsil w=1u l=85u
Xrsb rsb rsc vss rsil w=1u l=85u
Xrsc rsc rsm vss rsil w=1u l=85u
Xrs2 rsm vss vss rppd w=4u l=12u
* the PMOS diode is vbp itself, at the current density of the OTA sources
Xcp1 ng vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=6 ad=11.6p as=11.6p pd=82.32u ps=82.32u
Xcp2 vbp vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=6 ad=11.6p as=11.6p pd=82.32u ps=82.32u

* START-UP
* the weak pull-up holds kick high while the core is off, kick then pulls vbp down
Xsup kick vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Xsdet kick ng vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=2.9p as=5.8p pd=20.58u ps=41.16u
Xskick vbp kick vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* VBCM
* replica of the common-mode device, sized for the least output common-mode error over the corners
Xsbcm vbcm vbn vss vss sg13_lv_nmos w=4.67u l=1.5u ng=1 ad=1.3543p as=1.3543p pd=9.92u ps=9.92u
Xdbcm vbcm vbcm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* VBPC
* Low-voltage cascode bias, so that vbpc follows the saturation voltages over
* temperature. The diode runs at the current density of the OTA cascodes, and
* the triode device above it holds the OTA sources about 20 mV above their
* saturation voltage at ss and 85 C.
Xtbpc pcx vbpc vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xdbpc vbpc vbpc pcx vdd sg13_lv_pmos w=30u l=1u ng=3 ad=5.8p as=5.8p pd=41.16u ps=41.16u
Xsbpc vbpc ng vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u

* VBN
* a twentieth of the OTA tail from vbp, the diode cascoded so that its drain
* sits at vbnc like the folding node and the sinks follow it at every corner
Xpbn vbn vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u
Xcbn vbn gnc nbn vss sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xdbn nbn vbn vss vss sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* VBNC
* The same arrangement for the folding node: the diode runs at the sink
* current density and the sink replica below it sits in triode just above
* the sink saturation voltage. The sixth of vdd used before stayed at 0.18 V
* at ss and 85 C and left the sinks in triode.
Xpbnc gnc vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=2.9p as=5.8p pd=20.58u ps=41.16u
Xdbnc gnc gnc vbnc vss sg13_lv_nmos w=4u l=1.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* A fifth of the diode held vbnc so high that the NMOS cascodes ran out of
* room in a full-scale step at ss_cold. Wider still costs gain at ff, 85 C.
Xtbnc vbnc gnc vss vss sg13_lv_nmos w=0.9u l=1.5u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
Xcnc0 vbnc vss cap_cmim w=9.1u l=9.1u
Xcnc1 vbnc vss cap_cmim w=9.1u l=9.1u

* VCMI REPLICA
* A quarter finger of the input pair, its source a resistor drop below vdd
* like the tail. A quarter of the earlier current pays for the wider core
* and keeps the bias block within 120 uA at ff and 85 C; vcmi rises 7 mV.
Xrcmi vdd cmis vss rppd w=1u l=460u
Xdcmi vcmi vcmi cmis cmis sg13_lv_pmos w=1.75u l=0.25u ng=1 ad=0.5075p as=0.5075p pd=4.08u ps=4.08u
Xscmi vcmi ng vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xccmi0 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi1 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi2 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi3 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi4 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi5 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi6 vcmi vss cap_cmim w=9.1u l=9.1u
Xccmi7 vcmi vss cap_cmim w=9.1u l=9.1u

* REFERENCE LADDER
* eight 50 kohm rhigh segments, taps at 3/8, 1/2 and 5/8
Xlad0 l1 refn vss rhigh w=1u l=35u
Xlad1 l2 l1 vss rhigh w=1u l=35u
Xlad2 thm l2 vss rhigh w=1u l=35u
Xlad3 vcm thm vss rhigh w=1u l=35u
Xlad4 thp vcm vss rhigh w=1u l=35u
Xlad5 l6 thp vss rhigh w=1u l=35u
Xlad6 l7 l6 vss rhigh w=1u l=35u
Xlad7 refp l7 vss rhigh w=1u l=35u
Xcthm0 thm vss cap_cmim w=9.1u l=9.1u
Xcthm1 thm vss cap_cmim w=9.1u l=9.1u
Xcthm2 thm vss cap_cmim w=9.1u l=9.1u
Xcthm3 thm vss cap_cmim w=9.1u l=9.1u
Xcvcm0 vcm vss cap_cmim w=9.1u l=9.1u
Xcvcm1 vcm vss cap_cmim w=9.1u l=9.1u
Xcvcm2 vcm vss cap_cmim w=9.1u l=9.1u
Xcvcm3 vcm vss cap_cmim w=9.1u l=9.1u
Xcthp0 thp vss cap_cmim w=9.1u l=9.1u
Xcthp1 thp vss cap_cmim w=9.1u l=9.1u
Xcthp2 thp vss cap_cmim w=9.1u l=9.1u
Xcthp3 thp vss cap_cmim w=9.1u l=9.1u

.ends
