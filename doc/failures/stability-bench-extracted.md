# Stability bench on the extracted cells

The first whole run on the extracted ota, cmfb and array gave no stability figure at any corner. The loop margins had been measured, but the DC gain read 0.96 at every output level, so the bench withheld all of its figures.

A copy of the deck with the DC paths at 1 Mohm, as in the gain sweep, showed a false operating point: vcmc at 2.07 V, both outputs at 1.33 V and the OTA saturated, so the output followed the servo level one to one. The ideal common-mode servo (a gain of 1000 on the output common-mode error) could drive vcmc far above the supply, and the solver settled there. The schematic cells had happened to converge to the right point.

## Fix

- The servo's level is clamped between the rails, as the switched-capacitor loop holds it, and every operating point starts from the outputs at vcm (.nodeset). With this the extracted cells gave their figures at tt, ss_cold and ff_hot (`signoff sim signoff/adc.toml stability --corner CORNER`).

## Tried and dropped

- A tight solver tolerance (reltol 1e-6) for the whole deck removed one outlier (a gain of 595 against about 4,000 at one level of one mismatch sample at tt), but the 1 Gohm operating points of mismatch samples at ss_cold then failed to converge.
- Continuous DC sweeps of the servo level at that tolerance, kept to the gain measurement, jumped between solutions inside the range in two of five mismatch samples at ss_cold, which read as negative gains, and one sample was still in a transient operating point after 15 minutes.
- Forcing the outputs at each level and reading the gain from two small-signal runs was exact on the stub tests, but each operating point needed source stepping and a transient operating point on the extracted cells, about a minute per level.

The bench keeps pairs of operating points 20 uV apart at the default tolerance. A pair that does not converge to its level can still read low, and such a reading is listed with the rows in signoff/pending where a run shows it.
