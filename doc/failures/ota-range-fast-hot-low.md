# OTA output range at ff, 85 C and 1.08 V

`make crossings` ran the stability bench at ff, 85 C and 1.08 V with bcs passives (fast and hot at low supply), and the bench gave no figures there: the output reached only +/-0.373 V differential in both CMFB states, against the full-scale 0.4 V, and the gain fell from 2,318 at zero to 609 (55.7 dB) at the widest point. Within +/-0.2 V the least gain was 2,003 (66.0 dB, row: 66 dB). The same figures came from `signoff sim signoff/adc.toml stability --corner ff_hot --samples 0` with the rows at 85 C and 1.08 V (extracted ota, cmfb and array, merged fingers).

## Cause

The constant-gm bias draws 106 uA there (49 uA at ss_cold, 118 uA at ff_hot), so the OTA's branches run at about twice the slow corner's current with 1.08 V of supply. A scratch copy of the deck at that point printed the operating points at output levels up to 0.4 V: with the output common mode held 30 mV below vcm the output reached 0.352 V where the bench's servo asked for 0.4 V, against 0.339 V at vcm and 0.316 V 30 mV above it, so the PMOS side (sources and cascodes between vdd and outp) runs out of room first, as in ota-settling-headroom-cold.md. The NMOS cascode there runs at 0.25 V of gate drive with 0.16 V across it.

## Status

The two rows at this point are own rows of signoff/adc.toml (dc_gain_fast_hot_low and dc_gain_full_fast_hot_low), and the second is listed in signoff/pending.

## Attempts

The attempts are in the table of ota-settling-headroom-cold.md, since every change here also moves the step at ss_cold. Three of them bear on this row:
- A flatter bias current (three quarters of the core resistor in rsil) cuts the current at ff, 85 C, and the output reached +/-0.385 V (attempt 10).
- PMOS cascodes 320u wide: the output reached +/-0.4 V, with 56.1 dB of gain at the widest point (attempt 11).
- An output branch of about 70 uA instead of 90 uA at tt (sources 128u, common-mode devices 32u, the sinks' mirror at 36u): 59.8 dB at full swing and 69.7 dB within 0.2 V, noise 205.1 uV, but a full-scale step at ss_cold left 0.684 mV and at ss, 85 C, 1.08 V 0.569 mV, with the residue overshooting its final value.

The design keeps the OTA's sizes and the 90 uA branch, with the flatter bias and a lower vbnc (attempt 17 of that note). There the output reaches +/-0.383 V, while dc_gain_fast_hot_low reads 66.5 dB.

## Why it stays open

An operating point of the bias and OTA schematics at ff, 85 C, 1.08 V with the outputs held at 0.55 V and vcmc at vbcm shows where the room goes. The PMOS source sits 0.220 V under the supply, 42 mV above its 0.178 V saturation voltage, and the PMOS cascode needs 0.162 V, so outp keeps its gain only up to about 0.70 V against 0.75 V at full scale. At ss, -40 C, 1.08 V the same vbpc leaves the source only 18 mV above its saturation voltage, so vbpc's replica does not follow the source across process, and at ff it holds about 25 mV that the output needs. The branch current sets both saturation voltages, and the lower branch that met the gain broke the settling rows at both slow points. A vbpc replica that follows the sources at ff as closely as at ss is the next step. It was not tried.

The stability bench used to withhold every figure when the output missed the range; it now withholds only the full-swing gain, so the margins and the gain within 0.2 V are read there.
