.subckt array vinp vinm outp outm sump summ vcmi refp refn cinp cinm ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e dp dp_b dn dn_b dz dz_b vdd vss

* CAPACITORS, P SIDE
* Four 125 fF units each (9.08 um square at 1.5 fF/um2 plus fringe).
* Top plate (PLUS) on the summing side, where its small parasitic is wanted.
XC1P1 sump b1p cap_cmim w=9.08u l=9.08u
XC1P2 sump b1p cap_cmim w=9.08u l=9.08u
XC1P3 sump b1p cap_cmim w=9.08u l=9.08u
XC1P4 sump b1p cap_cmim w=9.08u l=9.08u
XC2P1 t2p b2p cap_cmim w=9.08u l=9.08u
XC2P2 t2p b2p cap_cmim w=9.08u l=9.08u
XC2P3 t2p b2p cap_cmim w=9.08u l=9.08u
XC2P4 t2p b2p cap_cmim w=9.08u l=9.08u
XC3P1 t3p b3p cap_cmim w=9.08u l=9.08u
XC3P2 t3p b3p cap_cmim w=9.08u l=9.08u
XC3P3 t3p b3p cap_cmim w=9.08u l=9.08u
XC3P4 t3p b3p cap_cmim w=9.08u l=9.08u

* CAPACITORS, M SIDE
XC1M1 summ b1m cap_cmim w=9.08u l=9.08u
XC1M2 summ b1m cap_cmim w=9.08u l=9.08u
XC1M3 summ b1m cap_cmim w=9.08u l=9.08u
XC1M4 summ b1m cap_cmim w=9.08u l=9.08u
XC2M1 t2m b2m cap_cmim w=9.08u l=9.08u
XC2M2 t2m b2m cap_cmim w=9.08u l=9.08u
XC2M3 t2m b2m cap_cmim w=9.08u l=9.08u
XC2M4 t2m b2m cap_cmim w=9.08u l=9.08u
XC3M1 t3m b3m cap_cmim w=9.08u l=9.08u
XC3M2 t3m b3m cap_cmim w=9.08u l=9.08u
XC3M3 t3m b3m cap_cmim w=9.08u l=9.08u
XC3M4 t3m b3m cap_cmim w=9.08u l=9.08u

* INPUT SAMPLING
* Widest gates: 1 pF per side through 500 ohm of source in an 83 ns window.
XSIP1 vinp b1p ps ps_b vdd vss array_tg wn=20u wp=20u
XSIP2 vinp b2p ps ps_b vdd vss array_tg wn=20u wp=20u
XSIM1 vinm b1m ps ps_b vdd vss array_tg wn=20u wp=20u
XSIM2 vinm b2m ps ps_b vdd vss array_tg wn=20u wp=20u

* FEEDBACK AND LOAD
* Their junctions load the OTA output, so 20 um: 40 um gates left 0.59 mV of
* settling error at ss_cold against 0.24 mV for 20 um, whose 0.9 kohm in
* series with C1 and the load costs less than the added capacitance.
XSAP b1p outp pa pa_b vdd vss array_tg wn=20u wp=20u
XSAM b1m outm pa pa_b vdd vss array_tg wn=20u wp=20u
XSL2P b2p outp pl2 pl2_b vdd vss array_tg wn=20u wp=20u
XSL2M b2m outm pl2 pl2_b vdd vss array_tg wn=20u wp=20u
XSL3P b3p outp pl3 pl3_b vdd vss array_tg wn=20u wp=20u
XSL3M b3m outm pl3 pl3_b vdd vss array_tg wn=20u wp=20u

* DAC CAPACITOR TO BUS
XSD2P b2p dacp pd2 pd2_b vdd vss array_tg wn=20u wp=20u
XSD2M b2m dacm pd2 pd2_b vdd vss array_tg wn=20u wp=20u
XSD3P b3p dacp pd3 pd3_b vdd vss array_tg wn=20u wp=20u
XSD3M b3m dacm pd3 pd3_b vdd vss array_tg wn=20u wp=20u

* SUMMING SIDE AT VCMI
* NMOS alone: every one of these sits near 0.3 V, 0.8 V below the gate.
* Minimum length keeps the summing-node parasitic and injection small.
XSEP sump vcmi pse vss array_ns
XSEM summ vcmi pse vss array_ns
XD2EP t2p sump pd2e vss array_ns
XD2EM t2m summ pd2e vss array_ns
XD3EP t3p sump pd3e vss array_ns
XD3EM t3m summ pd3e vss array_ns
XL2EP t2p vcmi pl2e vss array_ns
XL2EM t2m vcmi pl2e vss array_ns
XL3EP t3p vcmi pl3e vss array_ns
XL3EM t3m vcmi pl3e vss array_ns

* DAC BUS SELECTOR
* refp at 0.75 V passes a PMOS alone, refn at 0.35 V an NMOS alone.
* L = 0.3 um PMOS has the lowest threshold at ss_cold. Its Vsg is only 0.75 V
* at every corner, so it is twice the NMOS width again.
XDPPP dacp dp_b refp vdd sg13_lv_pmos w=40u l=0.3u ng=4 ad=11.6p as=11.6p pd=80.58u ps=80.58u
XDPMN dacm dp refn vss sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XDNPN dacp dn refn vss sg13_lv_nmos w=10u l=0.3u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XDNMP dacm dn_b refp vdd sg13_lv_pmos w=40u l=0.3u ng=4 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* Zero: the buses are shorted, so no DAC charge reaches vcm.
XDZ dacp dacm dz dz_b vdd vss array_tg wn=20u wp=20u

* OUTPUT RESET
XSR outp outm ps ps_b vdd vss array_tg wn=10u wp=10u

* COMPARATOR INPUT SELECTOR
* Only the comparators' gates load these, so half width.
XSCIP vinp cinp ps ps_b vdd vss array_tg wn=10u wp=10u
XSCIM vinm cinm ps ps_b vdd vss array_tg wn=10u wp=10u
XSCOP outp cinp pa pa_b vdd vss array_tg wn=10u wp=10u
XSCOM outm cinm pa pa_b vdd vss array_tg wn=10u wp=10u

.ends array

* TRANSMISSION GATE
* NMOS at L = 0.5 um and PMOS at L = 0.3 um: the lowest thresholds of
* each at ss_cold, where a minimum-length gate is off near 0.6 V.
.subckt array_tg a b on off vdd vss wn=20u wp=20u
* Fingers of 10 um at most: the model's wide single fingers conduct less
* than narrow ones of the same total width.
XN a on b vss sg13_lv_nmos w={wn} l=0.5u ng={wn/10u} ad={wn*0.29u} as={wn*0.29u} pd={2*wn+0.58u} ps={2*wn+0.58u}
XP a off b vdd sg13_lv_pmos w={wp} l=0.3u ng={wp/10u} ad={wp*0.29u} as={wp*0.29u} pd={2*wp+0.58u} ps={2*wp+0.58u}
.ends array_tg

* SUMMING-SIDE SWITCH
.subckt array_ns a b on vss
XN a on b vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends array_ns
