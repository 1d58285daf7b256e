# Model: capacitor values read through moving references

The first AC runs of benches/model_stage.sp at tt (nominal, extracted ota, cmfb and array) gave 0.968 pF of sampling capacitance on the p side against 1.046 pF on the m side, and C1 of 0.479 pF against 0.503 pF. A 4% gain difference between the sides would have put the eight codes 10 LSB off, where the transistor run reads 0.57 LSB, so the measurement was wrong, not the array.

## Cause

- The input sources hung from vcm, the ladder's midpoint. Their AC current moved vcm by 0.45 V in the run that drives vinp alone, so every node referred to vcm moved with the drive.
- The servos that set the deck's DC levels also acted at AC. A drive on outp moved sump by 0.01 V through the summing-node servo and vcmc by 500 V through the common-mode servo, whose gain is 1000.

## Fix

The input and summing-node sources hang from ideal copies of vcm and vcmi, and both servos reach their nodes through 1 Mohm and 1 F, so they act at DC only. The same run then gave 1.007 pF on both sides for the sampling capacitance, 0.504 and 0.503 pF for C1, and 0.504 pF for C2 and C3, with 0.11 to 0.13 pF for the rest of each summing node.

## False operating points

With the servos behind 1 Mohm, the first full run of the model bench (30 samples) read INL 5.2 LSB and 9 missing codes in one ss_cold sample. Its first operating point after the sweep had both outputs near 0 V and vcmc at 0 V, and C1 read 0.578 pF there against 0.553 pF with C3 on the DAC bus. After the fix above, six ss_cold runs still landed on such a point, with vcmc at -0.2 V: the 0.58 uA that the OTA's vcmc node drew there at a negative voltage dropped 0.58 V across the 1 Mohm.

The servos now drive sump and vcmc directly and read the outputs through their own 1 Mohm and 1 F. The deck prints the output common-mode error of each operating point, and the bench refuses a point more than 10 mV off vcm, and C1 values of the two swaps that differ by more than 0.2%, since C1 is one capacitor whichever one is on the DAC bus (they agree to 0.01% in a good run).
