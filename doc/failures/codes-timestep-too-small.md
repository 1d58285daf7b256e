# Eight codes stopped by a timestep too small

After the bias core's resistor became three quarters rsil, two runs of the eight-code deck stopped with "Timestep too small" and gave no codes. Both are outside CI, in the sweeps run on commit 992335a:

| run | where it stopped | state there |
|---|---|---|
| `make crossings`, codes at ff_hot_wcs (ff, 85 C, 1.32 V, wcs passives) | 378 ns, in the wake-up | bias still starting: vbp 0.991 V, 59 mV across the core resistor (about 19 uA against 22 uA), outputs at 1.14 V with the CMFB's wake switch closed |
| `make mismatch`, codes at tt, mismatch sample 1 | 1.67 us, in the first conversions | not traced |

A copy of the ff_hot_wcs run with the bias nodes, vcmc, both outputs, cmp_clk and the array's first phases saved stopped at the same time step, and none of those nodes moved faster than 3.3 mV/ns in the last nanosecond before it (the outputs and vcmc, settling from the wake-up), so the node that ngspice could not follow was not among them. Every other run of the sweeps and both locked corners' eight codes run by hand on 04160df's sources (`signoff sim signoff/adc.toml codes --corner ff_hot`: 0.571 LSB, 36 MHz 1.571 LSB) completed.

The cause is open. The rsil devices of the new core print ngspice's "voltage is greater than specified by vmax" warning during the wake-up, as the rppd gate resistors of the OTA did before, which is a place to look first. The deck's `xtrtol=4` is the other difference from the settling decks. The two runs stay listed as not measured on doc/crossings.md and doc/mismatch.md.
