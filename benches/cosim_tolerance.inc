* TRUNCATION TOLERANCE WITH THE SEQUENCER IN D_COSIM
* ngspice lowers the truncation tolerance to 1 in a deck with XSPICE
* devices. At 4 the eight-code and overrange decks give the same codes at
* every corner in about 70% of the time; at 7, its value without XSPICE,
* the eight codes stopped at ss_cold with a timestep too small. The phase
* deck keeps 1, since 4 moved its edge times by up to 35 ps
* (doc/failures/ci-wall-time.md).
set xtrtol=4
