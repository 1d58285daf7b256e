# Noise: per-device totals of the integrated plot

The per-device entries of the integrated noise plot (noise2) do not add up to the total. At ff_hot and 85 C the OTA's largest entries read 50 to 103 V each against a total output noise of 346.5 uV, so they cannot be used to rank contributors, and the poly-resistor check that read them only showed that they were not zero.

The noise deck now writes the spectral densities (noise1) and the post script integrates each device's own density over frequency, each interval as a power law as ngspice does for its total. Generator entries (flicker, idid and the others beside a device's own entry) are not counted again. The device powers add up to the run's total within 0.01% at tt and ff_hot (85 C), and the script refuses a run where they miss it by more than 2%. The poly resistors of the bias block then carry 0.00014% to 0.00017% of the output noise power, which is what the symmetric schematic leads us to expect.
