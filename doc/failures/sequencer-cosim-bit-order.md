# Sequencer co-simulation: code bits reversed

The first d_cosim run of the sequencer at tt read code 13 where the RTL bench gives 704 for the digits +1, 0, -1, 0, 0, 0, 0, 0, 0, 0, +1, and 972 where it gives 207. The code bits were reversed, because Icarus hands each vector port to d_cosim with its most significant bit first, and the output vector of benches/sequencer_cosim.inc listed code[0] first. The output vector now lists dcode9 down to dcode0, and the same scratch deck then read 704 and 207 at tt, ss_cold and ff_hot.
