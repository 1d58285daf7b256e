# Phase generator: choosing the second circuit fault

Once the array was drawn, its minimum-length switch fault became a layout fault, so the second circuit fault had to go into a block still simulated from its schematic. We chose the phase generator, whose bench runs a few minutes per corner. Two one-line slips in circuits/phase_generator.spice were run with `signoff sim signoff/adc.toml phases --corner C -j 1` in scratch copies of the project. Every figure below comes from the schematic of the phase generator, comparators and bias, with the extracted ota, cmfb and array.

| slip | row that moves | unpatched | patched |
|---|---|---|---|
| closing delay capacitor Xdelay_load_c on load_a instead of load_rc | non_overlap (at least 1 ns) | 1.3265 ns at tt, 1.6993 ns at ss_cold, 1.225 ns at ff_hot | 0.5577, 0.7749 and 0.5156 ns |
| comparator clock driver Xdrv_cmp_clk fed from ck instead of bottom | comparator_reset_lag (at least 0.1 ns) | 0.1853 ns at ff_hot | -0.2026 ns at ff_hot |

Both slips left phase_errors at 0. The capacitor on the wrong node also brought the first closing after the edge from 2.374 to 1.605 ns at tt, from 3.208 to 2.286 ns at ss_cold and from 2.039 to 1.332 ns at ff_hot. The early lead and both lags stayed within 3 ps of the unpatched figures. The comparator clock slip put the reset 0.20 ns ahead of the last summing-side opening (-0.1871 ns at ff and -40 C) and left the gap at 1.231 ns. We did not run it at tt or ss_cold.

The capacitor on the wrong node is the planted fault (tests/faults/closing_cap_wrong_node.patch). It fails non_overlap at all three corners, by at least 0.22 ns, and the non-overlap gap is the margin that the bench exists to guard.
