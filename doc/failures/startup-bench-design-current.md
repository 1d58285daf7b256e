# Start-up bench: a design current keyed to the supply

The start-up bench gave a settling time only when the bias ended within 0.8 to 1.25 of its design current, and it took that current from the supply alone: 49 uA below 1.1 V, 117 uA above 1.3 V and 80 uA between them, which are the bias currents at ss_cold, ff_hot and tt. At the crossings the supply no longer names the corner. `make crossings` at ff, 85 C and 1.08 V (bcs passives) read a started bias at 105.7 uA, out of the band around 49 uA, and at ss, 85 C and 1.08 V 77.2 uA, so the startup row read "not measured" at both, though the bias had started.

## Fix

The deck holds a second copy of the bias block on a steady supply, whose current in the transient's initial operating point is the design current at the run's own corner, temperature and supply. `signoff sim signoff/adc.toml startup --corner tt,ss_cold,ff_hot` read design currents of 80.2, 49.3 and 117.6 uA with it, the old constants, and the same settling times (0.349 us at worst). At ff, 85 C and 1.08 V it read 105.7 uA and a settling time of 0.293 us. The bench's tests stub the steady copy with its own design current, and check a current in band at 1.08 V, out of band on either side, at both band edges, and a steady copy that draws nothing.
