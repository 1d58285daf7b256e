# OTA: slow tail from the gain boosters

The first whole sign-off run gave a settling error of 0.408 mV at tt (limit 0.4 mV), with the residue 0.41 mV above its final value 30 ns after the edge, while ss_cold and ff_hot read 0.073 and 0.063 mV. A comparator with a quarter of the clocked tail width gave the same 0.408 mV in the settling deck, so the comparator kick was not the cause. The error was the slow component of the gain-boost doublet: the boosters' unity-gain frequency, set by their gm into the 96 um cascode gates, sat close to the loop's closed-loop bandwidth. Every booster device is now twice as wide at the same current density (tail 160 um), which doubles the booster gm and adds about 50 uA. The settling deck then gave 0.125, 0.169 and 0.073 mV at tt, ss_cold and ff_hot, and the stability deck 74.5 degrees at ff_hot.
