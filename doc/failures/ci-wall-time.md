# Whole CI run: 55 minutes against 30

The whole CI run on a fresh clone of commit f0a874e took 3,318 s of wall time on 8 cores, 2,736 s of it the spec check of signoff/adc.toml and about 520 s the residue stage's configuration after it. Each whole-converter run (eight codes, overrange, supply current) took 18 to 25 minutes, and four of the five stability runs with mismatch samples took 13 to 15 minutes where the nominal one took 3.6.

## Causes

- The extracted cells. Magic extracts every gate finger as its own device, so the extracted OTA held 388 transistors (80 of them the tail's fingers, 44 dummies) where the schematic has 23, and the array 90 where the merged netlist below has 54. A hand run of the eight-code deck at tt (the deck of that CI run, alone on a core) spent 1,262 of its 1,465 s evaluating devices: 226,000 Newton iterations at 5.6 ms each.
- The stability deck's mismatch samples failed true gmin stepping at nearly every one of their 79 operating points before source stepping solved them. A hand run of sample 2 took 795 s; the same deck with `.option gminsteps=0` took 300 s and gave the same figures (phase margin 83.16 against 83.27 deg, DC gain 71.26 against 71.25 dB).
- The phase deck's largest step of 0.05 ns. At 0.2 ns a hand run at tt took 279 s against 423 s, and its figures moved by 2 ps at most (non-overlap 1.3267 against 1.3272 ns).
- The order of the runs: signoff starts them in the order of the rows that read them, the locked rows first, and the overrange row stood near the end of the project's own rows, so its three runs started 27 minutes into the run.

## Fix

- signoff/adc.toml simulates the extracted ota, cmfb and array from netlists in which scripts/merge_parallel.tcl has joined parallel fingers into one device with m = N (mean junction areas, so that the total is as drawn) and left out transistors whose four terminals are one net. The kit's mismatch spreads scale with 1/sqrt(m w l), so a merged device has the spread of its fingers together. signoff matches each netlist against its schematic. With them, `signoff sim signoff/adc.toml codes --corner tt --at fclk=24e6` took 14.2 minutes against 24.5 and gave the same nine codes (worst error 0.5709 LSB); the settling deck read 0.4622 mV at ss_cold against 0.4611, and the stability deck took 29 s at tt against 217 s.
- The stability deck skips gmin stepping, and the phase deck takes steps of 0.2 ns at most.
- The overrange row leads the project's own rows in signoff/adc.toml, and `make signoff` runs both configurations side by side, the residue stage's on three cores. Putting the whole-converter benches first among the benches did not move the overrange runs: in the whole CI run on commit 5e7ae4a they still started 17 minutes in, after the stability samples, which is how the row order showed itself.

## Tried and dropped

- A shorter wake-up of 0.6 us (15 clocks at 24 MHz) in every whole-converter deck. The settling deck at ss_cold and 85 C then read 0.4325 mV against 0.0255 mV with 1 us (`signoff sim signoff/adc.toml settling --corner ss_cold` in a scratch copy): the first amplification after the wake-up starts before the converter has settled. The wake-up stays 1 us.
- `set xtrtol=7` in the eight-code deck: ngspice lowers the truncation tolerance to 1 for decks with XSPICE devices, and raising it back made the run about a third faster, but at ss_cold it stopped with "Timestep too small" at 2.59 us.
- A largest step of 2 ns in the eight-code deck instead of 0.5 ns: the run advanced at the same rate, since the steps there are set by the truncation error.

## Result

The whole CI run on a fresh clone of commit 5e7ae4a took 1,639 s of wall time, and on be45f1e, with the overrange row first among the own rows and the residue stage's configuration on three cores, 1,601 s (1,546 s the spec check of signoff/adc.toml), with the same figures, and on b579b96 (no change that reaches a run) 1,366 s (1,305 s the spec check). All three were run with an empty HOME on 8 cores; why the last took 235 s less than the one before, with the same runs, was not traced. The eight-code runs, which start first, take about 16 minutes each when all eight cores are busy, so the whole run cannot fall much below 20 minutes without shorter whole-converter runs.
