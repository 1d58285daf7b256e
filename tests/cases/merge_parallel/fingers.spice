* Three fingers of one transistor, one of them turned round, a dummy, a
* wider finger, a capacitor and a MIM capacitor.
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=1p as=2p pd=4u ps=6u w=1u l=0.13u
C0 d vss 1f
X1 s g d vss sg13_lv_nmos ad=3p as=1p pd=8u ps=4u w=1u l=0.13u
X2 d g s vss sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=0.13u
X3 vss vss vss vss sg13_lv_nmos ad=9p as=9p pd=9u ps=9u w=1u l=0.13u
X4 d g s vss sg13_lv_nmos ad=1p as=1p pd=4u ps=4u w=2u l=0.13u
X5 d s cap_cmim w=1u l=1u
.ends cell
