# goose-residue

goose-residue is a 10-bit, 2 MS/s fully differential algorithmic ADC IP in IHP SG13G2, built on the 1.2 V sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. One residue stage is used twelve times per conversion with the three-capacitor swapping scheme: C1 samples the input with C2 and then stays in feedback, while C2 and C3 take turns as the DAC capacitor and the load that holds the residue. Two StrongARM comparators at plus and minus Vref/4 give one redundant signed digit per phase, and a SystemVerilog sequencer adds the eleven digits into a 10-bit offset-binary code. The clock is 24 MHz, the reference 0.4 V differential, and full scale 0.8 V peak-to-peak differential.

A real-number SystemVerilog model of the converter (model/adc_model.sv) runs the sequencer's RTL around the residue equation, with the capacitor values, the OTA's input error over its output range, the trip points, the settling error, the reference at the pins and the noise taken from short block decks at each corner and mismatch sample. It judges INL, DNL, missing codes and SNDR, and it is compared with the transistor-level eight codes at each corner. The sequencer has a self-checking bench and a reset test around the model, and goes through the kit's OpenROAD flow at 36 MHz. The datasheet is doc/datasheet.md.

```
               refp refn                                   clk
                 |   |                                      |
            +----+---+-----+     vcmi, biases        +------+--------+
            |     bias     |-------------------+     | phase_generator|<-- sample_next
            | ladder, vcm, |                   |     |  retiming,     |<-- amplify_next
            |  thresholds  |--- th_p, th_m     |     |  non-overlap,  |<-- swap_next
            +--------------+       |           |     |  drivers       |
                                   |           v     +---+-------+----+
  vinp --+   +---------------------|-----------------+   |       |
  vinm --+-->| array: C1 C2 C3 per side, switches,   |<--+ ctrl  | cmp_clk, cm1/cm2
             |        DAC bus selector              |           |
             |   sump/summ       outp/outm          |           |
             |     |   ^            |   ^            |           |
             +-----|---|------------|---|------------+           |
                   v   |            |   |                        |
               +-------+--+     +---+---+--+                     |
               |   ota    |<----|  cmfb    |<--------------------+
               +----------+     +----------+                     |
                 cinp/cinm (input or residue)                    |
                        |                                        |
                 +------+------+                                 |
                 | comparators |<--------------------------------+
                 |  hi    lo   |
                 +--+------+---+
                    |      |
                    v      v
               +------------------+
               |    sequencer     |--> code[9:0], valid
               +------------------+
```

## Results

The figures come from the last whole run: `bash .ci/run` on a fresh clone of commit bacbcf4 on 2026-12-26, with an empty HOME, which ran `signoff run` on signoff/adc.toml and signoff/residue_stage.toml side by side at tt, ss_cold and ff_hot on 8 cores, with no other simulation on the machine. signoff/adc.toml ended SIGNOFF OPEN with only its pending row open, signoff/residue_stage.toml ended SIGNOFF PASS, 375 unit tests passed and all five planted faults were caught. The whole run took 1,611 s of wall time (26.9 minutes) and 10,847 s of CPU time (180 CPU minutes), both printed by .ci/run. The runs on 166cf19 and 6e87165 the same day gave the same figures in 1,787 s and 1,727 s, with 200 and 193 CPU minutes. That is above the 170 CPU minutes that the project aims at, so that a two-core machine ends well within CI's 120 minutes. The same machine's speed changed from run to run by as much as the decks' cost: on 2026-12-25 the run on 986d68a took 1,184 s and 132 CPU minutes, and the run on 6ee3977, with the same decks, 1,988 s and 224 CPU minutes, while a run on 166cf19 later that day took 1,681 s and 188 CPU minutes. Against 6ee3977 the settling deck of signoff/adc.toml runs phase 2 twice at each corner, after two and after three clock edges before the paused wake-up, and the drawn stage's deck runs twice more at ss, 85 C, 1.08 V for stage_settling_slow_hot. The bench families took, from the times of their run folders under the load of the whole run: model 51.7 minutes (41 runs), codes 48.7 (four eight-code runs, three with the model beside them), overrange 20.6, the stage's settling deck 15.5 and 3.2 more for its layout fault, settling 12.1, stability 10.4, thresholds 9.9, current 9.1, and phases 5.8 and 2.8 more for its fault. The ota, cmfb and array are simulated from their extracted layouts (capacitance only) with parallel fingers merged and dummies left out (`make extracted`), and bias, comparators and phase generator from their schematics. The model's figures come from the real-number model with its parameters from block decks at the same corner and sample. The worst value over the corners is shown; doc/datasheet.md has every row at every corner.

