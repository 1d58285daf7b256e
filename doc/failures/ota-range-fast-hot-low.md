# OTA output range at ff, 85 C and 1.08 V

`make crossings` ran the stability bench at ff, 85 C and 1.08 V with bcs passives (fast and hot at low supply), and the bench gave no figures there: the output reached only +/-0.373 V differential in both CMFB states, against the full-scale 0.4 V, and the gain fell from 2,318 at zero to 609 (55.7 dB) at the widest point. Within +/-0.2 V the least gain was 2,003 (66.0 dB, row: 66 dB). The same figures came from `signoff sim signoff/adc.toml stability --corner ff_hot --samples 0` with the rows at 85 C and 1.08 V (extracted ota, cmfb and array, merged fingers).

## Cause

The constant-gm bias draws 106 uA there (49 uA at ss_cold, 118 uA at ff_hot), so the OTA's branches run at about twice the slow corner's current with 1.08 V of supply. A scratch copy of the deck at that point printed the operating points at output levels up to 0.4 V: with the output common mode held 30 mV below vcm the output reached 0.352 V where the bench's servo asked for 0.4 V, against 0.339 V at vcm and 0.316 V 30 mV above it, so the PMOS side (sources and cascodes between vdd and outp) runs out of room first, as in ota-settling-headroom-cold.md. The NMOS cascode there runs at 0.25 V of gate drive with 0.16 V across it.

## Status

The two rows at this point are now own rows of signoff/adc.toml (dc_gain_fast_hot_low, met at 66.03 dB, and dc_gain_full_fast_hot_low, not measured), and the second is listed in signoff/pending. No repair has been tried yet. The candidates are a lower output common mode than vcm, with the folding node lowered with it, and a bias whose current grows less at the fast corner.

The stability bench used to withhold every figure when the output missed the range; it now withholds only the full-swing gain, so the margins and the gain within 0.2 V are read there.
