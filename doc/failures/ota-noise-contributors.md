# OTA noise against the input pair

The noise estimate was 241.4 uV at ff_hot and 255.3 uV at ff, 85 C, 1.08 V (`--corner ff_hot --at vdd=1.08`), against a 225 uV design target. Integrating each device's density from the .noise run showed the input pair at only 13.5% of the output noise power at ff, 85 C, 1.08 V. The boosters together gave 35% (tails 9.5%, input pairs 15.4%, mirrors 9.8%), the PMOS sources 13.7%, the sinks 11.8% and the PMOS cascodes 6.7%. The booster input device's gate (32 um by 1.5 um) loaded the folding node, and the booster noise reached the output through the current into that capacitance.

Steps, each the noise deck's circuit run by hand at ff, 85 C, 1.08 V (output noise, of 375.1 uV at the start):
- Booster mirrors 8 um wide instead of 32 um: 362.7 uV. The mirror share fell, the booster pair stayed.
- Booster pairs at L = 0.5 um instead of 1.5 um: 320.7 uV, boosters down to 12.5% in all.
- Output branch from 110 to 90 uA (sources 200 um, sinks 140 um) and PMOS cascodes 240 um wide: 297.6 uV.

With the gate resistors and the new cascode biases the noise bench gives 209.2, 209.6 and 214.5 uV at tt, ss_cold and ff_hot (85 C), 219.7 uV at ff, 85 C, 1.08 V and 209.6 uV at ss, 85 C, 1.08 V. The input pair is now the largest contributor (21.7% for both devices).
