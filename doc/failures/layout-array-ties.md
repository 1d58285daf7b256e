# Layout: substrate and well ties of the array switches

The first complete drawing of the array failed `signoff extract signoff/residue_stage.toml array` with 46 nets in the layout against 48 in the schematic: dacp and dacm were both part of vdd. The Metal2 ties from the well tie strip of the third switch row went up to the vdd track from the midpoints between device centres. Beside the 40 um selector PMOS (four fingers) such a midpoint falls on the device's outer drain column, so three ties touched dacp and dacm stubs. A probe of the vdd net in KLayout (LayoutToNetlist on the GDS) showed the merged Metal2 shapes at x = 42.5, 45.3 and 54.0 um. The ties are now placed in the middle of the gap between the devices' diffusion edges, and the extraction matched.

The next run of `signoff run signoff/residue_stage.toml --only drc,lvs` gave eight KLayout errors (M1.b, M1.d, V1.c, V1.c1) at (18.18, -34) and (58.82, -34). The end ties of the two NMOS tie strips of the second row sat 1.6 um from the outer device centre while the strip ended 1.5 um from it, so the via landed on a Metal1 stub beyond the strip's end. The strips are now drawn from the devices' diffusion edges (1.0 um beyond them for substrate ties, 0.4 um for well ties, which keep to the gaps), and DRC gave no error.
