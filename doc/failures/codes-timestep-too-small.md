# Eight codes stopped by a timestep too small

After the bias core's resistor became three quarters rsil, two runs of the eight-code deck stopped with "Timestep too small" and gave no codes. Both are outside CI, in the sweeps run on commit 992335a:

| run | where it stopped | state there |
|---|---|---|
| `make crossings`, codes at ff_hot_wcs (ff, 85 C, 1.32 V, wcs passives) | 378 ns, in the wake-up | bias still starting: vbp 0.991 V, 59 mV across the core resistor (about 19 uA against 22 uA), outputs at 1.14 V with the CMFB's wake switch closed |
| `make mismatch`, codes at tt, mismatch sample 1 | 1.67 us, in the first conversions | not traced |

A copy of the ff_hot_wcs run with the bias nodes, vcmc, both outputs, cmp_clk and the array's first phases saved stopped at the same time step, and none of those nodes moved faster than 3.3 mV/ns in the last nanosecond before it (the outputs and vcmc, settling from the wake-up), so the node that ngspice could not follow was not among them. Every other run of the sweeps and both locked corners' eight codes run by hand on 04160df's sources (`signoff sim signoff/adc.toml codes --corner ff_hot`: 0.571 LSB, 36 MHz 1.571 LSB) completed.

The first whole CI run on these sources (fresh clone of 04160df) then lost three more runs. The 36 MHz eight codes at tt stopped at 1.835 us with a timestep too small. The model's trip-point deck at ff, 85 C, 1.08 V, mismatch sample 6, missed a comparator decision. The agreement bench's noise deck at ss_cold found no operating point: every node voltage was NaN, and the noise analysis stopped with "trouble with node refp".

All three ran again by hand from their run folders, with the single 340 um rsil of the bias core split into four 85 um segments in series and nothing else changed. The noise deck solved its operating point, and its output noise was 230.7 uV against 228.4 uV with an all-rppd core. The trip-point deck decided (0 decision errors), and the 36 MHz eight codes gave all eight codes. The rsil devices print ngspice's "voltage is greater than specified by vmax" warning, so the long device was driven outside its model's range while the operating point was being sought. The core's rsil is now four segments (82b7efe). The two sweep runs in the table were not run again with the split, and they stay listed as not measured on doc/crossings.md and doc/mismatch.md.

## Again at ff, 85 C, 1.32 V with wcs passives, after the split

`make crossings` on commit 5ecf110 (the four-segment rsil, circuits as on 2d0d031) ran the eight codes at ff_hot_wcs again, and the run stopped with "Timestep too small" at 4.71 us, in the eighth conversion, where the run on 992335a had stopped at 378 ns in the wake-up. The agreement bench, which runs the same deck, gave no figure there either. So the split did not end it at this point.

The deck of that run (run.sp in its run folder), run by hand with ngspice alone and only its `set xtrtol=4` line (benches/cosim_tolerance.inc) taken out, so that ngspice keeps the truncation tolerance of 1 that it sets for decks with XSPICE devices, went through to the end and gave all nine codes: 512, 26, 164, 303, 443, 581, 720, 860 and 998, a worst code error of 0.571 LSB by benches/codes_post.tcl (row: 4 LSB), as at the locked corners. So the stop comes with the raised truncation tolerance at this corner, and with ngspice's own tolerance the converter converts there. The decks keep trtol 4, which took a quarter to a third off each eight-code and overrange run (ci-wall-time.md), since every CI run completes with it; the crossing's eight codes stay listed as not measured in signoff/pending, with the hand run's figure. Which step of the eighth conversion ngspice could not take was not traced.

`make mismatch` on the same commit lost mismatch sample 1 of the eight codes at tt the same way, at 3.79 us, as on 992335a. Its deck, run by hand with the `set xtrtol=4` line taken out in the same way, gave all nine codes (513, 27, 166, 305, 444, 583, 722, 861 and 999), a worst code error of 0.571 LSB (row codes_seeds: 2 LSB), beside 0.600 LSB for samples 2 and 3 in the sweep. Both hand runs ran on the decks that signoff wrote in the sweep's run folders, so they are the sweep's circuits (extracted ota, cmfb and array, the rest from schematics).

## Again with the latched CMFB phases and the 112u input pair

`make crossings` and `make mismatch` on commit bacbcf4 (CMFB state loaded from the sample state, OTA input pair 112u) ran the eight codes at every crossing and seed. All three mismatch samples at tt now ran through (0.571 to 0.600 LSB, doc/mismatch.md). At ff_hot_wcs the codes bench stopped again with "Timestep too small", now at 2.50 us, in the third conversion, so its four rows (the eight codes, 36 MHz and agreement) got no figure there. The deck that signoff wrote in that run folder (codes.sp), run by hand with ngspice alone, the kit's OSDI models loaded by a .spiceinit in the folder and only its `set xtrtol=4` line taken out, went through to the end and gave the same nine codes as on 5ecf110 (512, 26, 164, 303, 443, 581, 720, 860 and 998), a worst code error of 0.571 LSB by benches/codes_post.tcl. The cause and the decks' trtol 4 stand as above; the row stays listed in signoff/pending.
