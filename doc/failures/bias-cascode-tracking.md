# Cascode biases at ss, 85 C and 1.08 V

At ss, 85 C and 1.08 V (`--corner ss_cold --at temp=85`) the settling bench read 1.09 mV at 30 ns, and the stability bench gave no figure because the output reached only +/-0.34 V differential (66.6 dB at zero output, 64.2 dB at 0.18 V, 54.7 dB at 0.34 V). An operating point of the stability bench's circuit showed why. vbnc, a sixth of vdd, stayed at 0.18 V while the sink saturation voltage rose to 0.177 V, so the boosters held the folding nodes at 0.173 V with the sinks in triode. vbpc, a resistor drop, left the PMOS sources 0.25 V of drain voltage against 0.17 V needed, and the cascodes above them ran out first (0.19 V saturation voltage at 108 uA).

Both cascode biases are now low-voltage cascode stacks at the current density of the devices they bias: a diode at the cascode density over (PMOS) or above (NMOS) a triode device on the same gate. They follow the saturation voltages over process and temperature. The output branch was cut from 110 to 90 uA at tt and the PMOS cascodes doubled in width, for a lower cascode saturation voltage.

Attempts, each an operating point of the stability bench's circuit:
- The first NMOS replica (triode device a third of the diode width) gave vbnc 0.150 V at ss and 85 C, 27 mV below the sink saturation voltage. A fifth of the width gives 0.212 V there and 0.136, 0.178 and 0.229 V at ss_cold, tt and ff_hot.
- With the sources widened to 300 um for a lower saturation voltage, their current (set by the vbp mirror ratio) exceeded the branch current, and the outputs went to the top rail at every corner.
- With the sinks at 140 um the common-mode devices carried nothing at ss_cold and the outputs went to the top rail there. The vbn diode ran at 0.36 V of drain voltage against 0.13 V at the sinks, so the sink-to-tail ratio fell from 0.84 at ff_hot to 0.72 at ss_cold. The diode is now cascoded by a device on the vbnc replica's gate, so its drain sits at the folding-node level, and the ratio is 0.85 to 0.88 at every corner.

The stability bench then gave 68.4 dB within +/-0.2 V and 62.6 dB to +/-0.4 V at ss, 85 C and 1.08 V, and the settling bench 0.030 mV there.

With five mismatch samples at that point (`--corner ss_cold --at temp=85 --samples 5`) the full-swing gain ranged from 59.1 to 62.9 dB, one sample below 60 dB, while the gain within +/-0.2 V stayed at 67.6 dB or more. The output swing still ends within about 20 mV of the cascodes' saturation there, so an output offset of a millivolt or two is enough. The dc_gain_full_slow_hot row runs without samples. More margin needs lower cascode saturation voltages (wider PMOS cascodes or a lower branch density) and has not been tried yet.
