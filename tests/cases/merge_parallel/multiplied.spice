* A device that already has m = 2, in parallel with one of m = 1.
.subckt cell d g s vdd
X0 d g s vdd sg13_lv_pmos ad=1p as=1p pd=1u ps=1u w=1u l=1u m=2
X1 d g s vdd sg13_lv_pmos ad=4p as=4p pd=4u ps=4u w=1u l=1u
.ends cell
