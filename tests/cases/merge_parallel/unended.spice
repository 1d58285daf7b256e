* A subcircuit that is never ended.
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1u l=1u
