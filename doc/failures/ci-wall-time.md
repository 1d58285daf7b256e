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

## With the model, the sequencer's benches and the flow

The whole CI run on a fresh clone of commit 3f7b6a3, with the model, agreement, sequencer and flow benches and two more planted faults, took 2,333 s of wall time (38.9 minutes) on 8 cores and 16,953 s of CPU time (283 CPU minutes), both printed by .ci/run. That misses the 30-minute aim, and on a machine with two cores the same work would take about 140 minutes against CI's limit of 120.

The runs of that CI run, each bench family's runs added up from the times of their run folders (wall time of each run, with all cores busy, so the sum exceeds the CPU time a little):

| bench | runs | minutes |
|---|---|---|
| codes (three corners and 36 MHz) | 4 | 70.0 |
| model (30 samples and the nominal run at tt) | 31 | 45.3 |
| agreement (the eight codes again and the model) | 3 | 43.1 |
| overrange | 3 | 31.4 |
| stability (with mismatch samples) | 20 | 27.7 |
| current | 1 | 23.1 |
| residue stage's settling deck | 3 | 22.7 |
| settling | 4 | 16.1 |
| phases | 4 | 9.9 |
| thresholds (with mismatch samples) | 30 | 9.7 |
| startup, flow, noise, sequencer, switches | 18 | 3.5 |

The planted faults added 7.6 minutes for the residue stage's layout fault and about 1 minute for the three of signoff/adc.toml. The bias fault is aimed at the own row inl_nominal, one model run, rather than at the thirty runs of the sampled model rows, which would have added about 45 minutes.

The new benches add about 90 CPU minutes: the model's block decks take about 45 s a run and its records about 20 s, and each agreement run repeats the 14-minute eight-code run. No run was shortened for them. The short decks that spend most of their time in the 1 us wake-up (settling, the residue stage's settling deck, phases, stability) are where the time must come from next.

## Shorter runs with the same figures

Hand runs with `signoff sim` on 2026-12-24, on the circuits of commit d352d91 (extracted ota, cmfb and array, the rest from schematics), each deck as it was beside the changed one on the same 8 cores, so that both saw the same load. Wall time of each run:

| run | before | after | figures |
|---|---|---|---|
| codes at ss_cold | 603 s | 447 s | the same nine codes |
| codes at tt, 36 MHz | 769 s | 503 s | the same nine codes |
| overrange at tt | 583 s | 473 s | the same six codes, 0 failures |
| overrange at ss_cold | 558 s | 392 s | the same six codes, 0 failures |
| overrange at ff_hot | 544 s | 400 s | the same six codes, 0 failures |
| current at tt | 1,068 s (three conversions) | not run alone | 0.67141 mA over the second conversion, 0.67090 mA over the third, in one run |

