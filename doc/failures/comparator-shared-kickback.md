# Comparator: kickback from the other comparator

With the latch fixed, the trip-point deck still gave +122 mV for hi and -122 mV for lo at tt, although a lone comparator tripped at 100 to 105 mV. Both comparators sit on cinp and cinm, and near the hi trip point the lo comparator decides hard, so its input devices kick the shared inputs during the few hundred picoseconds in which hi resolves. Narrowing the four input devices from 2 um to 1 um (L = 0.5 um) cut the shift to 5 to 10 mV (build/dev/timing/g.sp, tt), and the scratch trip-point deck then gave +/-106 mV at ss_cold with no wrong decision.
