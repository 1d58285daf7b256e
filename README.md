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

The figures come from the last whole run: `bash .ci/run` on a fresh clone of commit 65ba9c6 on 2026-12-23, with an empty HOME, which ran `signoff run` on signoff/adc.toml and signoff/residue_stage.toml at tt, ss_cold and ff_hot on 8 cores. Both ended SIGNOFF OPEN, and the whole CI run took 2,374 s of wall time, above the 30-minute aim. The ota, cmfb and array are simulated from their extracted layouts (capacitance only) in every bench of signoff/adc.toml, while bias, comparators and phase generator are schematics. The worst value over the corners is shown.

| row | limit | worst | at | status |
|---|---|---|---|---|
| settling (full-scale residue step, 30 ns) | at most 0.4 mV | 0.666 mV | ff_hot | missed (extracted ota, cmfb, array) |
| settling_slow_hot (ss, 85 C, 1.08 V) | at most 0.4 mV | 0.172 mV | ss_cold at 85 C | met |
| phase_margin, cm_phase_margin, dc_gain, dc_gain_full, booster_phase_margin | | no figure | | not measured: the stability bench withholds its figures on the extracted cells |
| noise, noise_margin (estimate at 85 C) | 250 uV, 225 uV | 207.0 uV | ff_hot | met |
| noise_low_supply (ff, 85 C, 1.08 V, estimate) | at most 225 uV | 211.5 uV | ff_hot at 1.08 V | met |
| startup | at most 5 us | 1.13 us | ff_hot, 1 us ramp | met |
| codes_typical, codes_corners | 2 LSB, 4 LSB | 0.57 LSB | every corner | met |
| supply_current at 2 MS/s | at most 1.0 mA | 0.662 mA | tt | met |
| fast_clock, 36 MHz (stretch) | at most 2 LSB | 0.60 LSB | tt | met |
| inl, dnl, missing_codes, sndr, agreement, sequencer_bench, sequencer_reset, flow rows | | | | not built |

The project's own rows:

| row | limit | worst | at | status |
|---|---|---|---|---|
| switch_resistance (extracted array) | at most 2 kohm | 1.76 kohm | ss_cold | met |
| threshold_hi, threshold_lo (10 mismatch samples) | 50 to 150 mV, -150 to -50 mV | 127.9 mV, -138.5 mV | tt | met |
| decisions (10 samples) | 0 errors | 0 | | met |
| non_overlap, early_lead, close_delay | 1, 0.3, 1 ns | 1.22, 0.44, 2.04 ns | ff_hot | met |
| non_overlap_cold, early_lead_cold (ff, -40 C) | 1, 0.3 ns | 1.10, 0.354 ns | ff_hot at -40 C | met |
| phase_errors, comparator_reset_lag, cmfb_toggle_lag | 0, 0.1, 0.1 ns | 0, 0.121, 0.39 ns | | met |
| bias_current | 30 to 120 uA | 42.3 to 103.8 uA | | met |
| overrange (reset in mid-conversion) | 0 wrong codes | 0 | every corner | met |
| stage_settling_error, stage_static_error (extracted stage) | 0.4 mV, 0.8 mV | 0.685 mV, 1.663 mV | ff_hot | missed |
| residue_stage drc, lvs | 0 errors, match | 0, match | | met |

The drawn stage is about 55,200 um2 (bounding box). Its figures and the rows still open are listed in signoff/pending with their reasons.

## Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer views and runs the eight-code conversion at the typical corner, printing each code |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing.

After the supply comes up, rst_n must be held low for the 1 us wake-up (24 clocks at 24 MHz, 36 at 36 MHz), in which the bias starts and the CMFB's sense capacitors are held between vcm and vbcm. The first conversion starts on the third rising clock edge after rst_n is released, and its code is valid (with `valid` high for one clock) at the start of the next conversion.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and make. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| benches/ | ngspice decks, one per row family, and their Tcl post scripts |
| signoff/ | the locked limits, the project's configuration and the pending list |
| scripts/, mk/ | synthesis and netlist conversion for the sequencer |
| tests/ | tests of our own measurement scripts, and the planted faults |
| doc/ | the design review and the notes on design failures |