| row | limit | worst | at | status |
|---|---|---|---|---|
| settling (full-scale residue step, 30 ns, worst of two runs) | at most 0.4 mV | 0.270 mV | ss_cold | met (extracted); 0.010 mV at tt |
| settling_slow_hot (ss, 85 C, 1.08 V, worst of two runs) | at most 0.4 mV | 0.057 mV | ss_cold at 85 C | met |
| cm_departure (own: output common mode's departure within 30 ns) | at most 100 mV | 82.9 mV | ss_cold | met |
| phase_margin | at least 60 deg | 78.8 deg | ff_hot | met |
| cm_phase_margin | at least 45 deg | 71.5 deg | ss_cold | met |
| dc_gain (5 mismatch samples at every corner), dc_gain_full | 66 dB, 60 dB | 70.4 dB, 70.5 dB | ff_hot sample 1, ff_hot | met |
| dc_gain_slow_hot, dc_gain_full_slow_hot (ss, 85 C, 1.08 V) | 66 dB, 60 dB | 69.4 dB, 64.3 dB | ss_cold at 85 C | met |
| dc_gain_fast_hot_low (ff, 85 C, 1.08 V) | at least 66 dB | 67.36 dB | ff_hot at 85 C, 1.08 V | met |
| dc_gain_full_fast_hot_low (ff, 85 C, 1.08 V) | at least 60 dB | 56.75 dB | ff_hot at 85 C, 1.08 V | missed, out of reach (four attempts recorded) |
| booster_phase_margin | at least 45 deg | 60.6 deg | ss_cold | met |
| noise, noise_margin (estimate at 85 C) | 250 uV, 225 uV | 207.4 uV | ff_hot | met |
| noise_low_supply (ff, 85 C, 1.08 V, estimate) | at most 225 uV | 212.3 uV | ff_hot at 1.08 V | met |
| startup | at most 5 us | 0.35 us | tt, 1 us ramp | met |
| codes_typical, codes_corners | 2 LSB, 4 LSB | 0.57 LSB | every corner | met |
| supply_current at 2 MS/s | at most 1.0 mA | 0.662 mA | tt | met |
| fast_clock, 36 MHz (stretch) | at most 2 LSB | 1.57 LSB | tt | met |
| inl (model, 10 samples at every corner) | at most 1.5 LSB | 0.728 LSB | ff_hot sample 10 | met |
| dnl (model) | at most 0.75 LSB | 0.353 LSB | ff_hot samples 3 and 10 | met |
| missing_codes (model) | 0 codes | 0 | every sample | met |
| inl_fast_hot_low, dnl_fast_hot_low, missing_codes_fast_hot_low (model, ff, 85 C, 1.08 V, 10 samples) | 1.5 LSB, 0.75 LSB, 0 codes | 0.924 LSB, 0.530 LSB, 0 | sample 10 | met |
| sndr near Nyquist (model, stretch) | at least 57 dB | 58.6 dB | ff_hot sample 10 | met |
| agreement (model against the transistor eight codes of the same codes run) | at most 1.5 LSB | 1 LSB | every corner | met |
| sequencer_bench, sequencer_reset | 0 failures, 0 outputs | 0, 0 | Icarus | met |
| flow_routing, flow_setup, flow_hold (36 MHz, 5% derate, slow and fast) | 0, 0 ns, 0 ns | 0, 8.63 ns, 0.114 ns | routed sequencer | met |

The project's own rows:

| row | limit | worst | at | status |
|---|---|---|---|---|
| switch_resistance (extracted array) | at most 2 kohm | 1.76 kohm | ss_cold | met |
| threshold_hi, threshold_lo (10 mismatch samples at every corner) | 50 to 150 mV, -150 to -50 mV | 130.7 mV, -121.7 mV | ff_hot sample 1, tt sample 8 | met |
| decisions (10 samples at every corner) | 0 errors | 0 | | met |
| non_overlap, early_lead, close_delay | 1, 0.3, 1 ns | 1.198, 0.435, 2.04 ns | ff_hot | met |
| non_overlap_cold, early_lead_cold (ff, -40 C) | 1, 0.3 ns | 1.098, 0.354 ns | ff_hot at -40 C | met |
| phase_errors, comparator_reset_lag, cmfb_toggle_lag | 0, 0.1, 0.1 ns | 0, 0.120, 0.387 ns | | met |
| bias_current | 30 to 120 uA | 55.9 to 107.0 uA | | met |
| overrange (reset in mid-conversion) | 0 wrong codes | 0 | every corner | met |
| inl_nominal (model without mismatch, tt) | at most 1.5 LSB | 0.246 LSB | tt | met |
| stage_settling_error (extracted stage) | at most 0.4 mV | 0.310 mV | ss_cold | met; 0.014 mV at tt |
| stage_settling_slow_hot (extracted stage, ss, 85 C, 1.08 V, worst of two runs) | at most 0.4 mV | 0.262 mV | ss_cold at 85 C | met |
| stage_static_error (extracted stage) | at most 0.8 mV | 0.626 mV | ff_hot | met |
| stage_area | at most 32,000 um2 | 31,471 um2 | | met |
| residue_stage drc, lvs | 0 errors, match | 0, match | | met |

All five planted faults were caught in that run: the bias core's wide device drawn one zero narrow (inl_nominal, 54.6 LSB), the phase generator's closing-delay capacitor on the wrong end of its resistor (non_overlap, 0.49 to 0.77 ns against 1 ns), hi and lo exchanged in the sequencer's digit decode (sequencer_bench, 4,123 failures), the minimum-length array switches, which `make extracted` refuses because the drawn array no longer matches its schematic, and a DAC control routed beside one summing node (stage_static_error, 1.21 to 1.65 mV against 0.8 mV). The model's own rows at ff, 85 C and 1.08 V (inl_fast_hot_low, dnl_fast_hot_low, missing_codes_fast_hot_low) read 0.924 LSB, 0.530 LSB and 0 codes over ten samples (met).

The step settles at the slow corners because the bias current is flatter over temperature: three quarters of the bias core's resistor are rsil, whose positive temperature coefficient cancels most of the core's PTAT rise, so the bias draws 55.9 uA at ss_cold and 107.0 uA at ff_hot, and the vbnc replica sits low enough to give the NMOS cascodes room in the step (doc/failures/ota-settling-headroom-cold.md). The CMFB's refresh capacitors share onto the outputs only in the two sampling phases, where the outputs are shorted, and sit between vcm and vbcm in every amplification, so no residue step meets the share and no phase depends on a state from power-up; with that, the 112u input pair and the drawn outputs kept apart from each other, the drawn stage settles to 0.262 mV at ss, 85 C, 1.08 V after an odd and after an even number of edges (doc/failures/stage-settling-cmfb-state.md). The full-swing gain at ff, 85 C, 1.08 V stays missed: the output reaches +/-0.4 V there and the gain at full swing reads 56.75 dB. An operating point there puts the four saturation voltages of the output stacks at 0.682 V together, so a 0.4 V swing of each output needs 1.082 V of the 1.08 V supply before any margin. Raising vbpc there (attempts 18 and 19) and more booster gain (attempt 20) did not reach 60 dB, and wider devices or less current break the area bound or the slow corners' settling (doc/failures/ota-range-fast-hot-low.md). The row is therefore out of reach: it stays printed as missed and listed in signoff/pending, with one record per attempt under its out_of_reach in signoff/adc.toml (doc/failures/ota-range-attempts).

The model's long records (`make records` on the model runs of the whole CI run on 166cf19, doc/model-records.md) give INL 0.902 LSB and DNL 0.516 LSB at 64 hits per code and SNDR 58.34 dB over 16,384 conversions, with the parameters of its worst run (ff, 85 C, 1.08 V, sample 10), and `make plots` drew the datasheet's plots from them.

The drawn stage is 219.5 by 143.4 um (31,471 um2 bounding box), with the OTA left of the array and the CMFB in the corner left by the OTA's short tail rows (doc/failures/stage-area.md). doc/residue_stage.png and doc/array.png were drawn by `make layout-picture` from the layout that commit 793c509 draws, which the product's layout script still draws. The extracted wiring puts 70.3 fF on sump and 75.6 fF on summ (the extracted stage of the whole run on 166cf19; device capacitances come on top), against the plan's 0.15 pF of summing-node parasitic. The rows still open are listed in signoff/pending with their reasons, and doc/failures holds a note for each design failure met on the way.

## Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | converts a zero input and eight inputs from -95% to +95% of full scale with the transistor-level converter at the typical corner, and the same inputs with the model, whose parameters come from its block decks at that corner, and prints each code and the model's against the ideal one (7 to 11 minutes: on 2026-12-25 make demo took 437 s with its views built and no other job on the machine, and the codes bench at tt 8.3 minutes, 46 s of it the model, with other simulations beside it) |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing.

`make layout` draws the residue stage into build/layout, and `make extracted` writes the netlists of the extracted ota, cmfb and array with merged fingers, which signoff/adc.toml simulates; `make build` makes both. `make flow` takes the sequencer through the kit's OpenROAD flow into build/flow.

The datasheet, doc/datasheet.md, is kept with three more targets, all outside CI: `make records` runs the model's long records (INL and DNL at 64 hits per code, a 16,384-point spectrum) with the parameters of the worst model run of the last `make signoff` into doc/model-records.md, `make plots` draws the datasheet's plots from them with gnuplot, and `make datasheet RUN="..."` writes the results of the last `make signoff` into the datasheet's table.

Two longer sweeps run outside CI and write generated pages to doc/, failures too. `make crossings` runs every bench that has corners (the blocks', the whole converter's and the model's) at five points of the supply, temperature and passive ranges that the corners miss, each at the crossing's own temperature and supply, into doc/crossings.md. `make mismatch` runs the eight codes with three seeds at tt and the phase timing with five seeds at every corner into doc/mismatch.md. Both pages were made on commit bacbcf4, whose circuits and layout are the design now. Every row held at every crossing and seed but these, each listed in signoff/pending. At ff, 85 C, 1.08 V the gain at full swing reads 56.75 dB against 60 dB, the miss of dc_gain_full_fast_hot_low, and the three full-swing rows judged at that crossing read that one figure; the gain within 0.2 V reads 66.44 dB at worst over its samples (row: 66 dB), the eight codes 1.57 LSB and the model's INL 0.70 LSB there. At ff, -40 C, 1.32 V the output common mode departs 113.7 mV in the settling step against the own row's 100 mV, a budget set by the PMOS room at 1.08 V, while the residue there settles to 0.079 mV. At ff, 85 C, 1.32 V with wcs passives the eight-code deck stopped with a timestep too small at 2.50 us under the decks' trtol 4, so the four rows of the codes bench got no figure there; run by hand with ngspice alone and ngspice's own trtol of 1, the same deck gave all nine codes, 0.571 LSB (doc/failures/codes-timestep-too-small.md). With mismatch, the eight codes at tt read 0.571 to 0.600 LSB over three seeds, and the least non-overlap is 1.187 ns at ff_hot (row: 1 ns).

After the supply comes up, rst_n must be held low for the 1 us wake-up (24 clocks at 24 MHz, 36 at 36 MHz), in which the bias starts and the CMFB's sense capacitors are held between vcm and vbcm. The first conversion starts on the third rising clock edge after rst_n is released, and its code is valid (with `valid` high for one clock) at the start of the next conversion.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenROAD with the flow scripts in `$FLOW_HOME`, Tcl 8.6 and make, and gnuplot for `make plots` only. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| model/ | the real-number model of the converter, its record bench, the sequencer's self-checking and reset benches, and the Tcl that runs the model's block decks and measures its records |
| flow/ | the configuration, constraints and hooks of the kit's OpenROAD flow for the sequencer |
| benches/ | ngspice decks, one per row family, and their Tcl post scripts |
| signoff/ | the locked limits, the project's configuration and the pending list |
| layout/ | the Magic script that draws the residue stage (`make layout`), and the extraction configuration for `make extracted` |
| scripts/, mk/ | synthesis and netlist conversion for the sequencer, the merging of extracted fingers, the sweep pages, the model's long records, the datasheet's plots and results table |
| sweeps/ | the configurations of `make crossings` and `make mismatch`, outside CI |
| tests/ | tests of our own scripts, and the planted faults |
| doc/ | the datasheet, the design review, the sweep pages, the model's long records, the notes on design failures, the plots and the pictures of the layout |
