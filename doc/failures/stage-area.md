# Layout: the residue stage within its area bound

The drawn stage read 44,998 um2 against the stage_area bound of 32,000 um2. Its leaves took 37,460 um2, and the OTA alone 21,179 um2 (159.4 by 132.9 um) for about 5,600 um2 of diffusion: nine rows of unequal length, each with a channel of Metal3 tracks above it for its sources and drains and the gates of the row before, and the array and the CMFB side by side above the OTA with 64 by 84 um unused beside the array. Placement alone could not meet the bound.

## Floorplan

The OTA now stands left of the array, and the CMFB in the corner that the OTA's four short tail rows leave free above its full rows. The stage is 219.5 by 142.5 um (31,273 um2), the OTA 123.5 by 132.0 um (16,297 um2).

- Sources and drains go up to Metal3 tracks laid over their own row, spread over its height up to 2 um apart. Only the gates need a channel below each row, which also holds the bulk track of the row below for its ties. The OTA's channels hold 21 tracks in place of 54.
- The rows come from the size table, which gained two layout columns: the device that each is interleaved with, and the rows it takes (N in the middle of row N, N< and N> at its ends, the right-hand part in mirror order). A pair split over a row's two ends stays common-centroid, and each booster's input pair (bref and bin) and its mirror (bld and blo) are interleaved at their own end of a row, so every booster net stays at one end. The tail has no dummies, since it is matched to nothing.
- The OTA is placed so that the gate tracks of inm and inp lie level with sump and summ in the array's channel A, and each summing node runs straight on along its own Metal3 track into the input pair. A vss track lies between inm and inp and joins the vss track between the summing nodes in the array.
- Both OTA outputs have their spines on the side towards the array. Each leaves the cascode row nearest the array's channel C, turns in the 3 um gap on Metal4 and runs into the array on its channel C track; both go on down the gap to their pins at the bottom. The CMFB's output drops land 3 um either side of the middle of the OTA's cascodes.
- The array's vdd and vss reach the OTA's spines on Metal5. The CMFB takes vdd from the OTA's first full row and vss from the array's frame.

The OTA's wiring is lighter on every internal node: in the stage's extraction (`signoff extract signoff/residue_stage.toml residue_stage`, capacitance of each net to everything else) fm and fp carry 102 and 104 fF against 147 and 150 fF, sm and sp 92 and 90 fF against 132 and 125 fF, the booster nodes bdm, bsm and gbm 54, 61 and 28 fF against 89, 88 and 47 fF, and the outputs 201 and 188 fF against 224 and 214 fF. sump and summ carry 68.4 and 73.6 fF against 68.0 and 63.8 fF.

## Attempts and the settling row at ss_cold

Every area figure is from `signoff run signoff/residue_stage.toml --only drc,lvs` (drawn layout, with zero DRC errors and an LVS match each time), and every settling figure from `signoff sim signoff/residue_stage.toml stage_settling --corner C` on the extracted stage.

| Layout | Area (um2) | settle ss_cold | settle tt | settle ff_hot | static ss_cold | static tt | static ff_hot |
|---|---|---|---|---|---|---|---|
| Before (f1ebfd5) | 44,998 | 0.444 mV | 0.067 mV | 0.082 mV | 0.511 mV | 0.501 mV | 0.664 mV |
| 1: OTA beside the array (04e142b) | 31,185 | 0.511 mV | 0.059 mV | | 0.531 mV | 0.551 mV | |
| 2: pairs split mirrored over both ends, tracks in mirror order (not committed) | 31,142 | 0.555 mV | 0.049 mV | 0.103 mV | 0.503 mV | 0.516 mV | 0.653 mV |
| 3: boosters at the row ends (c2d4131) | 31,142 | 0.580 mV | 0.028 mV | 0.081 mV | 0.475 mV | 0.480 mV | 0.577 mV |
| 4: tracks spread over the rows (b7a043a) | 31,142 | 0.566 mV | 0.026 mV | | 0.475 mV | 0.481 mV | |
| 5: outputs towards the array, vss between inm and inp (46dadef) | 31,273 | 0.594 mV | 0.033 mV | 0.075 mV | 0.495 mV | 0.497 mV | 0.631 mV |
| 6: vbp and the supplies between vbpc and the tail track (f67c91d) | 31,273 | 0.592 mV | 0.033 mV | 0.074 mV | 0.495 mV | 0.505 mV | 0.632 mV |

