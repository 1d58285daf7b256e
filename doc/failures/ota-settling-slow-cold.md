# OTA: settling margin at ss_cold after the noise cut

With the 90 uA output branch, the replica cascode biases and the faster boosters, the settling bench read 0.390 mV at ss_cold (limit 0.4 mV), against 0.17 mV for the earlier circuit, while tt, ff_hot and ss at 85 C read 0.136, 0.067 and 0.030 mV. The residue was still below its final value (2.7, 1.1, 0.39, 0.18 and 0.11 mV at 20, 25, 30, 35 and 40 ns). The output common mode rose by about 67 mV during slewing and recovered with a time constant of about 8 ns, against 13 mV for the earlier circuit. In slewing the sinks now carry only 0.85 of the tail, so one cascode branch cuts off and the folding node on the other side falls into the sink's triode region.

Attempts, each the settling deck at ss_cold with the cells edited:
- Sinks 150 um instead of 140 um (more sink current in slewing): 0.349 mV, but the output common mode settled at 0.495 V, 55 mV below vcm, because the vbcm replica no longer matches the common-mode devices' current. Not kept.
- The triode device of the vbpc stack 6 um instead of 8 um (more drain voltage on the PMOS sources at ss_cold): 0.374 mV. Not kept.
- Two MIM capacitors from vbpc to vdd: 0.392 mV. Not kept.

The committed circuit meets the row at 0.390 mV with little margin. The next step is a wider sink with vbcm re-centred to the common-mode devices' new current, which also raises the noise estimate (219.7 uV at ff, 85 C, 1.08 V against the 225 uV target).
