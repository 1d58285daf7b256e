# Full-swing gain at ff, 85 C, 1.08 V: vbpc raised at ff

Attempts 18 and 19 of ota-settling-headroom-cold.md. vbpc's triode device was widened from 8u to 10u, so that the PMOS sources sit 18 mV above saturation at ff, 85 C, 1.08 V as at ss_cold, and to 12u, which puts them at their saturation voltage. Operating points of the bias and OTA schematics had shown that no size of the vbpc generator keeps the sources' margin equal at both points.

It was run with `signoff sim signoff/adc.toml stability --corner ff_hot --at temp=85 --at vdd=1.08 --samples 0` (extracted ota, cmfb and array), and attempt 18 also with the settling deck at ss_cold.

| attempt | ff, 85 C, 1.08 V | ss_cold |
|---|---|---|
| 18, 10u | output reached +/-0.382 V, 65.7 dB within 0.2 V (row dc_gain_fast_hot_low: 66 dB) | settling 0.259 mV |
| 19, 12u | output reached +/-0.369 V, 64.5 dB within 0.2 V | not run |

The cascode got the sources' room and the sources lost their gain instead. An operating point where the output stops puts the four saturation voltages of the output stacks at 0.682 V together, so a 0.4 V swing of each output needs 1.082 V against the 1.08 V supply, and the triode device went back to 8u.
