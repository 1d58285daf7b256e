# Settling at ss_cold on the extracted cells

With the bias mended (bias-start-up-tail.md), the settling row still missed at ss_cold: 0.728 mV with the extracted ota, cmfb and array (`signoff sim signoff/adc.toml settling --corner ss_cold`). The drawn stage read 0.642 mV, and its schematic 0.567 mV.

The stage's waveform at ss_cold (a copy of the stage settling deck with the residue, the output common mode and vcmc printed every nanosecond) shows the cause. The residue slews until about 14 ns after the edge, and during the slew the output common mode rises from 0.55 V to 0.59 V. outp then sits near 0.79 V at a 1.08 V supply, where the PMOS source and cascode leave saturation. The OTA's gain collapses for a few nanoseconds, the residue falls back by 8 mV, and it recovers only as the common mode returns, with a time constant of about 6 ns. The common-mode loop is slow because the common-mode devices put about 560 fF of gate on vcmc against 200 fF of sense capacitors, so vcmc follows the outputs at about a quarter of their swing.

## Attempts

Each attempt was run with `signoff sim signoff/residue_stage.toml stage_settling --corner ss_cold` (extracted stage) and, where listed, `signoff sim signoff/adc.toml settling --corner ss_cold` (extracted ota, cmfb and array).

| attempt | change | stage | adc settling |
|---|---|---|---|
| 1 | bias core twice as wide (bias-start-up-tail.md) | 0.642 mV | 0.728 mV |
| 2 | common-mode devices 30u/0.5u, sources 160u, so that the common-mode devices carry 45% of the branch on less gate area; vbcm replica 6u/0.5u | 0.433 mV | |
| 3 | common-mode devices 40u/0.5u, at a lower current density for full-swing gain when slow and hot; vbcm replica 8u/0.5u | 0.444 mV | 0.461 mV |

Larger sense capacitors (150 fF) on the schematic made the step worse (0.455 mV against 0.414 mV with the same OTA), because they load the outputs. A 1 pF capacitor on vbn did not change the step. The third version is kept. Its vbcm replica leaves the output common mode within 10.3 mV of vcm at ss_cold, tt and ff_hot and at ss, 85 C, 1.08 V and ff, -40 C, 1.32 V (a DC deck of the bias and OTA with the common mode nulled at vcmc, schematic). The other crossings were not run with it.

The row stayed open at about 0.46 mV after these three.

## The step at ss_cold, nanosecond by nanosecond

A copy of the settling deck's run at ss_cold (extracted ota, cmfb and array) with the folding nodes, cascode gates, vcmc and ammeters in both NMOS cascodes and both PMOS cascodes printed showed a branch of only 53 uA at ss_cold (90 uA at tt). After the slew the residue error falls quickly to about 2 mV at 25 ns, then more slowly: 0.46 mV at 30 ns, zero at 37 ns, and a 50 uV remainder that fades over 250 ns. The same run with one block at a time taken from its schematic read 0.169 mV with the schematic array, 0.334 mV with the schematic cmfb and 0.422 mV with the schematic ota, so the drawn array's load and the CMFB's wiring are most of the difference to the schematic's 0.10 mV.

## Attempts along the review's directions

Each was run with `signoff sim signoff/adc.toml settling --corner ss_cold` (extracted ota, cmfb and array, which also runs ss, 85 C, 1.08 V for settling_slow_hot) and, where listed, `signoff sim signoff/adc.toml stability --corner ff_hot --at temp=85 --at vdd=1.08 --samples 0` and the noise bench there. cm is cm_departure_mv at ss_cold. The last column gives how far the output reached where it missed +/-0.4 V, or else the full-swing gain, then the gain within 0.2 V (dc_gain_fast_hot_low). Hand runs on 2026-12-24 in scratch trees; only the last is committed.

