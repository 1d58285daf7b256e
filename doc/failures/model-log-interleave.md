# Model: notes from ngspice inside printed values

At ss_cold the model bench stopped with "no capacitor c1p for swap 0" (signoff sim of the model bench in a scratch copy). The log held the line `capacitor 0 c1p 5.53025E-13Note: Starting dynamic gmin stepping`: ngspice's note on stderr had landed inside the value that the deck printed on stdout, since stdout went to the file in blocks and stderr line by line.

The block decks now run under `stdbuf -oL`, as signoff runs its own decks, so every line reaches the log whole. A value that cannot be read still stops the bench.
