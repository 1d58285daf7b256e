# Layout: assembling the residue stage

The first assembled stage (array, mirrored OTA and CMFB in one top cell) failed `signoff run signoff/residue_stage.toml --only drc,lvs` in three ways.

- LVS found no rppd in the stage, although the OTA alone matched. In the stage's GDS Magic wrote the gate resistors' cell without its pSD (14/0), which it does write when the OTA is the top cell, and without EXTBlock (111/0) in either case. layout/extblock.py now adds both to every cell with the poly resistor marker (128/0), as one box 0.18 um outside the resistor's poly like the kit's PCell. A box taken from the pSD had been empty in the stage and gave EXTB.a and off-grid errors.
- LVS reported vdd and vss shorted. The Metal5 jumpers from the array's vss track and vdd spine to the supply trunks were 0.6 um wide on the 0.6 um track pitch, so they touched (and gave M5.b beside it). The vdd jumper now leaves the array from the vdd track of the lower channel, and the jumpers are 0.4 um wide.
- M4.d at every Metal3 to Metal5 stack (summing lines at the OTA, vcmc, supply taps of the CMFB): the two via pads alone are under the 0.144 um2 Metal4 area. Each stack now has a 0.4 um Metal4 square, and the shields under the summing lines start 0.25 um below the summ stack to keep the Metal4 space.

After these, the stage had no DRC error and matched its schematic.
