# Layout: OTA dummy gates and tie-ring corners

The first OTA drawing matched its schematic in `signoff extract`, but KLayout's deck (through `signoff run` on a configuration holding only the OTA) gave 26 errors in two groups.

Cnt.b and M1.b at x = 58.65 um, at the height of every row's top and bottom tie strip: the right-hand side of each tie ring was drawn just outside the end of the horizontal strips, so the contact rows and the Metal1 of the two pieces stood 0.04 um apart instead of merging. The side strips now lie inside the strips' ends on both sides.

M2.b and V2.b at (+/-22.18, -10.2) and (-56.71, -40): the dummy units at the row ends took their gates down to the bulk track of the channel below, and that track lies under the tracks that the next row's drains reach from below, so a dummy's gate stub met a drain stub at nearly the same x. A dummy's gates are now strapped to its own source and drain columns on Metal2 (all at the bulk net), so no dummy has a gate stub, and the deck gave no error with the extraction still matching.