| attempt | change from the design at 573c2fc | ss_cold | ss, 85 C, 1.08 V | cm | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|
| 4 | booster slew: NMOS cascodes 48u/0.4u, a quarter of the gate | 0.559 mV | 0.099 mV | 62 mV | not run |
| 5 | as 4, booster tails 240u | 0.612 mV | 0.084 mV | 58 mV | not run |
| 6 | symmetric slewing: sinks 168u (branch half the tail), sources 256u, PMOS cascodes 320u | 0.872 mV | 0.425 mV | 31 mV | not run |
| 7 | tail 200 uA (640u), input pair 120u, sources 192u, PMOS cascodes 280u (branch 110 uA against 100) | 1.161 mV | 0.553 mV | 28 mV | not run |
| 8 | bias core resistor all rsil | 0.209 mV | 0.368 mV | 54 mV | +/-0.390 V, 67.0 dB, noise 210.6 uV |
| 9 | half rsil, half rppd | 0.333 mV | 0.139 mV | 52 mV | +/-0.381 V, 66.5 dB |
| 10 | three quarters rsil | 0.270 mV | 0.231 mV | 53 mV | +/-0.385 V, 66.7 dB |
| 11 | as 10, PMOS cascodes 320u, vbpc diode 40u | 0.293 mV | 0.303 mV | 52 mV | full swing 56.1 dB, 67.6 dB |
| 12 | as 11, sinks 210u, vbn diode one 12u finger | 8.2 mV | 1.57 mV | 251 mV | full swing 60.8 dB, 70.5 dB |
| 13 | as 12 with the vbn diode in 7u fingers like the sinks | 0.395 mV | 0.221 mV | 44 mV | full swing 56.4 dB, 67.4 dB, noise 211.8 uV |
| 14 | as 13, vbnc replica 1.8u instead of 1.4u | 0.175 mV | 0.099 mV | 65 mV | +/-0.382 V, 66.2 dB, noise 215.0 uV |
| 15 | as 10 with the OTA as it was and the vbnc replica 1.05u instead of 0.8u | 0.023 mV | 0.058 mV | 80 mV | +/-0.376 V, 65.7 dB |
| 16 | as 15, vbnc replica 0.95u | 0.113 mV | 0.072 mV | 70 mV | +/-0.381 V, 66.3 dB |
| 17 | as 15, vbnc replica 0.9u | 0.171 mV | 0.130 mV | 64 mV | +/-0.383 V, 66.5 dB, noise 211.6 uV |
| 18 | as 17 with the core's rsil in four segments (the design of 2d0d031), vbpc's triode device 10u instead of 8u, so that the PMOS sources sit 18 mV above saturation at ff, 85 C, 1.08 V as at ss_cold | 0.259 mV | 0.252 mV | 69 mV | +/-0.382 V, 65.7 dB, noise 212.2 uV |
| 19 | as 18, triode device 12u (sources at their saturation voltage at ff, 85 C, 1.08 V) | not run | not run | not run | +/-0.369 V, 64.5 dB |
| 20 | as 17 (2d0d031), the boosters' input and reference devices 32u/1u instead of 32u/0.5u; schematic OTA, with five mismatch samples at ff, 85 C, 1.08 V | not run | not run | not run | not reached, 66.8 dB, 65.8 dB at the worst sample |

Reading the table:
- Faster boosters (4, 5) made it worse. The booster's slew is not what leaves the tail.
- Symmetric slewing (6, 7) halved the common mode's departure but slowed the step, because the sources and cascodes that carry the larger branch load the outputs, and the common-mode devices then sat off their vbcm replica, so the output common mode fell 20 to 40 mV.
- The cause at ss_cold is the bias current. The constant-gm core with an rppd resistor gives a PTAT current, 49 uA at ss_cold against 118 uA at ff, 85 C. A resistor with a positive temperature coefficient flattens it (8 to 10). All rsil trades the cold corner for the hot one, three quarters balances them.
- Attempt 12 met the full-swing gain at ff, 85 C, 1.08 V only because its sinks drew 30 uA less than their ratio (a DC check of bias and OTA with vcmc at vbcm and the outputs held at 0.55 V showed it), which broke the common mode at ss_cold.
- With the NMOS side given room by a lower vbnc (14), the step settles at 0.175 mV. The same lower vbnc with the OTA as it was (15 to 17) settles as well and needs no larger device, so the wider sinks and PMOS cascodes were dropped. The width of the vbnc replica trades the step at ss_cold against the gain within 0.2 V at ff, 85 C, 1.08 V (row 66 dB).

- A higher vbpc at ff, 85 C, 1.08 V (18, 19) gives the PMOS cascode the room that the sources no longer hold, yet the output reached no further, and the gain within 0.2 V fell below its row. ota-range-fast-hot-low.md gives why.

Attempt 17 is the design now: circuits/ota.spice as before, and in circuits/bias.spice the core resistor three quarters rsil and the vbnc replica 0.9u. The rsil was later split into four segments in series, because as one 340 um device it lost the operating point of a noise deck (codes-timestep-too-small.md); the attempts above ran with the single device. The noise estimate is 207.2 uV at ff_hot and 85 C and 211.6 uV at ff, 85 C, 1.08 V, as before. The README gives the figures of the whole CI run on it.
