# Full-swing gain at ff, 85 C, 1.08 V: a flatter bias current

Attempt 10 of ota-settling-headroom-cold.md. Three quarters of the bias core's resistor were made rsil, whose positive temperature coefficient cancels most of the constant-gm core's rise in current towards ff and 85 C. The OTA kept its sizes.

It was run with `signoff sim signoff/adc.toml stability --corner ff_hot --at temp=85 --at vdd=1.08 --samples 0` (extracted ota, cmfb and array) and the settling deck at ss_cold.

| point | figure |
|---|---|
| ff, 85 C, 1.08 V | output reached +/-0.385 V of 0.4 V, so no full-swing gain; 66.7 dB within 0.2 V |
| ss_cold | settling 0.270 mV |
| ss, 85 C, 1.08 V | settling 0.231 mV |

The design keeps this bias (with the vbnc replica of attempt 17), and the full-swing row stays unmet.
