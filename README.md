# goose-residue

goose-residue is a 10-bit, 2 MS/s fully differential algorithmic ADC IP in IHP SG13G2, built on the 1.2 V sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. One residue stage is used twelve times per conversion with the three-capacitor swapping scheme: C1 samples the input with C2 and then stays in feedback, while C2 and C3 take turns as the DAC capacitor and the load that holds the residue. Two StrongARM comparators at plus and minus Vref/4 give one redundant signed digit per phase, and a SystemVerilog sequencer adds the eleven digits into a 10-bit offset-binary code. The clock is 24 MHz, the reference 0.4 V differential, and full scale 0.8 V peak-to-peak differential.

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

The figures come from the last whole run: `bash .ci/run` on a fresh clone of commit b579b96 on 2026-12-24, with an empty HOME, which ran `signoff run` on signoff/adc.toml and signoff/residue_stage.toml side by side at tt, ss_cold and ff_hot on 8 cores. Both ended SIGNOFF OPEN, 206 unit tests passed, and the whole CI run took 1,366 s of wall time (22.8 minutes; 1,305 s of it the spec check of signoff/adc.toml, beside which the residue stage's configuration ran on three cores), within the 30-minute aim. The two runs before it, on commits 5e7ae4a and be45f1e, gave the same figures in 1,639 s and 1,601 s. The ota, cmfb and array are simulated from their extracted layouts (capacitance only) in every bench of signoff/adc.toml, with parallel fingers merged into one device and dummy transistors left out (`make extracted`; signoff matches these netlists against the schematics), while bias, comparators and phase generator are schematics. The worst value over the corners is shown.

| row | limit | worst | at | status |
|---|---|---|---|---|
| settling (full-scale residue step, 30 ns) | at most 0.4 mV | 0.462 mV | ss_cold | missed (extracted ota, cmfb, array); 0.089 mV at ff_hot |
| settling_slow_hot (ss, 85 C, 1.08 V) | at most 0.4 mV | 0.027 mV | ss_cold at 85 C | met |
| phase_margin | at least 60 deg | 80.5 deg | ff_hot | met |
| cm_phase_margin | at least 45 deg | 72.6 deg | ss_cold | met |
| dc_gain (5 mismatch samples at every corner), dc_gain_full | 66 dB, 60 dB | 69.6 dB, 65.7 dB | ff_hot sample 4, ff_hot | met |
| dc_gain_slow_hot, dc_gain_full_slow_hot (ss, 85 C, 1.08 V) | 66 dB, 60 dB | 67.9 dB, 62.4 dB | ss_cold at 85 C | met |
| dc_gain_fast_hot_low (ff, 85 C, 1.08 V) | at least 66 dB | 66.03 dB | ff_hot at 85 C, 1.08 V | met |
| dc_gain_full_fast_hot_low (ff, 85 C, 1.08 V) | at least 60 dB | none: the output reaches only +/-0.373 V | ff_hot at 85 C, 1.08 V | missed |
| booster_phase_margin | at least 45 deg | 63.1 deg | ss_cold | met |
| noise, noise_margin (estimate at 85 C) | 250 uV, 225 uV | 207.0 uV | ff_hot | met |
| noise_low_supply (ff, 85 C, 1.08 V, estimate) | at most 225 uV | 211.4 uV | ff_hot at 1.08 V | met |
| startup | at most 5 us | 0.35 us | tt, 1 us ramp | met |
| codes_typical, codes_corners | 2 LSB, 4 LSB | 0.57 LSB | every corner | met |
| supply_current at 2 MS/s | at most 1.0 mA | 0.671 mA | tt | met |
| fast_clock, 36 MHz (stretch) | at most 2 LSB | 1.57 LSB | tt | met |
| inl, dnl, missing_codes, sndr, agreement, sequencer_bench, sequencer_reset, flow rows | | | | not built |

The project's own rows:

| row | limit | worst | at | status |
|---|---|---|---|---|
| switch_resistance (extracted array) | at most 2 kohm | 1.76 kohm | ss_cold | met |
| threshold_hi, threshold_lo (10 mismatch samples at every corner) | 50 to 150 mV, -150 to -50 mV | 134.2 mV, -140.0 mV | ff_hot samples 3 and 1 | met |
| decisions (10 samples at every corner) | 0 errors | 0 | | met |
| non_overlap, early_lead, close_delay | 1, 0.3, 1 ns | 1.225, 0.438, 2.04 ns | ff_hot | met |
| non_overlap_cold, early_lead_cold (ff, -40 C) | 1, 0.3 ns | 1.092, 0.355 ns | ff_hot at -40 C | met |
| phase_errors, comparator_reset_lag, cmfb_toggle_lag | 0, 0.1, 0.1 ns | 0, 0.121, 0.387 ns | | met |
| bias_current | 30 to 120 uA | 49.3 to 117.6 uA | | met |
| overrange (reset in mid-conversion) | 0 wrong codes | 0 | every corner | met |
| stage_settling_error (extracted stage) | at most 0.4 mV | 0.444 mV | ss_cold | missed; 0.067 mV at best |
| stage_static_error (extracted stage) | at most 0.8 mV | 0.664 mV | ff_hot | met |
| stage_area | at most 32,000 um2 | 44,998 um2 | | missed |
| residue_stage drc, lvs | 0 errors, match | 0, match | | met |

Both planted faults were caught in that run: the minimum-length array switches, which `make extracted` refuses because the drawn array no longer matches its schematic, and a DAC control routed beside one summing node (stage_static_error).

The drawn stage is 161.3 by 279.0 um (44,998 um2 bounding box), with the array and the CMFB side by side above the OTA. The extracted wiring puts 67.9 fF on sump and 63.8 fF on summ, against the plan's 0.15 pF of summing-node parasitic (the sum of the wire capacitances on each node in the netlist of `signoff extract signoff/residue_stage.toml residue_stage` at commit f0a874e, run separately from CI; the layout has not changed since; device capacitances come on top). The rows still open are listed in signoff/pending with their reasons, and doc/failures holds a note for each design failure met on the way, among them the whole CI run's wall time (ci-wall-time.md) and the OTA's output range at ff, 85 C and 1.08 V (ota-range-fast-hot-low.md).

## Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer views and runs the eight-code conversion at the typical corner, printing each code |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing.

`make layout` draws the residue stage into build/layout, and `make extracted` writes the netlists of the extracted ota, cmfb and array with merged fingers, which signoff/adc.toml simulates; `make build` makes both.

Two longer sweeps run outside CI and write generated pages to doc/, failures too. `make crossings` runs each block's shortest bench and the eight codes at five points of the supply, temperature and passive ranges that the corners miss, each at the crossing's own temperature and supply, into doc/crossings.md. The page now in doc/ was made at commit 2aec862, whose circuits, benches and rows are those of b579b96. Every row held at every crossing but the OTA's DC gain at ff, 85 C and 1.08 V: the output reached only +/-0.373 V there, so the full-swing gain was not measured, and one of two mismatch samples read 65.6 dB within +/-0.2 V (row: 66 dB). `make mismatch` runs the eight codes with three seeds at tt and the phase timing with five seeds at every corner into doc/mismatch.md. The page was made at commit b7e8827, whose circuits and eight-code and phase benches are those of b579b96, and every row held (with mismatch: worst code error 0.60 LSB at tt, least non-overlap 1.18 ns at ff_hot).

After the supply comes up, rst_n must be held low for the 1 us wake-up (24 clocks at 24 MHz, 36 at 36 MHz), in which the bias starts and the CMFB's sense capacitors are held between vcm and vbcm. The first conversion starts on the third rising clock edge after rst_n is released, and its code is valid (with `valid` high for one clock) at the start of the next conversion.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and make. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one per row family, and their Tcl post scripts |
| signoff/ | the locked limits, the project's configuration and the pending list |
| layout/ | the Magic script that draws the residue stage (`make layout`), and the extraction configuration for `make extracted` |
| scripts/, mk/ | synthesis and netlist conversion for the sequencer, the merging of extracted fingers, and the sweep pages |
| sweeps/ | the configurations of `make crossings` and `make mismatch`, outside CI |
| tests/ | tests of our own scripts, and the planted faults |
| doc/ | the design review, the sweep pages, the notes on design failures and the pictures of the layout |