The area bound was met from the first attempt. The settling error at ss_cold was worse than before each time, although the OTA's nodes were lighter, and better at tt. The schematic gives 0.107 mV at ss_cold (`--schematic`, static error 0.282 mV), so about 0.35 to 0.47 mV of the row comes from the wiring.

To find which wiring, we reran the deck of attempt 3 or 4 at ss_cold by hand with groups of the extracted capacitors removed:

| Removed from the extracted stage | settle ss_cold |
|---|---|
| nothing (attempt 4) | 0.566 mV |
| every capacitor on an OTA-internal net (attempt 3) | 0.564 mV |
| every capacitor on outp or outm (attempt 3) | 0.388 mV |
| every capacitor on vcmc | 0.510 mV |
| every capacitor on a CMFB-internal net | 0.477 mV |
| every capacitor on sump or summ | 0.443 mV |
| none, with 6.9 fF added to sump and 17.7 fF to outp to balance both pairs | 0.521 mV |

The OTA's own wiring hardly matters, and the imbalance of the pairs explains little. The outputs and the summing nodes carry most of what the wiring adds, yet both are lighter or about as heavy as before. In attempts 2 to 4 the booster reference vbnc lay between inm and inp and took 10 fF from each, so attempt 5 put a vss track there instead (vbnc now takes 3.4 and 0.5 fF), which did not help either: 0.594 mV.

The converter's own settling row tells the same with none of the stage's wiring. `signoff sim signoff/adc.toml settling --corner ss_cold` simulates the extracted ota, cmfb and array leaves with merged fingers (`make build`) and the schematic bias, comparators and phase generator. With the OTA of f1ebfd5 it gave 0.462 mV at ss_cold and 0.027 mV at ss_cold and 85 C; with the OTA of attempt 5 it gave 0.559 and 0.074 mV, and with attempt 6 0.557 and 0.074 mV, with the output common mode departing 54 mV in each. The OTA leaf alone therefore carries the change, although every one of its signal nodes is lighter and its transistors' junction areas are those of the old drawing except the tail's drain (176 against 212 um2). Its bias lines are what grew: vbpc carries 136 fF against 107 fF and vbnc 20 fF against 12 fF. Attempt 6 took the tail track away from vbpc (6.7 fF of coupling before, 0.4 fF after), which changed nothing.

The settling rows at ss_cold were worse than before by about 0.1 mV on both configurations, and the cause is not found. The next step is to simulate the converter's settling deck with the old OTA's extracted netlist and the new one's capacitors exchanged one group at a time (bias lines, folding nodes, booster nodes, outputs), to find the coupling that the old drawing had and this one lacks.

## With the flatter bias

The layout of attempt 5 (46dadef) is the product's, together with the bias whose core resistor is three quarters rsil (ota-settling-headroom-cold.md, attempt 17). Attempt 6 differs from it only in one channel's track order and gave the same figures, so it stayed on its branch. With the new bias, `signoff sim signoff/residue_stage.toml stage_settling --corner ss_cold` on attempt 5 read 0.335 mV (static error 0.537 mV) and `signoff sim signoff/adc.toml settling --corner ss_cold` on attempt 4 0.212 mV, against 0.171 mV with the OTA drawn before. The new floorplan still costs about 0.04 to 0.15 mV at ss_cold, but both rows are met.

## The planted fault

The DAC-beside-summing fault runs dp on a 0.3 um Metal4 line for 20 um along the sump track at the input pair. `signoff run signoff/residue_stage.toml` on attempt 5 with the new bias caught it (stage_static_error). On its branch the line was later widened to 0.8 um, which left 0.9 fF to sump and read a static error of 2.06 mV at tt on a copy of attempt 5 against the 0.8 mV limit; that patch is not the product's. The array fault (minimum-length switches) is untouched by the change and still applies.
