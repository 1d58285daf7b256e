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

Two more follow the next step that the section below named before they were made, a vbpc that holds the PMOS sources as close to saturation at ff as at ss (attempts 18 and 19 of that table):
- Operating points of the bias and OTA schematics (outputs held at 0.55 V, vcmc at vbcm) at ss, -40 C, 1.08 V and ff, 85 C, 1.08 V, for vbpc generators in scratch copies of circuits/bias.spice. With the triode device's gate on vbpc, as now, every size tried (2u/0.5u, 4u/1u, 4u/2u, 8u/2u, 16u/2u, 16u/4u) left the sources' drop at ff 1.60 to 1.66 times that at ss, against 1.47 for an equal margin over saturation, since the sources' saturation voltage rises 1.54 times. With the triode device's gate on vbp, a replica of the sources driven into triode, the ratio was worse (0.107 against 0.254 V at 40u/2u). No size of this replica tracks the sources' margin, so the attempts set the margin at ff instead.
- The triode device 10u instead of 8u puts the sources 18 mV above saturation at ff, 85 C, 1.08 V (attempt 18): the output reached +/-0.382 V, no further than before, and the gain within 0.2 V fell to 65.7 dB, below its row, while the step at ss_cold read 0.259 mV. At 12u (attempt 19), the sources at their saturation voltage, the output reached +/-0.369 V and the gain within 0.2 V 64.5 dB.

The gain within 0.2 V at the same point also misses with mismatch. `make crossings` on commit 5ecf110 (extracted ota, cmfb and array) read 65.52 dB for the stability bench's mismatch sample 1 at ff, 85 C, 1.08 V against the row dc_gain's 66 dB, and `signoff sim signoff/adc.toml stability --corner ff_hot --at temp=85 --at vdd=1.08 --samples 5 --schematic` read 65.51 dB for sample 1, with two of the five samples under 66 dB (65.51 to 67.07 dB, nominal 66.55 dB). There the gain falls from 2,127 at zero to 1,889 at +/-0.18 V. Operating points at the nominal point put the output conductance of the NMOS side (boosted cascode over a sink 7 mV above saturation) at about 0.4 uS and the PMOS side at about 0.25 uS at the common mode, the PMOS side rising to about 0.55 uS with outp at 0.64 V. One more attempt aimed at the boosted side (attempt 20, schematic OTA, the same command):
- The boosters' input and reference devices 32u/1u instead of 32u/0.5u, for more booster gain: 66.81 dB nominal and 65.77 dB at sample 1 (one of five under 66 dB), booster margin 59.9 deg against 64.4 deg. At 32u/0.75u: 66.74 and 65.70 dB. A quarter of a decibel, against the half that sample 1 misses by, so the settling and noise runs were stopped and the boosters keep 0.5u.

The design kept the OTA's sizes and the 90 uA branch, with the flatter bias and a lower vbnc (attempt 17 of that note), and there the output reached +/-0.383 V. The input pair has since gone from 80u to 112u (doc/failures/stage-settling-cmfb-state.md). With it the output reaches +/-0.4 V at this point, and the whole CI run on 166cf19 read 56.75 dB at full swing, against the row's 60 dB, and 67.36 dB within 0.2 V. Five mismatch samples of the stability bench there (`signoff sim sweeps/crossings.toml stability --corner ff_hot_low`, extracted ota, cmfb and array) read 66.44 dB within 0.2 V at worst, at sample 1, and `make crossings` on commit bacbcf4 read the same at its sample 1 (doc/crossings.md).

## Why it stays open

An operating point of the bias and OTA schematics at ff, 85 C, 1.08 V (circuits of 2d0d031, outputs held where the bench's output stops, outp 0.742 V and outm 0.359 V, vcmc at vbcm) gives each device of the two stacks its drop and saturation voltage (PSP's vdss):

| device | drop | saturation voltage |
|---|---|---|
| PMOS source (and common-mode device) | 0.214 V | 0.177 V (0.173 V) |
| PMOS cascode on outp | 0.125 V | 0.164 V |
| NMOS cascode on outm | 0.165 V | 0.154 V |
| NMOS sink (folding node) | 0.194 V | 0.187 V |

The four saturation voltages add to 0.682 V. A full-scale residue of +/-0.4 V differential swings each output 0.4 V from end to end (0.35 to 0.75 V about the common mode of 0.55 V), so the stacks need 0.682 + 0.4 = 1.082 V at the full-scale ends against a supply of 1.08 V, before any margin. The PMOS cascode, 39 mV short at the point where the output stops, is the device that leaves saturation. No division of the room between the stacks (vbpc, vbnc or the output common mode) gives gain at full swing at this branch current: attempts 18 and 19 gave the cascode the sources' room and lost the sources' gain instead. The saturation voltages themselves must fall, by some 60 mV together to leave each device 15 mV, about 10 %, which needs about a fifth less current density in all four devices if the saturation voltage goes with its square root as in strong inversion. Wider devices need about a fifth more OTA area, against 727 um2 left under the stage_area bound of 32,000 um2. Less current (the 70 uA branch, 59.8 dB) broke the settling rows at ss_cold and at ss, 85 C, 1.08 V. A bias core whose current rose less from ss_cold to ff, 85 C would serve both, but the constant-gm core's current follows its resistor and the thermal voltage: 13.3 uA a branch at ss_cold against 22.3 uA at ff, 85 C with bcs resistors and 19.3 uA there with typical ones (operating points of the bias alone, 1.08 V). The row stays open with the analysis above. With the 112u input pair the output reaches +/-0.4 V there, and the gain at full swing is 56.75 dB in the whole CI run on 166cf19.

The stability bench used to withhold every figure when the output missed the range; it now withholds only the full-swing gain, so the margins and the gain within 0.2 V are read there.
