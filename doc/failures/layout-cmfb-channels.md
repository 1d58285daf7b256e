# Layout: CMFB narrow devices and shared channel

The first CMFB drawing matched its schematic in `signoff run signoff/residue_stage.toml --only drc,lvs`, but KLayout's deck gave errors in three groups.

- TM1.b at the four capacitors: the TopMetal2 stack that takes each top plate down to Metal4 stood 1.35 um from the top plate, under the 1.64 um TopMetal1 space. The stack now sits 7.2 um below the capacitor centre.
- M1.b and M1.d at the 0.3 um NMOS of the wake-up delay: below about 0.5 um of width the kit's generator puts the gate contact 0.16 um from the column Metal1, and a column's Metal1 alone is under 0.09 um2. Such devices are now drawn with the gate contact 0.05 um further out and a Metal1 patch over each column.
- M2.b (28 errors) in the channel between the two rows: it holds the NMOS gate nets and the PMOS source and drain nets, and a gate stub coming down to a track below a drain track met the drain stub coming up at nearly the same x. The gate-only nets are now placed at the top of the channel and the source and drain nets at the bottom. The four wake-up nets that are both are ordered so that each lies above the nets of the PMOS under its gates, and the deck gave no error with the extraction still matching.
