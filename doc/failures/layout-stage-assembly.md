# Layout: assembling the residue stage

The first assembled stage (array, mirrored OTA and CMFB in one top cell) failed `signoff run signoff/residue_stage.toml --only drc,lvs` in three ways.

- LVS found no rppd in the stage, although the OTA alone matched. In the stage's GDS Magic wrote the gate resistors' cell without its pSD (14/0), which it does write when the OTA is the top cell, and without EXTBlock (111/0) in either case. layout/extblock.py now adds both to every cell with the poly resistor marker (128/0), as one box 0.18 um outside the resistor's poly like the kit's PCell. A box taken from the pSD had been empty in the stage and gave EXTB.a and off-grid errors.
- LVS reported vdd and vss shorted. The Metal5 jumpers from the array's vss track and vdd spine to the supply trunks were 0.6 um wide on the 0.6 um track pitch, so they touched (and gave M5.b beside it). The vdd jumper now leaves the array from the vdd track of the lower channel, and the jumpers are 0.4 um wide.
- M4.d at every Metal3 to Metal5 stack (summing lines at the OTA, vcmc, supply taps of the CMFB): the two via pads alone are under the 0.144 um2 Metal4 area. Each stack now has a 0.4 um Metal4 square, and the shields under the summing lines start 0.25 um below the summ stack to keep the Metal4 space.

After these, the stage had no DRC error and matched its schematic.

## Floorplan

The first assembly stacked the array, the OTA and the CMFB one under the other, which made the stage 164 by 336 um (55,213 um2) against the stage_area bound of 32,000 um2. The leaves alone take 37,460 um2, so the bound cannot be met by placement, and we packed them as closely as the wiring allows instead. The OTA stays at the bottom with its input pair on top. The array now sits above its right part and the CMFB above its left part, and the stage is 161.3 by 279.0 um (44,998 um2).

- The array is placed so that its outm spine stands on the OTA's outm spine, and the CMFB so that its outp spine stands on the OTA's outp spine. The CMFB's outm spine ends level with the array's outp spine. Each output therefore has one straight join and one Metal5 drop of the same length onto the OTA's channel C4 output track. The outp drop steps left in the gap on Metal4 so that it passes the input pair's gate tracks no closer than the outm drop.
- The summing wires run in the array exactly as before, over their Metal4 strips at vss. In the 6 um gap between the array and the OTA both step 32.4 um left on Metal5 over a Metal4 plate at vss (sump above summ, so they never cross) and drop onto the input pair's gate tracks at the old places.
- vcmc drops straight from the CMFB's spine onto the OTA's vcmc track.
- The supply trunks at the right are gone. The CMFB takes vss from the array's vss spine beside it and vdd from the OTA's top vdd track. The array's vss and vdd go down on Metal4 over the OTA's own vss and vdd spine columns.
- Every port is now at the stage's edge on Metal3: the array's nets (inputs, references, vcmi, cinp, cinm, controls, vdd and vss) at the right, the OTA's bias lines and the CMFB's vcm, vbcm and controls at the left. outp and outm leave at the bottom down the OTA's output spines, which are extended by the same length.

DRC gave no error and the stage matched its schematic. The extracted summing nodes gained about 5.5 fF each (67.9 and 63.8 fF in all), and every output, DAC and control line still couples less than 0.09 fF to either of them. At ff_hot the stage settling deck gave settle_error_mv = 0.635 and static_error_mv = 1.627, against 0.685 and 1.663 with the stacked floorplan. Both rows still miss, mostly because of the common-mode problem in the circuit.

After the bias core was widened (bias-start-up-tail.md) and the OTA's common-mode devices resized (ota-settling-headroom-cold.md, which also changed the OTA's source and common-mode rows in the size table), the whole run on commit f0a874e read a stage settling error of 0.067 to 0.444 mV (worst at ss_cold) and a static error of 0.501 to 0.664 mV (worst at ff_hot). The planted DAC-beside-summing fault was caught by the static row in that run.
