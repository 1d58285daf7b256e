# Model: choosing the circuit fault that moves it

The circuit fault that must move a model figure has to sit in a block still simulated from its schematic (bias, comparators, phase generator), since the array, OTA and CMFB are simulated from their extraction. Each candidate below was a one-line slip in circuits/bias.spice, run with `signoff sim signoff/adc.toml model` in a scratch copy, two samples at each corner.

| slip | what it moved | result |
|---|---|---|
| ladder segment Xlad2 at l=350u (vcm 0.1 V high) | thresholds, output common mode | INL at most 0.31 LSB; the trip-point deck stopped with "Timestep too small" at one ff_hot sample |
| ladder segment Xlad5 at l=350u (vcm 0.1 V low) | thresholds, output common mode | INL 1.44 LSB at ff_hot, under the 1.5 LSB limit |
| vbpc diode Xdbpc at w=3u | PMOS cascode bias | INL 0.22 LSB at tt; the other corners' logs were unreadable (model-log-interleave.md) |
| vbnc triode device Xtbnc at l=15u | folding node level | INL 5.8 LSB at ss_cold, but the output reached only +/-0.19 V at tt and +/-0.15 V at ff_hot, and the fixed ramp missed code 0 there (model-ramp-ends.md) |
| vbpc triode device Xtbpc at l=20u | PMOS cascode bias | INL 1.73 to 1.82 LSB at ff_hot and 5.59 LSB in one ss_cold sample, but 0.74 LSB in the other and 1.25 to 1.29 LSB at tt |
| core resistor Xrs at l=480u | every bias current | caught at every corner and sample once the ramp found its own ends |

The trip points are no lever here: the trip-point deck searches 0 to 200 mV for hi and -200 to 0 mV for lo, which is the whole range that the redundancy absorbs, so a trip point it can find moves no code, and one outside stops the bench.

The core resistor was the planted fault. It is aimed at the own row inl_nominal, one model run at tt without mismatch, rather than at the thirty runs of the sampled rows.

When three quarters of the core resistor became rsil, for a flatter bias current over temperature, a slip of one zero in the resistor no longer starved the core enough: with the rppd part at l=120u instead of 12u the model read 0.379 LSB at tt, and with one rsil segment at l=850u instead of 85u 0.180 LSB (`signoff sim signoff/adc.toml model --corner tt --samples 0` on patched copies). The planted fault is now the core's wide device at w=32u instead of 320u (tests/faults/bias_core_narrow.patch), which left the bias block at 8.4 uA and the model at 40.4 LSB.
