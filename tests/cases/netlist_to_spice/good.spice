.subckt counter clk rst_n count0 count1 done vdd vss
X_2_ count0 clk _0_ rst_n vdd vss sg13g2_dfrbpq_1
X_3_ count1 nc__3__Q_N clk _1_ rst_n vdd vss sg13g2_dfrbp_1
X_4_ _0_ count0 vdd vss sg13g2_inv_1
X_5_ _1_ count0 count1 vdd vss sg13g2_xor2_1
X_6_ done count0 count1 vdd vss sg13g2_and2_1
.ends counter
