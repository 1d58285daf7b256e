# Settling at ss_cold on the extracted cells

With the bias mended (bias-start-up-tail.md), the settling row still missed at ss_cold: 0.728 mV with the extracted ota, cmfb and array (`signoff sim signoff/adc.toml settling --corner ss_cold`). The drawn stage read 0.642 mV, and its schematic 0.567 mV.

The stage's waveform at ss_cold (a copy of the stage settling deck with the residue, the output common mode and vcmc printed every nanosecond) shows the cause. The residue slews until about 14 ns after the edge, and during the slew the output common mode rises from 0.55 V to 0.59 V. outp then sits near 0.79 V at a 1.08 V supply, where the PMOS source and cascode leave saturation. The OTA's gain collapses for a few nanoseconds, the residue falls back by 8 mV, and it recovers only as the common mode returns, with a time constant of about 6 ns. The common-mode loop is slow because the common-mode devices put about 560 fF of gate on vcmc against 200 fF of sense capacitors, so vcmc follows the outputs at about a quarter of their swing.

## Attempts

Each attempt was run with `signoff sim signoff/residue_stage.toml stage_settling --corner ss_cold` (extracted stage) and, where listed, `signoff sim signoff/adc.toml settling --corner ss_cold` (extracted ota, cmfb and array).

| attempt | change | stage | adc settling |
|---|---|---|---|
| 1 | bias core twice as wide (bias-start-up-tail.md) | 0.642 mV | 0.728 mV |
| 2 | common-mode devices 30u/0.5u, sources 160u, so that the common-mode devices carry 45% of the branch on less gate area; vbcm replica 6u/0.5u | 0.433 mV | |
| 3 | common-mode devices 40u/0.5u, at a lower current density for full-swing gain when slow and hot; vbcm replica 8u/0.5u | 0.444 mV | 0.461 mV |

Larger sense capacitors (150 fF) on the schematic made the step worse (0.455 mV against 0.414 mV with the same OTA), because they load the outputs. A 1 pF capacitor on vbn did not change the step. The third version is kept. Its vbcm replica leaves the output common mode within 10.3 mV of vcm at ss_cold, tt and ff_hot and at ss, 85 C, 1.08 V and ff, -40 C, 1.32 V (a DC deck of the bias and OTA with the common mode nulled at vcmc, schematic). The other crossings were not run with it.

The row stays open at about 0.46 mV. The remaining miss comes from output headroom at 1.08 V during the slew. Lowering the output common mode or widening the PMOS cascodes would have to be traded against the NMOS side and the output load, and neither has been tried.
