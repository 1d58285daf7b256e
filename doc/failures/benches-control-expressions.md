# Benches: parameter expressions in a .control block

The first settling run stopped with "TSTOP is invalid", because `tran 0.1n {tedge+tlong-1n}` inside `.control` is not evaluated as a parameter expression. The decks now bring the times in with `.csparam`, compute the stop time with `let`, and pass it as `$&tstop`. The same mistake in the eight-code deck, `let half = vdd/2`, read a supply vector that `.save` had dropped and voided a 34-minute run at tt; the supply now comes in as `.csparam vsupply`.
