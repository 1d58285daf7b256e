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

RESULTS_TABLE

## Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make demo` | builds the sequencer views and runs the eight-code conversion at the typical corner, printing each code |
| `make test` | runs what CI runs: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make sim BENCH=settling CORNER=ss_cold` runs one bench at one corner while designing.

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
