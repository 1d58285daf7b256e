* WAKE-UP
* Clocks of reset from power-up. rst_n is released 1.5 clocks before the
* wake-up ends, the phase generator registers the release at the next
* rising edge, the sequencer's synchroniser takes two, and the first
* conversion starts at the edge after the wake-up.
.param twake=1.0u
.param nwake={ceil(twake/tper)}
.param trelease={(nwake-1.5)*tper}
.param tstart={(nwake+1)*tper}
