# Sequencer co-simulation: one analysis per deck

A scratch deck with a `.tran` line and a `run` in its `.control` block ran the transient twice, and the second run stopped with "This VVP simulation has already run and can not be reused" and a d_cosim warning of 0 inputs and 0 outputs. Icarus runs once per ngspice process, so a deck with the co-simulated sequencer must hold exactly one analysis. We put `tran` inside the `.control` block with its measures and left out the `.tran` line, and the run then gave both codes correctly.
