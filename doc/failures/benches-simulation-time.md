# Whole converter: simulation time

The first eight-code run at tt took 34 minutes for 127 clock cycles with `reltol=1e-4` (15.6 s of CPU per cycle), too long for three corners and the 36 MHz point in CI. A 20-cycle scratch deck took 8.4 s per cycle with `reltol=1e-3` and about 7 s with the power-up start, at tt and ss_cold alike. The configuration now uses `reltol=1e-3`, and the settling deck alone keeps `1e-4` for its 0.4 mV reading. The phase generator held 920 of the converter's 1,080 transistors (a register and six delay cells per control), so it was rebuilt around shared timing windows with 300 transistors, and the whole CI run then took 1,319 s on 8 cores.