- The eight-code and overrange decks set `xtrtol=4` (benches/cosim_tolerance.inc). ngspice lowers the truncation tolerance to 1 in a deck with XSPICE devices (the sequencer's d_cosim); 7, its value without them, stopped at ss_cold with a timestep too small at 3.71 us, as it had before. The codes at tt and ff_hot with trtol 4 (452 s and 450 s, run beside the ss_cold pair) are the same as with trtol 1 (735 s and 746 s, run in a later batch under more load). The agreement bench runs the eight-code deck and takes the change with it.
- The current deck averages over the second conversion after the wake-up instead of the third, and stops a conversion earlier, 2.0 us instead of 2.5 us of simulated time.

## Tried and dropped for the short decks

- The phase deck with `xtrtol=4`: 17% faster at each corner, but its edge times moved by up to 35 ps (non-overlap at tt 1.2911 against 1.3265 ns, at ff_hot and -40 C 1.0632 against 1.0922 ns, where the row's margin is 92 ps), against 2 ps for its step limit. It keeps trtol 1.
- Starting the settling decks from the operating point with rst_n low and four clocks of reset: vcmi came out at 0.277 V against 0.370 V after the 1 us wake-up at tt and 85 C, since the charge that the clocked switches pump into vcmi at each edge is not in an operating point. Settling read 0.234 mV against 0.006 mV there, the drawn stage 128.7 mV at ss_cold, and the settling deck's operating point failed at ss_cold.
- The wake-up at reltol 1e-3 and the judged part at 1e-4 (the transient paused at the start of the first conversion and resumed at the tighter tolerance): 39% faster at tt, settling within 0.007 mV at every corner (0.4693 against 0.4622 mV at ss_cold), but the drawn stage read 0.059 against 0.082 mV at ff_hot and stopped with a timestep too small in the wake-up at ss_cold.
- A largest step of 2 ns in the settling deck: 0.071 against 0.0555 mV at tt.
- The KLU solver in the settling deck: no faster (141 s against 120 s at tt, under different load) with the same figure.
- A shorter long phase: the residue still moves between 200 ns and the reference point at 295 ns, by 12 uV at ff_hot and 42 uV at ss_cold and 85 C (104 uV from 100 ns), so a shorter phase moves the reference value.

The settling decks thus keep their 1 us wake-up and 300 ns phase: the state at the end of the wake-up is the converter's own (vcmi pumped by the switches), and every cheaper way to reach it moved the figures.

## Result on commit 35ba3a2

The whole CI run on a fresh clone of commit 35ba3a2 (empty HOME, 8 cores) took 1,572 s of wall time (26.2 minutes) and 11,099 s of CPU time (185 CPU minutes), against 2,333 s and 283 CPU minutes on 3f7b6a3, with the same figures but the supply current's (0.6714 mA over the second conversion against 0.6709 mA over the third). Each bench family's runs added up as above, from the times of their run folders:

| bench | runs | minutes on 3f7b6a3 | minutes on 35ba3a2 | deck changed |
|---|---|---|---|---|
| codes (three corners and 36 MHz) | 4 | 70.0 | 38.2 | trtol 4 |
| model (30 samples and the nominal run at tt) | 31 | 45.3 | 38.0 | no |
| agreement (the eight codes again and the model) | 3 | 43.1 | 25.4 | trtol 4, through the eight-code deck |
| overrange | 3 | 31.4 | 17.9 | trtol 4 |
| stability (with mismatch samples) | 20 | 27.7 | 20.4 | no |
| current | 1 | 23.1 | 16.0 | one conversion fewer |
| residue stage's settling deck | 3 | 22.7 | 16.4 | no |
| settling | 4 | 16.1 | 10.6 | no |
| phases | 4 | 9.9 | 8.7 | no |
| thresholds (with mismatch samples) | 30 | 9.7 | 7.3 | no |
| startup, flow, noise, sequencer, switches | 18 | 3.5 | about 3 | no |

The residue stage's layout fault took 6.7 minutes (3 runs) and the three faults of signoff/adc.toml 1 minute.

The decks that did not change also ran 12 to 34% faster than in the run on 3f7b6a3, so that run was slowed by something outside its decks, which was not traced. Only part of the drop is the changes': in the side-by-side hand runs above, trtol 4 took 26 to 35% off each eight-code and overrange run. On a quieter or busier machine the whole run will move with the decks that did not change, which are about half of the run folders' time.

The whole CI run on a fresh clone of commit 69a6a92, whose decks differ from 35ba3a2 only in that the trtol setting comes from one include, took 1,626 s of wall time (27.1 minutes) and 11,553 s of CPU time (193 CPU minutes) with the same figures. Its bench families took, in the same order as the table: codes 47.5, model 40.1, agreement 24.6, overrange 19.4, stability 16.7, current 18.1, residue stage's settling deck 21.2, settling 13.2, phases 5.9, thresholds 7.2 minutes. The eight-code runs took 24% longer than in the run on 35ba3a2 with the same deck, which shows how much the same run moves between two runs on this machine.

## Result on commit 9d80eac

The commits 3f7b6a3, d352d91, 35ba3a2 and 69a6a92 named above were folded into commit 9d80eac and are not in the history; the sources of 69a6a92 are those of 9d80eac. The whole CI run on a fresh clone of 9d80eac (empty HOME, 8 cores) took 1,789 s of wall time (29.8 minutes) and 12,658 s of CPU time (210 CPU minutes), with the same figures as the run on 69a6a92. Three other simulation jobs shared the machine for the last 23 minutes of it, so every run took longer than on a quiet machine. Its bench families, from the times of their run folders: codes 50.1, model 40.2, agreement 26.9, overrange 19.4, stability 23.8, current 16.8, residue stage's settling deck 20.2, settling 12.4, phases 8.0, thresholds 8.4 minutes.

## Where the short decks spend their time

Hand runs on 2026-12-24 on commit 836d795 (extracted and merged ota, cmfb and array, the rest from schematics). Each deck was first run with `signoff sim signoff/adc.toml BENCH --corner tt --out build/runs/base_BENCH_tt -j 1` (the stage with `signoff sim signoff/residue_stage.toml stage_settling --corner tt`), and the deck that signoff wrote in the run folder was then run again by ngspice alone, one thread, with `rusage all` and a `stop when time > 1041.6675n` at the end of the wake-up. Counts are ngspice's own.

| deck at tt | part | Newton iterations | accepted points | rejected points | analysis time |
|---|---|---|---|---|---|
| settling | wake-up, 0 to 1.04 us | 40,357 | 8,377 | 2,839 | 102 s |
| settling | first conversion, 1.04 to 1.42 us | 6,449 | 1,629 | 387 | 19 s |
| stage_settling (extracted stage) | wake-up | 29,136 | 5,836 | 1,802 | 199 s |
| phases | whole run, 890 ns, every edge judged | 41,286 | 10,142 | 2,643 | 108 s |
| stability, nominal | 79 operating points, 16 AC sweeps | 22,655 | | | 23 s |
| stability, mismatch sample 2 | the same | 86,136 | | | 86 s |

- Device evaluation is 87% of every transient run, so the time follows the Newton iterations.
- In the settling deck's wake-up a clock period takes about 335 points: about 185 in the 3.8 ns after the rising edge, while the phase generator's delay chain and the switches move, about 90 after the falling edge, and about 66 at the 0.5 ns step limit in between. The source breakpoints (the clock's 100 ps ramps) account for about 15 points an edge. The steps are set by the truncation error of the circuit's own switching, not by the sources.
- The phase deck spends about 500 points a period: 4,000 in the 4 ns after the rising edges, 2,200 after the falling edges and 4,000 at the 0.2 ns step limit.
- The stability deck's AC sweeps take 1 s of a run. Its time is in the operating points: at the nominal corners 19 of the 79 fail direct Newton and need source stepping, at every mismatch sample but the first all 79 do, at about 1,100 iterations each.

## Stability deck: output levels in one DC sweep

The eleven output levels of the DC gain (a pair of operating points 40 uV apart at each) are now one DC sweep of a bench-only source (vstep), which steps a fixed table of offsets about the servo level, and each secant step of the input-offset null is a two-point sweep of the same table. A DC sweep starts each point from the one before, so only its first point needs source stepping. The values applied to the servo are the same as before, and a pair the sweep leaves out (or one that does not converge) is solved by separate operating points as before.

Runs of `signoff sim signoff/adc.toml stability --corner C --out build/runs/new_stability_C -j 1` with the new deck, against the old deck (`git show 836d795:benches/stability.sp`) run by hand by ngspice on the same run folders beside them. New: wall time of each run inside signoff, one run at a time. Old: CPU time of ngspice alone. Figures in the order phase margin (deg), common-mode margin (deg), DC gain within 0.2 V (dB), DC gain to full swing (dB), booster margin (deg):

| run | old | new | old figures | new figures |
|---|---|---|---|---|
| tt | 23.4 s | 23.2 s | 83.394, 80.650, 72.144, 71.501, 63.567 | 83.394, 80.650, 72.149, 71.493, 63.567 |
| tt sample 1 | 8.5 s | 10.5 s | 83.240, 80.771, 72.403, 71.753, 63.359 | 83.240, 80.771, 72.393, 71.752, 63.359 |
| tt sample 2 | 86.5 s | 38.7 s | 83.044, 80.172, 71.496, 70.877, 63.780 | 83.044, 80.172, 71.528, 70.876, 63.780 |
| tt sample 3 | 76.0 s | 31.1 s | 83.505, 80.465, 71.730, 71.096, 63.703 | 83.505, 80.465, 71.759, 71.100, 63.703 |
| tt sample 4 | 76.8 s | 32.5 s | 83.765, 80.086, 70.958, 70.519, 64.000 | 83.764, 80.086, 70.960, 70.526, 64.000 |
| tt sample 5 | 81.1 s | 31.1 s | 83.422, 80.918, 72.204, 71.341, 63.490 | 83.422, 80.918, 72.196, 71.537, 63.490 |
| ss_cold | 29.2 s | 34 s | 89.775, 72.587, 72.498, 71.462, 63.103 | 89.775, 72.587, 72.507, 71.578, 63.103 |
| ss_cold sample 1 | 102.0 s | 43 s | 89.581, 72.272, 73.069, 72.018, 62.773 | 89.581, 72.272, 73.061, 72.118, 62.773 |
| ss_cold sample 2 | 114.9 s | 38 s | 89.529, 71.044, 71.582, 70.548, 63.331 | 89.529, 71.043, 71.581, 70.661, 63.330 |
| ss_cold sample 3 | 112.7 s | 44 s | 90.872, 72.315, 71.686, 70.643, 63.334 | 90.872, 72.315, 71.679, 70.743, 63.334 |
| ss_cold sample 4 | 107.4 s | 38 s | 90.965, 71.956, 70.273, 68.561, 63.757 | 90.965, 71.956, 70.274, 68.340, 63.757 |
| ss_cold sample 5 | 102.0 s | 43 s | 90.591, 73.171, 72.544, 71.516, 63.025 | 90.591, 73.171, 72.539, 71.601, 63.025 |
| ss_cold, 85 C | 58.5 s | 24 s | 84.537, 77.136, 67.938, 62.363, 64.291 | 84.537, 77.136, 67.946, 62.364, 64.291 |
| ff_hot | 51.5 s | 18 s | 80.512, 81.219, 70.193, 65.703, 64.264 | 80.512, 81.219, 70.197, 65.815, 64.264 |
| ff_hot sample 1 | 55.1 s | 20 s | 80.379, 81.271, 70.188, 65.525, 64.101 | 80.379, 81.269, 70.293, 65.521, 64.100 |
| ff_hot sample 2 | 64.1 s | 24 s | 80.308, 80.939, 69.787, 65.825, 64.422 | 80.308, 80.939, 69.779, 65.828, 64.422 |
| ff_hot sample 3 | 68.1 s | 24 s | 80.500, 81.132, 70.008, 65.891, 64.332 | 80.500, 81.132, 69.997, 65.892, 64.332 |
| ff_hot sample 4 | 65.6 s | 29 s | 80.629, 80.870, 69.647, 65.640, 64.561 | 80.629, 80.870, 69.643, 65.614, 64.561 |
| ff_hot sample 5 | 66.9 s | 27 s | 80.433, 81.409, 70.271, 65.963, 64.163 | 80.433, 81.409, 70.260, 65.967, 64.163 |
| ff_hot, 85 C, 1.08 V | 66.1 s | 31 s | 81.370, 81.030, 66.033, none, 64.799 | 81.370, 81.029, 66.039, none, 64.799 |

- The margins agree within 0.002 deg and the input offsets within 0.1 uV. The DC gain within 0.2 V agrees within 0.032 dB but at ff_hot sample 1 (70.293 against 70.188 dB), and at the row dc_gain_fast_hot_low it reads 66.039 against 66.033 dB (limit 66). The worst samples, which the rows report, moved by 0.004 dB or less (tt 70.960 against 70.958, ss_cold 70.274 against 70.273, ff_hot 69.643 against 69.647 dB).
- The full-swing DC gain moves by up to 0.22 dB in either direction (68.340 against 68.561 dB at ss_cold sample 4, 71.537 against 71.341 dB at tt sample 5). It is the slope of two operating points 40 uV apart, whose outputs are converged only to reltol 1e-3 of about 0.4 V, so the old deck's figure carries the same error, and which operating point path is taken decides where inside it the figure lands. No full-swing row is within 2 dB of its limit. A reference with reltol 1e-4 could not be had: source stepping failed at nearly every operating point.
- A mismatch sample that needed source stepping takes 33 to 45% of its old time, and the first tt sample, which did not, 10.5 s against 8.5 s. A nominal run takes from about the same (tt, ss_cold, whose old runs needed source stepping at 19 operating points) to 35% (ff_hot) of its old time. The new times include signoff's own few seconds a run, so the saving is if anything larger.

## Tried and dropped for the short decks (second round)

Hand runs of the decks of the run folders above, by ngspice alone, at tt unless named.

- The settling deck with a larger truncation tolerance: the deck's `option trtol` before `tran` applies to the whole run, and one given while the run is stopped at the end of the wake-up is not taken up on `resume` by a run started by `tran`, so these ran at the raised value throughout. trtol 20: 36,748 iterations against 46,806, settling 0.0542 against 0.0555 mV, output common mode departure 44.75 against 44.55 mV. trtol 50: 29,551 iterations (37% fewer), settling 0.0537 mV, final common mode 537.49 against 537.65 mV. trtol 100 stopped with a timestep too small at 752 ns. Even trtol 50 would leave the wake-up at 25,000 iterations against the 17,000 that half the run allows, and the state it reaches was not compared at the other corners.
- `option itl4=40` in the settling deck: the same run, point for point, so none of the rejected steps are Newton failures. They are truncation-error rejections at the switching edges.
- The phase deck with a largest step of 1 ns instead of 0.2 ns: 35,367 iterations against 41,286 (99 s against 109 s of CPU), with the edges within 1.3 ps (non-overlap 1.3261 against 1.3265 ns, close delay 2.3754 against 2.3741 ns, reset lag 0.1813 against 0.1812 ns, the lead and the CMFB lag unchanged). It saves 9 to 14% only and was not run at the other corners, so the deck keeps 0.2 ns.
- The stability deck at mismatch sample 2 (tt): `itl1=300` still needed source stepping at all 79 operating points (101,936 iterations), and `itl1=1000` at 74 of them. `noopiter` saved 9% (78,151 iterations). Fixed source stepping (`srcsteps=5` or `10`) failed to converge, and ngspice's operating point by transient, with source stepping off, found a false solution (outp at 1.2 V). Raising the sweep's own iteration limit (`itl2=200`) made the nominal run slower (38,743 against 23,673 iterations).

The settling decks and the phase deck are not halved. Their time is in the switching edges of the wake-up (settling) or of the judged edges themselves (phases), whose steps are set by the truncation error of the circuit's own gates and switches, at trtol 7 (settling) and 1 (phases, which has the sequencer's XSPICE device). Every way found to take fewer of those steps changes the accuracy of the run itself, and only a larger trtol came near, which, like reltol 1e-3 before it, would need the state at the end of the wake-up checked at every corner against the present deck.

## Result on commit 573c2fc

The whole CI run on a fresh clone of 573c2fc (empty HOME, 8 cores, no other job on the machine) took 2,393 s of wall time (39.9 minutes) and 15,204 s of CPU time (253 CPU minutes). It misses the 30-minute aim and the 200 CPU minutes of a two-core machine. Its bench families, from the times of their run folders: codes 57.5, model 57.4 (41 runs, ten more for the rows at ff, 85 C, 1.08 V), agreement 32.1, overrange 23.5, residue stage's settling deck 22.8, current 19.1, settling 15.4, stability 11.8 (the DC-sweep deck), thresholds 10.0, phases 9.7 minutes. The faults of signoff/adc.toml took 400 s, most of it the three phase runs of closing_cap_wrong_node, which signoff starts after every row. The eight-code and agreement runs, whose decks did not change, took 15% and 19% longer than in the run on 9d80eac, and each model run 8% longer, so part of the growth is again run-to-run spread that was not traced. The new stability deck took 11.8 against 23.8 minutes.

## Result on commit 48ae464

The whole CI run on a fresh clone of 48ae464 (empty HOME, 8 cores, no other job on the machine) took 2,142 s of wall time (35.7 minutes) and 14,117 s of CPU time (235 CPU minutes). It still misses the 30-minute aim and the 200 CPU minutes of a two-core machine. Its bench families, from the times of their run folders: codes 55.9, model 54.3 (41 runs), agreement 28.9, the stage's settling deck 21.5, overrange 21.2, current 17.8, settling 14.1, stability 11.1, thresholds 10.0, phases 8.9 minutes. Against the run on 573c2fc the circuits changed (the flatter bias, the compacted stage), so the times are not a like-for-like comparison; the short decks (settling, the stage's settling, phases, stability) were not shortened further. A first run of the same sources before the bias core's rsil was split (04160df) took 1,764 s in the spec check of signoff/adc.toml and lost three runs to a single long rsil device (codes-timestep-too-small.md).

## Tried and dropped for the short decks (third round)

- The settling deck with `.options method=trap` after its reltol line, at tt, on the deck that `signoff sim signoff/adc.toml settling --corner tt` wrote on commit 5ecf110 (circuits of 2d0d031), run by ngspice alone beside the unchanged deck: 37,819 Newton iterations and 10,105 time points against 46,649 and 13,198 (155 s against 180 s of analysis), settling 0.0102 against 0.0093 mV, common-mode departure 66.54 against 66.39 mV. A fifth fewer iterations, not half, so it was not run at the other corners and the deck keeps gear.

The short decks thus still take the CPU time of the whole CI run on 48ae464, and the whole run stays above the 200 CPU minutes of a two-core machine.

## Result on commit 4eac08e

The whole CI run on a fresh clone of 4eac08e (empty HOME, 8 cores) took 2,415 s of wall time (40.3 minutes) and 14,710 s of CPU time (245 CPU minutes), with every figure as in the run on 48ae464; the circuits and decks are the same. A hand run of one eight-code deck by ngspice (the mismatch sample of codes-timestep-too-small.md) shared the machine for its first 25 minutes, so part of the rise is that load. Its bench families, from the times of their run folders: model 66.2 (41 runs), codes 65.8, agreement 32.5, the stage's settling deck 25.6, overrange 24.2, current 22.6, settling 16.1, thresholds 10.8, stability 10.4, phases 8.6 minutes. The spec check of signoff/adc.toml took 2,044 s and its faults 281 s; the stage's spec check 535 s and its layout fault 584 s. The short decks were not shortened (the trap trial above), so the run still misses both the 30 minutes on 8 cores and the 200 CPU minutes of a two-core machine.

## Result on commit aba1a37

The whole CI run on a fresh clone of aba1a37, whose sources differ from 4eac08e only in docs, ran on the same 8 cores with no other job on the machine: 2,220 s of wall time (37.0 minutes) and 15,076 s of CPU time (251 CPU minutes), with every figure of both configurations the same as on 4eac08e (values.csv of both runs compared line by line). Its bench families: model 58.7, codes 56.5, agreement 33.2, overrange 24.1, the stage's settling deck 21.4, current 18.5, settling 14.0, stability 13.2, thresholds 11.0, phases 10.3 minutes; the spec check of signoff/adc.toml took 1,908 s. The same decks thus took 235, 245 and 251 CPU minutes in the runs on 48ae464, 4eac08e and aba1a37, a spread of several percent from run to run that was not traced.

## Result on commit 585548b

The whole CI run on a fresh clone of 585548b (a sweep make file and the pending list's text changed after aba1a37), empty HOME, 8 cores, no other job on the machine: 2,064 s of wall time (34.4 minutes) and 13,787 s of CPU time (229 CPU minutes), with values.csv of both configurations the same line for line as on aba1a37. Its bench families: model 52.9, codes 51.7, agreement 31.0, overrange 22.1, the stage's settling deck 19.4, current 17.4, settling 13.8, stability 10.4, thresholds 10.0, phases 8.7 minutes. Four runs of the same decks thus took 229 to 251 CPU minutes.

## The agreement run folded into the codes bench

The agreement bench ran the eight-code deck a second time at each corner before it ran the model, 31.0 CPU minutes of the run on 585548b. The codes bench is now a command bench (benches/codes.tcl) that runs the eight-code deck once, takes the code errors from its log with benches/codes_post.tcl as before, and then runs the model's block decks and the model on the same inputs, so it prints error_lsb and difference_lsb from one transistor run. The model is not run beside the 36 MHz run of the stretch row, since the model's settling deck runs at 24 MHz; the bench says so in its log. A row's parameter (fclk) is set again at the end of a block deck, after the deck's own default, because the header that signoff writes for a command bench sets it first.

`signoff sim signoff/adc.toml codes --corner tt -j 2` on 040c296 (extracted ota, cmfb and array) gave the same figures as the codes and agreement benches of the whole run on 585548b: error_lsb 0.5709 LSB at 24 MHz and 1.5709 LSB at 36 MHz, difference_lsb 1 LSB. The eight-code deck took 7.5 minutes of wall time and the model's block decks and record 46 s, with up to seven other simulations on the machine's 8 cores.

## Settling decks with a paused wake-up clock

The settling deck and the stage's settling deck keep the power-up from zero and the 1 us to the release, but the clock stops low after the two edges that load the reset state and runs again from edge 23, which registers the release (benches/paused_wakeup.inc). Edges 3 to 22 are left out. Reset holds every switch of the array and the CMFB's wake-up switches still, so those edges only pump the ladder taps through the comparators' kickback and the CMFB's refresh switches. The 20 edges left out are an even number, so the CMFB divider reaches the phase-2 edge in the state of the full wake-up. Without the clock edges the wake-up runs at the 0.5 ns step limit, about 83 points a period against about 335.

### Old and new decks

Both decks were run with `signoff sim signoff/adc.toml settling --corner C --out build/runs/NAME -j 1` and `signoff sim signoff/residue_stage.toml stage_settling --corner C --out build/runs/NAME -j 1`, old and new on the circuits of commit 9f0cf16, at most three of these simulations at a time, while other jobs shared the 8 cores. A run at a corner also runs that corner at 85 C, and ss_cold at 85 C is the row settling_slow_hot. ss_cold at 50 C was run with `--at temp=50`. CPU time is that of each ngspice run alone, from /usr/bin/time around ngspice. No log holds "Transient op" or any source or gmin stepping, since both decks still start with uic.

| run | error_mv old, new | final_mv old, new | cm_departure_mv old, new | common_final_mv old, new | CPU old, new |
|---|---|---|---|---|---|
| tt | 0.0093, 0.0097 | 399.619, 399.620 | 66.391, 66.294 | 536.995, 538.050 | 135.3 s, 56.0 s |
| tt at 85 C | 0.0153, 0.0143 | 399.526, 399.526 | 52.687, 52.527 | 529.519, 530.634 | 126.2 s, 55.0 s |
| ss_cold | 0.2259, 0.2251 | 399.500, 399.501 | 68.058, 67.882 | 532.722, 533.282 | 137.1 s, 62.0 s |
| ss_cold at 85 C | 0.2116, 0.2102 | 399.321, 399.321 | 45.760, 45.633 | 523.989, 524.839 | 129.1 s, 59.1 s |
| ss_cold at 50 C | 0.4072, 0.4068 | 399.378, 399.379 | 40.945, 40.894 | 534.144, 534.799 | 146.2 s, 53.2 s |
| ff_hot | 0.1048, 0.1026 | 399.608, 399.608 | 63.475, 63.208 | 524.183, 525.478 | 134.7 s, 55.2 s |
| ff_hot at 85 C (the same point) | 0.1048, 0.1026 | 399.608, 399.608 | 63.475, 63.208 | 524.183, 525.478 | 135.3 s, 58.3 s |

| stage run | settle_error_mv old, new | static_error_mv old, new | final_mv old, new | CPU old, new |
|---|---|---|---|---|
| tt | 0.0031, 0.0029 | 0.5117, 0.5155 | 399.585, 399.586 | 266.4 s, 109.8 s |
| ss_cold | 0.3506, 0.3485 | 0.5355, 0.5328 | 399.530, 399.532 | 276.4 s, 116.9 s |
| ff_hot | 0.0570, 0.0551 | 0.5749, 0.5727 | 399.555, 399.555 | 238.3 s, 131.4 s |
| ff_hot, the two run folders' decks again side by side | 0.0570, 0.0551 | 0.5749, 0.5727 | | 271.4 s, 116.4 s |
| tt, layout fault layout_dac_beside_summing | 0.0075, 0.0071 | 1.3552, 1.3590 | 398.741, 398.743 | 282.1 s, 127.2 s |

The layout fault was run in a scratch copy of the tree with tests/faults/layout_dac_beside_summing.patch applied and `make layout` made there, so static_error_mv still fails its 0.8 mV row with the new deck.

We take the new decks' figures as the same as the old ones within 0.005 mV for error_mv and settle_error_mv, 0.01 mV for final_mv and static_error_mv, 0.5 mV for cm_departure_mv and 2 mV for common_final_mv. Every run is within them: the largest differences are 0.0022 mV (error_mv, ff_hot), 0.001 mV (final_mv), 0.0038 mV (static_error_mv, tt), 0.27 mV (cm_departure_mv, ff_hot) and 1.3 mV (common_final_mv, ff_hot). The common mode at rest is set by vcm - vbcm on the CMFB's sense capacitors at the release, and in the full wake-up vcm moves by about 2 mV from one edge to the next (0.5485 V at 934 ns and 0.5465 V at 959 ns at tt). With fewer edges before the release it sits 0.6 to 1.3 mV higher at every corner, and the departure within 30 ns is 0.05 to 0.27 mV smaller. The new runs take 41 to 46% of the old CPU time in the settling deck and 41 to 55% in the stage's. The 55% was the stage at ff_hot, whose old run was the fastest of the three old stage runs, and the same two decks run again side by side took 43%. Both decks read above the 0.4 mV of the settling rows at ss_cold and 50 C (0.4072 and 0.4068 mV), a point that no row judges.

### Tried and dropped

Hand runs by ngspice of the decks that signoff wrote in the old run folders, changed as named, at tt unless named.

- Starting from the operating point: the supply at {vdd} from the start, no uic, and four or six clocks of reset before the release. Without help the operating point failed direct Newton, gmin stepping and source stepping, and ngspice fell back to its transient operating point. With `.ic` on the phase generator's eight hold nodes, its wake-up latch and the CMFB divider (the values of the reset state, and the divider's state chosen to give the full wake-up's phase at the edge) it converged by dynamic gmin stepping. The figures then moved: error_mv 0.0755 and 0.0756 against 0.0093, final_mv 399.736 against 399.619, common_final_mv 540.36 and 540.12 against 537.00, cm_departure_mv 66.81 and 66.83 against 66.39, in 50 s and 63 s of CPU. The operating point puts vcmi at 0.390 V, while the full wake-up leaves it at 0.444 V at the release and still falling, so at the phase-2 edge it sat at 0.357 V against 0.393 V. vcmi's replica diode has its 120 kohm rppd source resistor in series, and in reset vcmi carries its 1 pF of decoupling, the summing nodes with C1 and C2 and the load capacitors' summing plates, so it decays from the power-up with a time constant of about 0.6 us (0.113 V above its operating point at 500 ns and 0.058 V at 900 ns). The state that the old deck judges thus depends on the power-up, and an operating point cannot give it.
- The paused clock with other edges kept, in the settling deck at tt:

| edges kept | error_mv | final_mv | common_final_mv | cm_departure_mv | CPU |
|---|---|---|---|---|---|
| all 27 (old deck) | 0.0093 | 399.619 | 536.995 | 66.391 | 135.3 s |
| 1, 2 and 19 to 27 | 0.0093 | 399.619 | 537.473 | 66.334 | 77.4 s |
| 1, 2 and 21 to 27 | 0.0094 | 399.619 | 537.764 | 66.314 | 69.1 s |
| 1 and 22 to 27 | 0.0095 | 399.619 | 537.969 | 66.287 | 57.9 s |
| 1, 2 and 23 to 27 (the decks) | 0.0097 | 399.620 | 538.050 | 66.294 | 53.6 s |

- Where the paused decks spend their time, from `rusage` at stops in a hand run at tt: the settling deck 12.8 s up to 104 ns (the supply ramp and two edges), 14.0 s in the pause, 20.5 s from edge 23 to the phase-2 edge and 9.1 s in the long phase, and the stage's deck 22.3, 32.0, 36.3 and 18.2 s. The pause runs at the 0.5 ns step limit. A larger limit would shorten it, but a `tran` has one largest step for its whole run, and a 2 ns limit moved the settling figure before (above).

## Phase deck: trapezoidal integration and a 2 ns step limit

The phase deck now integrates with the trapezoidal rule (`.option method=trap` in the deck, in place of the configuration's gear) and takes steps of 2 ns at most instead of 0.2 ns. Everything else is as before: the power-up from zero, the release at 2.5 clocks, the twenty judged edges, trtol 1 (the value ngspice imposes with d_cosim) and reltol 1e-3.

We ran both decks on the circuits of commit 9f0cf16 with `signoff sim signoff/adc.toml phases --corner C --out build/runs/NAME -j 1` for C = tt, ss_cold and ff_hot. Each of these runs the deck at the corner and again at -40 C, so the row points at ff_hot and -40 C come with the ff_hot run, and tt and ss_cold at -40 C come on top (ss_cold is already at -40 C, so its two runs are the same). Every ngspice run was timed with /usr/bin/time (user plus system), two runs at a time on the 8 shared cores. The old deck is that of 9f0cf16.

Figures in ns, in the order non-overlap, early lead, close delay, comparator reset lag, CMFB lag. Both decks read 0 timing errors at every point.

| point | old figures | new figures | old CPU | new CPU | new/old |
|---|---|---|---|---|---|
| tt | 1.3282, 0.5217, 2.3737, 0.1811, 0.4533 | 1.3320, 0.5229, 2.3741, 0.1825, 0.4542 | 125.0 s | 81.3 s | 0.65 |
| tt, -40 C | 1.3112, 0.4713, 2.2676, 0.1373, 0.4064 | 1.3118, 0.4707, 2.2679, 0.1375, 0.4065 | 126.1 s | 84.3 s | 0.67 |
| ss_cold | 1.6992, 0.6928, 3.2093, 0.1554, 0.5899 | 1.6975, 0.6927, 3.2079, 0.1568, 0.5914 | 131.6 s | 83.8 s | 0.64 |
| ss_cold, -40 C | the same as ss_cold | the same as ss_cold | 131.2 s | 77.8 s | 0.59 |
| ff_hot | 1.1998, 0.4381, 2.0414, 0.1854, 0.3872 | 1.2046, 0.4382, 2.0434, 0.1860, 0.3878 | 134.3 s | 82.0 s | 0.61 |
| ff_hot, -40 C | 1.0906, 0.3550, 1.8166, 0.1205, 0.3079 | 1.0936, 0.3554, 1.8180, 0.1203, 0.3077 | 126.8 s | 91.0 s | 0.72 |

The tolerance is 5 ps on every time figure, the same number of timing errors, and the same control transitions at every judged edge. Every point met it. The largest change is 4.8 ps (non-overlap at ff_hot), and at -40 C on ff_hot, where the non-overlap row has 91 ps of margin, 3.0 ps. Both decks measured the same number of crossings at every point (253 to 285), so the digits and every transition are the same, and single crossings moved by 14.6 ps at most. Those are later closings at ss_cold, 3.3 to 3.5 ns after their edge, behind the first closing that sets the figures.

The planted fault (closing_cap_wrong_node.patch on a scratch copy, `--corner tt`) still fails non-overlap: 0.5606 ns with the new deck against 0.5605 ns with the old, and 0.5831 against 0.5830 ns at -40 C, in 73.3 and 74.4 s against 114.6 and 104.5 s.

The deck takes 59 to 72% of its old CPU time, not half.

### Where the time goes

Hand runs at tt by ngspice alone with `rusage all`, on the deck that signoff wrote in the run folder. Device evaluation (PSP) is about 70% of the CPU, so the time follows the Newton iterations and the number of transistors.

| deck at tt | Newton iterations | accepted points | rejected points |
|---|---|---|---|
| old (gear, 0.2 ns) | 41,348 | 10,130 | 2,647 |
| new (trap, 2 ns) | 26,407 | 5,034 | 1,838 |

Accepted points over the 21 periods, by position after the rising edge:

| window | old | new |
|---|---|---|
| -0.5 to 4 ns (early and bottom-plate openings, closings, done) | 4,260 | 2,870 |
| 20.5 to 23.5 ns (falling edge, comparator decision, input latches) | 2,177 | 1,517 |
| rest of the period | 3,692 | 646 |

The power-up and the first two clocks (0 to 83 ns) take 3,047 of the old deck's iterations (7%). Between the edges the old deck ran at its 0.2 ns limit at about 2.1 iterations a point, and at the edges about 3.7. With the quiet part gone, what remains is the edges themselves, and there the steps are set by the truncation error of the phase generator's gates at trtol 1.

### Tried and dropped

At tt, by hand, against the old deck's figures above unless named:

- Start from an operating point with the supply at vdd, rst_n low and the clock low (no `uic`). The operating point failed in gmin and in source stepping and ngspice fell back to its transient op ("Transient op" in the log), which alone cost about 20,000 iterations (61,280 in all, 243 s). Worse, the digits change: the old deck's converter has had only 2.5 clocks of reset, not its 1 us wake-up, so from d4 on its digits are those of a converter that has not settled (0, +1, 0, +1, +1, +1, +1 where the settled one decides +1, 0, -1, 0, +1, -1, 0). Started from the transient op's solution, the converter decides its own digits, the transition at the start of sampling that sets the least gap (pa opening, dz_b closing at edge 17) no longer occurs, and the non-overlap read 1.3627 against 1.3282 ns. No start other than the power-up gives the old deck's digits, and the power-up costs only 7% of the run.
- The OTA and CMFB replaced by 2 kohm to vcm (a diagnostic, not a candidate): 40,012 iterations, about the same points, and 18 to 27% less CPU per iteration (two runs), but the digits from d4 on change again (non-overlap 1.3622 ns). These blocks do not set the steps, but they set the digits through the residues. Leaving out only their 469 extracted capacitors kept the digits and moved non-overlap by 7.5 ps (1.3207 ns) and the CMFB lag by 6.9 ps, with no time saved.
- `.option chgtol=1e-13`: 26,699 iterations, but the close delay moved by 63 ps (2.3109 ns) and non-overlap by 59 ps (1.2697 ns). The charge floor of the truncation test is what holds the steps at the edges, and the RC of the closing delay follows it.
- `.option vntol=1e-4`: 40,465 iterations, and `.option abstol=1e-9` 40,267, figures within 0.7 ps. Neither tolerance limits the Newton iterations. With trap and 2 ns, abstol 1e-9 saved 2% (25,919).
- `.option cshunt=1e-16` with trap and 2 ns: 26,318 iterations, close delay 18 ps later.
- `.options klu`: 41,333 iterations in the same CPU time. `.option maxord=3`: the same run point for point, since ngspice raises the order to 2 at most.
- Gear with 1 ns: 35,422 iterations (the earlier trial again), figures within 1.9 ps. Trap with 0.2 ns: 33,880 iterations, figures within 3.4 ps. Trap with 1 ns and 5 ns: 27,145 and 26,544 iterations, so 2 ns is at the floor.
- A clock from a behavioral source with tanh edges instead of the PULSE source's 100 ps ramps, to take out its breakpoints: 29,287 iterations and 5 timing errors.
- A reference with a tighter truncation tolerance (`set xtrtol=0.5` or `0.25`) stopped with a timestep too small at the first time point, with gear and with trap, so we have no tighter run to place either deck against. The deck keeps the figures of gear at trtol 1 as its reference.

Half of the old CPU time would need about 20,000 iterations at tt, or fewer transistors per iteration. The iterations left are at the edges, and any looser truncation test moves the edges by tens of picoseconds, while the analog blocks that could be left out decide the digits that the figures depend on.

## The supply-current deck from its operating point

The supply-current deck powered the whole converter up from zero, ran the 1 us wake-up and two conversions, and averaged over the second (2.04 us of simulated time, half of it the wake-up). It now solves the operating point with reset held and the clock low, which is the state of the wake-up, and runs two clocks of reset before release (`nreset` = 4 in the deck: release at 2.5 clocks, the first conversion at the fifth edge, as in model_settling.sp). The release itself is as before: the phase generator registers it at the next edge, the sequencer's synchroniser takes two. The current is averaged over the twelve clocks from the middle of the first conversion to the middle of the second, and the deck stops at 0.96 us.

- The operating point cannot settle the latches that no input drives (the phase holds, wake, the CMFB divider, the comparators). They are held at their reset levels by `.ic` while it is solved, and the first load pulse reloads every hold from its decode. The deck prints no figure if the divider is not at a logic level at release.
- Without `.options rshunt=1e11` the operating point fails (see below). On every node it draws under 0.1 uA in all.
- The ladder taps, vcmi and the CMFB sense capacitors are charged in the operating point itself.
- tests/current_bench.test runs the deck on a stub core with a known supply current. It checks the averaging window and the missing figure when the divider is undefined.

Hand runs on 2026-12-25 on commit 33e3822 (circuits and every other deck unchanged since), each with `/usr/bin/time signoff sim signoff/adc.toml current --corner CORNER --out build/runs/NAME -j 1`, at most two runs at a time on the 8 shared cores. The old deck is the one committed on 33e3822. "Second conversion" is the new start with the old window (commit 9a78337), and "window" the deck as it is now. CPU time is the user time of the whole `signoff sim` command. Every new run's log shows the operating point solved by dynamic gmin stepping, with no transient operating point.

| corner | old deck | second conversion | window | old CPU | second conversion CPU | window CPU |
|---|---|---|---|---|---|---|
| tt | 0.663899 mA | 0.663252 mA | 0.663130 mA | 803 s | 520 s | 381 s |
| ss_cold | 0.481768 mA | 0.481504 mA | 0.481388 mA | 885 s | 578 s | 414 s |
| ff_hot | 0.890405 mA | 0.889676 mA | 0.889246 mA | 768 s | 468 s | 401 s |

We take the new figure as the same supply current within 0.5% of the old one, against a margin of 34% at tt to the 1.0 mA limit. The second-conversion deck reads within 0.10% of the old one at every corner in 61 to 65% of its CPU time, since its time per simulated microsecond is the same and it still runs 1.21 us. The window saves another quarter of a microsecond and reads within 0.13% of the old deck at every corner (-0.12% at tt, -0.08% at ss_cold, -0.13% at ff_hot) in 47 to 52% of its CPU time.

One run at tt of the new start with three conversions (1.71 us, 740 s) gave the steadiness:

| average over | supply current | vcmi at its start |
|---|---|---|
| first conversion | 0.659662 mA | 0.351 V |
| middle of the first to the middle of the second | 0.663166 mA | 0.366 V |
| second conversion | 0.663282 mA | 0.376 V |
| middle of the second to the middle of the third | 0.663253 mA | |
| third conversion | 0.663372 mA | 0.385 V |

vcmi is 0.390 V in the operating point and at release, falls to 0.351 V at the start of the first conversion, and is back at 0.389 V at the end of the third. The first conversion reads 0.54% under the second, so it is not a steady one. From its middle on, every twelve-clock average is within 0.04% of the others.

## Tried and dropped for the supply-current deck

- The operating point with no help at tt: direct Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point. That left every phase hold at 0 (sample off, amplify and all three DAC levels on, wake low), with refp drawing 0.628 mA through the DAC switches into refn. No figure was taken from that start.
- `.nodeset` on the holds, wake, the divider, the comparators and the bias core: the solved point kept every hold at 0 as before, with or without rshunt. `.ic` does hold them, in the operating point of `tran` (not in `op`).
- `.options itl1=500` alone, and `rshunt=1e12`: the operating point still failed into the transient one. With `rshunt=1e11` `op` alone converged by dynamic gmin stepping in 371 iterations at tt, 554 at ss_cold and 542 at ff_hot (about 15 s each).
- Averaging over the first conversion after release (stop at 0.71 us, 279 s of ngspice's elapsed time at tt): 0.659626 mA, 0.65% under the old figure. That run was to print its CPU time at the end of each conversion with `stop when` and `resume`, but every resume stopped again at the end of the first conversion, and the run ended there.

## Result on commit 0f4a41d

The whole CI run on a fresh clone of 0f4a41d (empty HOME, 8 cores, no other job on the machine), with the codes bench, the paused settling decks, the phase deck on trap and the supply-current deck from its operating point, took 1,475 s of wall time (24.6 minutes) and 9,880 s of CPU time (164 CPU minutes), against 2,064 s and 229 CPU minutes on 585548b. The spec check of signoff/adc.toml took 1,231 s and its faults 161 s; the stage's spec check 199 s and its layout fault 194 s. The bench families, from the times of their run folders (first to last file written, links left out): model 50.2 (41 runs), codes 42.7 (4 runs), overrange 20.4, stability 12.1, thresholds 8.9, the stage's settling deck 8.9 and its layout fault 8.5, current 8.6, phases 6.2 and its fault 3.9, settling 5.4 minutes. Every row met on 585548b was met, with the changed decks' figures within the tolerances above.

## Result on commit 986d68a

The whole CI run on a fresh clone of 986d68a, whose sources differ from 0f4a41d in the out_of_reach records of dc_gain_full_fast_hot_low and in docs, ran on the same 8 cores with no other job on the machine: 1,184 s of wall time (19.7 minutes) and 7,968 s of CPU time (132 CPU minutes), with every figure and fault reading the same as on 0f4a41d (the datasheet made from both runs differs only in its header line). The spec check of signoff/adc.toml took 986 s and its faults 135 s, the stage's spec check 164 s and its layout fault 182 s. Its bench families: model 41.5, codes 34.9, overrange 15.4, stability 8.8, thresholds 7.6, current 7.5, the stage's settling deck 7.3 and its layout fault 7.6, phases 4.4 and its fault 3.3, settling 4.1 minutes. Every family ran 15 to 30% faster than on 0f4a41d with the same decks, a wider spread than the earlier runs of one set of decks showed (229 to 251 CPU minutes). Its cause was not traced.
