# Stage settling at ss, 85 C, 1.08 V and the CMFB divider

The CMFB phases came from a divide-by-two without reset that toggled at every clock. Twelve phases make a conversion, so phase 2, the only phase with a full-scale step from reset, met the same CMFB state in every conversion, and which state depended on the divider's power-up state. The settling decks paused the wake-up after an even number of edges, so they only ever ran one of the two states. Run with both (two and three edges before the pause, `signoff sim signoff/residue_stage.toml stage_settling --corner ss_cold --at temp=85`, drawn stage extracted), the drawn stage read:

| phase 2 meets | error at 30 ns | limit |
|---|---|---|
| cm1, refresh capacitors on vcm and vbcm | 0.449 mV | 0.4 mV |
| cm2, refresh capacitors shared onto outp, outm and vcmc | 0.772 mV | 0.4 mV |

The converter's own deck (`signoff sim signoff/adc.toml settling`, extracted ota, cmfb and array apart) read 0.210 and 0.504 mV there, so settling_slow_hot missed as well. Two things added up:
- In cm2 the refresh capacitors add 100 fF to each output and share their charge during the step.
- The drawn stage's wires slow the step, above all the coupling between P and M nets, which counts twice for a differential step. The extraction held 214 fF of it. In hand reruns of the extracted netlist (cm1 state), removing the 34 fF between outp and outm cut the error to 0.362 mV, removing the 23 fF between each summing node and the other side's summing node and capacitor plates to 0.322 mV, and removing every P to M coupling to 0.106 mV.

## Fix

- The phase generator loads the CMFB state from the registered sample state at each load pulse. The refresh capacitors share (cm2) only in the two sampling phases, where the outputs are shorted, and sit on vcm and vbcm (cm1) in every amplification. The divider is gone, so no state depends on power-up. Both runs then read 0.449 and 0.448 mV.
- The OTA's input pair is 112u instead of 80u, with the vcmi replica a quarter of the new finger. Beside the drawn summing nodes the added gm outweighs the added gate.
- In the layout, the OTA's output spines no longer stand side by side (outp between sp and tail, outm between vdd and vss, gbp away from outm), the outputs no longer run down the gap to pins at the stage's bottom, and the array's bottom-plate lines sit 4 um from their column centre, 3 um from the next column's lines. The P to M coupling fell from 214 to 199 fF, outp to outm from 34 to 26 fF, outm to gbp from 5.1 to 0.2 fF, and each coupling between neighbouring columns' bottom-plate lines by 1.2 to 1.5 fF.

## Steps and trials

On the drawn stage at ss, 85 C, 1.08 V, each with the CMFB fix. The first three are `signoff sim` runs of the layout named; the rest are hand reruns of an extracted netlist with one change, from the figure in the second column.

| change | from | error at 30 ns |
|---|---|---|
| CMFB fix alone | | 0.449 mV |
| array channels with the P and M nets in groups either side of vss | 0.449 mV | 0.442 mV |
| and the spines, output lines and bottom-plate lines above | 0.442 mV | 0.434 mV |
| bias core resistor 7% lower (rsil 79 um) | 0.442 mV | 0.358 mV |
| CMFB sense capacitors 60 fF | 0.442 mV | 0.426 mV |
| closing RC of the phase generator 20% shorter | 0.442 mV | 0.422 mV |
| output reset held until C1 closes (on pa_b, not ps) | 0.434 mV | 0.404 mV |
| no vss track between the summing-node wires from the OTA to the array | 0.434 mV | 0.421 mV |
| input fingers 6, 7, 8 and 10 um instead of 5 um, junctions as drawn | 0.434 mV | 0.320, 0.245, 0.191, 0.120 mV |

The grouped channels cut the P to M coupling by 80 fF but put each output beside its DAC bus and bottom plates, which load the common mode. At ss, -40 C, 1.32 V the step is limited by the output common mode's departure (92 mV there), and with the 112u pair the grouped channels read 0.436 mV against 0.305 mV with the channels as before (`signoff sim`, drawn stage), so the channels stayed as they were. A lower bias resistor trades against the gain within 0.2 V at ff, 85 C, 1.08 V (66.56 dB against its 66 dB row) and was not run there. The output reset on pa_b helped at ss, -40 C, 1.32 V as well (0.345 mV with the grouped channels) but was not needed.

## After the fix

`signoff sim signoff/residue_stage.toml stage_settling`, drawn stage extracted, worst of both runs: 0.262 mV at ss, 85 C, 1.08 V, 0.310 mV at ss_cold, 0.305 mV at ss, -40 C, 1.32 V, 0.004 mV at ss, 85 C, 1.32 V, 0.007 mV at tt, 85 C, 1.08 V, 0.036 mV at ff, 85 C, 1.08 V. The static error at ff, 85 C, 1.08 V read 0.845 mV there (it read 0.829 and 0.898 mV in the two states before the fix); the stage_static_error row holds at its three corners. `signoff sim signoff/adc.toml settling --corner ss_cold --at temp=50,55` read 0.197 and 0.194 mV, where the paused deck had read 0.407 mV at 50 C before.
