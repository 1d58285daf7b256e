* PAUSED WAKE-UP
* The clock stops low after the nfirst edges that load the reset state
* (two, or three in a deck's second run) and runs again from the edge that
* registers the release. The edges left out cost most of the decks' time,
* and with reset holding the array's switches they only pump the ladder
* taps through the comparators and the CMFB's refresh switches (about 1 mV
* of output common mode at rest).
* The decks still power up from zero rather than from an operating point:
* vcmi has a time constant of about 0.6 us in reset and is still falling
* from the power-up at the release, as in the full wake-up.
.include wakeup.inc
.param nfirst=2
.param nresume={nwake-1}
