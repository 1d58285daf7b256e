# Phase generator: kit gates too weak for the bottom-plate drivers

The first shared-timing phase generator used sg13g2_o21ai_1 and sg13g2_a21oi_1 as the control gates, each driving an inv_8 or inv_16 input, and benches/phases.sp gave a least non-overlap of 0.82 ns at ff_hot (1.15 ns at tt). The window input sits in the gate's series pair (two 1.12 um PMOS devices in the o21ai), so the bottom-plate openings trailed the window by 0.5 to 0.8 ns and the last one (pl2, whose gate drives two inv_8 drivers) came within 0.82 ns of the first closing. The gates are now our own OAI and AOI cells with the series pair sized for the opening edge (4 um PMOS for ps and pd3/pl2, 2 um for the rest). The same deck then gave 1.19 ns at ff_hot with the bottom-plate openings 0.3 ns after the window.
