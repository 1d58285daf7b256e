* A parameter without its value.
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p as w=1u l=1u
.ends cell
