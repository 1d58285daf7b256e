# Folding node level

vbnc made as the core current through an rppd resistor followed the core's 2.3 to 1 spread, so the folding node was 0.12 V at ss_cold, where the sinks were in triode and the outputs went to a rail, and 0.32 V at ff_hot, where the output could not reach 0.35 V. The sink saturation voltage rises from ss_cold to ff_hot roughly as the supply does, so vbnc is now a sixth of vdd from an rhigh divider (0.18, 0.20 and 0.22 V). The scratch deck build/dev/amp/ota2.sp then held the outputs at vcm at all three corners with 61.6 dB or more to full swing.
