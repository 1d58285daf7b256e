# CMFB: a 1 us wake-up

The 2.5 us wake-up in cmfb-wake-up.md was set by the sense capacitors, which start far from vcm - vbcm and are corrected by a small share at each refresh. While wk is high the sense capacitors are now switched off the outputs and vcmc and held between vcm and vbcm, vcmc is tied to both outputs, so the OTA's common-mode loop stays closed at unity feedback, and the phase generator parks the refresh capacitors on cm1. At release the wake switches open before the sense switches close, and the loop starts from the right charge.

A scratch run of the converter at ss_cold with a 1.0 us wake-up and zero input (build/dev/wake) showed the sense charge following vcm - vbcm within 1 mV during the wake-up, both zero-input codes at 512, and the output common mode at 0.59 to 0.60 V after the release, which is its steady value (vcm plus the 44 mV by which vcmc sits above vbcm there). The slowest node was vcm itself, the ladder midpoint, still 14 mV low at 0.9 us, and it sets the wake-up more than the loop does. With 1.0 us (24 clocks at 24 MHz, 36 at 36 MHz) the eight-code deck read codes 512, 26, 165, 304, 443, 582, 721, 860 and 998 or 999 at tt, ss_cold, ff_hot and at tt with 36 MHz, a worst error of 0.57 LSB (0.60 LSB at 36 MHz).

The overrange deck, with the same wake-up and a reset of two clocks in mid-conversion, gave no wrong code at tt, ss_cold and ff_hot (zero-input codes 512, 512 and 512 before and after +/-110%, 768 for +50% after the reset), so the first conversion's zero code equals the later ones. The settling deck read 0.171 mV at tt.
The supply-current deck, whose run is mostly the wake-up, read 0.706 mA at tt in 645 s of wall time, against 1,284 s with the 2.5 us wake-up.
