# Model: Icarus traps

Three things that Icarus 13 does differently from the language, met while the model was written:

- A `case` on a `string` variable never matched, and vvp printed "%cmp/u operand width mismatch" at every comparison. The model and its record bench compare strings with `if` and `==`.
- An unpacked array as a `localparam` is refused ("sorry: unpacked array parameters are not supported yet"). The sign of each side is a function.
- The record bench's clock period came from a `real` that its `initial` block set from a plusarg. When the model's `initial` block stopped on a bad parameter file first, the clock ran with a period of zero and the run hung at time zero after printing the `$fatal` message. The frequency now has its default at its declaration.

The model also took 71 s for an 18,000-conversion ramp at first, most of it a linear search through the OTA's error curve at every step of the residue solution. A binary search and a stop once the residue moves by less than 1 pV took it to 14 s with the same codes.
