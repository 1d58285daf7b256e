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

The figures come from the last whole run: `bash .ci/run` on a fresh clone of commit 0261340 on 2026-12-23, which ran `signoff run signoff/adc.toml` at tt, ss_cold and ff_hot on 8 cores and ended SIGNOFF OPEN. Every figure is from the schematic, because nothing is drawn yet. The worst value over the corners is shown. The whole CI run took 1,319 s of wall time.

| row | limit | worst | at | status |
|---|---|---|---|---|
| settling (full-scale residue step, 30 ns) | at most 0.4 mV | 0.169 mV | ss_cold | met |
| phase_margin | at least 60 deg | 74.5 deg | ff_hot | met |
| cm_phase_margin | at least 45 deg | 89.7 deg | ff_hot | met |
| noise at 85 C (estimate from .noise and kT/C) | at most 250 uV | 241 uV | ff_hot | met |
| startup (bias within 5%, ramps of 1 us and 100 us) | at most 5 us | 1.27 us | ff_hot, 1 us ramp | met |
| codes_typical (eight codes, offset removed) | at most 2 LSB | 0.57 LSB | tt | met |
| codes_corners | at most 4 LSB | 0.57 LSB | every corner | met |
| supply_current at 2 MS/s | at most 1.0 mA | 0.704 mA | tt | met |
| fast_clock, 36 MHz (stretch) | at most 2 LSB | 0.60 LSB | tt | met |
| inl, dnl, missing_codes, sndr, agreement | | | | not built (model) |
| sequencer_bench, sequencer_reset | | | | not built |
| flow_routing, flow_setup, flow_hold | | | | not built |

The project's own rows, for the faults found in the design review:

| row | limit | worst | at | status |
|---|---|---|---|---|
| switch_resistance (every array switch over its level range) | at most 2 kohm | 1.76 kohm | ss_cold | met |
| threshold_hi, threshold_lo | 50 to 150 mV, -150 to -50 mV | +/-108.0 mV | tt | met |
| decisions at 0 and +/-150 mV | 0 errors | 0 | | met |
| non_overlap | at least 1 ns | 1.12 ns | ff_hot | met |
| early_lead | at least 0.3 ns | 0.45 ns | ff_hot | met |
| close_delay | at least 1 ns | 1.94 ns | ff_hot | met |
| phase_errors | 0 errors | 0 | | met |
| comparator_reset_lag, cmfb_toggle_lag | at least 0.1 ns | 0.17 ns, 0.39 ns | ss_cold, ff_hot | met |
| dc_gain (within +/-Vref/2), dc_gain_full | at least 66 dB, 60 dB | 68.1 dB, 63.7 dB | ff_hot | met |
| bias_current after start-up | 30 to 120 uA | 38.7 to 95.8 uA | ss_cold, ff_hot | met |
| overrange (+/-110% inputs, reset in mid-conversion) | 0 wrong codes | 0 | every corner | met |

The rows that are not built yet stand in signoff/pending with their reasons, together with the model, the residue-stage layout and the planted faults still to come.

## Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer views and runs the eight-code conversion at the typical corner, printing each code |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing.

After the supply comes up, rst_n must be held low for the 2.5 us wake-up, in which the bias starts and the switched-capacitor common-mode loop settles. The first conversion starts on the third rising clock edge after rst_n is released, and its code is valid (with `valid` high for one clock) at the start of the next conversion.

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
