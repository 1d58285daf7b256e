# Phase generator: gap too short when fast and cold

The closing delay was a pair of long-channel inverters (L = 1.45 um), chosen because their delay moves little from ff_hot to ss_cold. Their mobility rises in the cold, and at 1.32 V nothing offsets it, so benches/phases.sp at ff_hot with `--at temp=-40` gave a least non-overlap of 0.75 ns (row: 1 ns) with an early lead of 0.36 ns, against 1.12 ns at ff_hot, 1.17 ns at tt and 1.33 ns at ss_cold (first closing 2.83 ns after the edge there).

A scratch deck of the closing path alone (build/dev/pg, six points) showed the inverter pair at 0.87 ns at ff and -40 C, 1.25 ns at ff_hot, 1.47 ns at ss_cold and 2.0 ns at ss, 85 C and 1.08 V. Lengthening it until the cold gap holds would have added about 0.6 ns at ss_cold and 0.8 ns at ss and 85 C. An rppd RC into an inverter was flat with temperature but spread 1.9 times from ff at -40 C to ss_cold, because the passives go from bcs to wcs and the receiving inverter slows as well. The same RC into a detector with a low trip point (NMOS six times the PMOS) spread about 1.6 times and stayed within 10% over temperature at each process, because the trip point sits lower at high supply and low threshold, where the RC then has to discharge further.

The closing delay is now an inv_1 driving rppd (0.5 by 42 um) onto a 5 by 5 um cap_cmim, detected by that skewed inverter. The runs on the way:

| rppd length | gap, ff at -40 C | gap, ss_cold | first closing, ss_cold |
|---|---|---|---|
| inverter pair | 0.75 ns | 1.33 ns | 2.83 ns |
| 40 um | 1.06 ns | 1.65 ns | 3.13 ns |
| 44 um, with the wake-up latch | 1.17 ns | 1.79 ns | 3.28 ns |
| 42 um, with the wake-up latch | not run | 1.73 ns | 3.21 ns |

At 42 um, ss at 85 C and 1.08 V gave a 1.68 ns gap and the first closing at 3.26 ns. Before the change these were 2.0 ns for the inverter pair alone in the scratch deck. The settling deck read 0.171 mV at tt.
