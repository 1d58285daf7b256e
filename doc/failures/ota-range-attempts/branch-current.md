# Full-swing gain at ff, 85 C, 1.08 V: less branch current

The output branch at about 70 uA instead of 90 uA at tt (PMOS sources 128u, common-mode devices 32u, the sinks' mirror at 36u), for less current density in all four stack devices.

Its figures come from the stability and noise benches at ff, 85 C, 1.08 V and the settling deck at the two slow points (extracted ota, cmfb and array), as recorded in ota-range-fast-hot-low.md.

| point | figure |
|---|---|
| ff, 85 C, 1.08 V | 59.8 dB at full swing (row: 60 dB), 69.7 dB within 0.2 V, noise 205.1 uV |
| ss_cold | settling 0.684 mV (row: 0.4 mV), the residue overshooting its final value |
| ss, 85 C, 1.08 V | settling 0.569 mV |

The gain came within 0.2 dB of the row, but settling failed at both slow points, so the branch stayed at 90 uA.
