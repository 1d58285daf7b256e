# Converter: conversions before the common-mode loop has settled

With the first conversion 0.46 us after the supply ramp, the eight-code run at ff_hot read the -95% input 9.4 LSB high (code 35 for 26) while every other code was within 0.6 LSB, and at 36 MHz the same run read 128 for 26. A scratch run at ff_hot and 36 MHz showed the output common mode still at 0.12 to 0.16 V for the first 25 clocks, vcmc moving about 13 mV a clock, and the residue clipping in the first conversion. The switched-capacitor loop moves vcmc by a small share of its error at each refresh, so from power-up it needs about 2 us at ff_hot, even after the change in cmfb-power-up.md. The converter now has a 2.5 us wake-up: every whole-converter deck holds rst_n low for it (60 clocks at 24 MHz), and the settling deck waits as long before phase 2. The settling error at ff_hot then fell from 1.03 mV to 0.063 mV. A faster common-mode loop, or a precharge of vcmc to vbcm during reset, would shorten the wake-up.
