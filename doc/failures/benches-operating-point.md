# Whole-converter benches: no operating point at ss_cold

With the OTA's gain-boost loops and the kit-cell phase generator in one netlist, the operating point failed at ss_cold (gmin and source stepping both failed, then "Transient op failed, timestep too small") and, after an OTA change, at tt too. The whole-converter decks now power up from zero: the supply ramps over 50 ns and the transient runs with `uic`. The bias must then start by itself, as it must on silicon, and no latch begins metastable. The eight-code scratch deck then ran at tt and ss_cold.
