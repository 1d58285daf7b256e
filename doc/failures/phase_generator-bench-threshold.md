# Phase generator bench: threshold at 0 V after the power-up change

When the whole-converter decks moved to a supply ramp from zero with `uic`, benches/phases.sp still took its threshold from the first supply sample, `v(vdd)[0] / 2`, which is now 0 V. Every level and crossing was judged against 0 V, and the unchanged phase generator gave 301 timing errors at tt. The threshold now comes from the last supply sample, and the deck counts a missing clock edge, a control that moved before the edge, a missing comparator reset or CMFB toggle, and a run with no phase change as errors instead of reusing a stale measure. The unchanged phase generator then gave no timing error and a 1.23 ns least non-overlap at tt.
