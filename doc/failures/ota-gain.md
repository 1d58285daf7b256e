# OTA gain of the plain folded cascode

The plain folded cascode reached only 41 to 57 dB in the first scratch runs with ideal bias, against the 66 dB target. sg13_lv NMOS devices have an intrinsic gain of only 20 to 38 at the 0.2 to 0.3 V drain voltages that the output swing allows, even at L = 4 um, so the NMOS cascode side limited the output resistance. We added a single-ended booster on each NMOS cascode (PMOS pair with its bulk on vdd, so its source stays above the cascode gate), lengthened the sinks to 1.5 um and the PMOS cascodes to 1 um. The scratch deck build/dev/amp/ota2.sp then gave 67 to 72 dB at balance over the three corners, and the stability bench gave 70.5 dB within 0.2 V and 68.8 dB to 0.4 V at tt.
