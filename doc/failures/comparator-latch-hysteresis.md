# Comparator: hysteresis from the SR latch load

The first comparator read its latch nodes xp and xm straight into a NAND SR latch, and the scratch trip-point deck at tt gave +136 mV for hi and -136 mV for lo with thresholds at +/-100 mV, while a comparator started in the other state tripped below 100 mV. A NAND input's capacitance depends on the state of the latch behind it, so the node that held the last decision discharged more slowly and the comparator favoured its previous answer by about 38 mV. We put identical inverters on xp and xm and moved to a NOR latch behind them, which gave a static trip point between 100 and 105 mV in both starting states (build/dev/timing/e2.sp, tt).
