# Stability bench: the OTA offset moved the operating point

The stability bench holds the differential output with a servo of gain 0.001 from the output to sump. Through the OTA's gain of about 3000 this multiplies the input offset by about 750 at the output, so a mismatch sample with 1 mV of offset would have had its loop margins measured with the output near a rail and its DC gain swept about -0.75 V. The stub OTA of tests/stability_bench.test with 2 mV of offset read 2.08 mV, its output at -1.25 V during the sweep.

The loop measurements now run with a servo gain of 1, which leaves the output within the offset of zero (3 mV for 3 mV in the stub). For the DC gain the input offset is found first by four secant steps on the servo level, and the output range is swept about that level. The stub then reads +2.000 and -3.000 mV for +2 and -3 mV.

With five mismatch samples (`--samples 5`) the first version of the null search, run with the weak servo, diverged in one sample at tt (offset_mv -1000.7, the output at a rail and dc_gain 240 dB) because the output was already saturated at the starting level. The secant steps now run with the unity servo, which keeps the output near zero, and the level found nulls the output with the weak servo as well. In one sample at ss_cold one operating point of the gain sweep did not converge and kept the previous solution, which gave a gain of -813 and an ngspice error on its logarithm. A pair with a negative slope is now solved once more, and the figures are withheld if it fails again.
