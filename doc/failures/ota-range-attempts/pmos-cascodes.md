# Full-swing gain at ff, 85 C, 1.08 V: wider PMOS cascodes

Attempt 11 of ota-settling-headroom-cold.md, on top of the flatter bias: PMOS cascodes 320u wide and the vbpc diode 40u, for less saturation voltage in the device that leaves saturation first.

It was run with `signoff sim signoff/adc.toml stability --corner ff_hot --at temp=85 --at vdd=1.08 --samples 0` (extracted ota, cmfb and array) and the settling deck at ss_cold.

| point | figure |
|---|---|
| ff, 85 C, 1.08 V | output reached +/-0.4 V, gain 56.1 dB at full swing (row: 60 dB), 67.6 dB within 0.2 V |
| ss_cold | settling 0.293 mV |
| ss, 85 C, 1.08 V | settling 0.303 mV |

The full swing was reached, but the gain there stayed 3.9 dB short, so the cascodes went back to their former width.
