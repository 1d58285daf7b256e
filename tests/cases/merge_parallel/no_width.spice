* A transistor without its width.
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos l=1u
.ends cell
