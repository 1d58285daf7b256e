# Bias start-up tail

The first whole run on the extracted ota, cmfb and array missed the settling row at ff_hot (0.666 mV against 0.4 mV), and the drawn stage's settling deck read 0.685 mV there, with a static error of 1.663 mV. The schematic stage read 0.48 mV in the same deck, so the layout was not the cause.

Printing the stage's nodes through the stretched 300 ns phase (a copy of the stage settling deck, schematic cells, ff_hot) showed the output common mode falling from 0.51 V at 30 ns to 0.46 V at 295 ns, with vcm at 0.55 V. The differential residue fell with it by 0.5 mV, because the OTA's gain drops as outm nears the NMOS stack. No leakage explained it: an operating point of the stage with its nodes forced there drew 0.2 nA from vcmc and the summing nodes. The bias lines were still moving instead. vbn rose 4 mV and vbp fell 4 mV within the phase.

A deck of the bias with the OTA as its load, ramped from zero, gave the reason. The constant-gm core's own PMOS diode is vbp, which carries about 25 pF of OTA gates (tail, sources and booster tails, all 2 um long). At 11 uA per branch the core's loop settled it with a time constant of about 250 ns, and at the end of the 1 us wake-up vbn was still 14 mV below its final value at ff_hot (2 mV at tt and ss_cold).

## Fix

- Every core device is twice as wide at the same current density (22 uA per branch at tt), so the bias voltages stay within 0.5 mV of where they were. At the end of the wake-up vbn is now within 1.0 mV at ff_hot and 0.2 mV at tt and ss_cold, and within 0.23 mV 200 ns later.
- To stay within the bias_current row's 120 uA at ff_hot, the vcmi replica runs at a quarter of its current (a quarter finger, four times the resistor), which raises vcmi by 7 mV. The bias block then draws 49, 80 and 118 uA at ss_cold, tt and ff_hot (bias deck with the OTA load), and the start-up bench's design currents were moved to these values.
- Three times the core width settled faster still, but drew 157 uA at ff_hot. Narrower vbn, vbnc, vbcm and vbpc branches were tried to pay for it, and each moved its bias voltage by 5 to 11 mV through narrow-width effects, so they were left as they were.

With the twice-as-wide core, `signoff sim signoff/residue_stage.toml stage_settling --corner ff_hot` (extracted stage) read a settling error of 0.074 mV and a static error of 0.766 mV, and `signoff sim signoff/adc.toml settling --corner ff_hot` (extracted ota, cmfb and array) read 0.075 mV.
