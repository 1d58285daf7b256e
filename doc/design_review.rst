Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the requirement and the plan and worked concrete cases through it. A second
reading of the plan added cases S1 to S4. Runs of the first landed circuit,
at the corners and at crossings outside them, gave cases C1 to C5, and a
review of the wake-up, mismatch, layout and model plan gave T1 to T5. A
review of the drawn and extracted stage gave C6 to C10. The
table keeps each fault that held, the fix that went into the design and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With both pairs of the lo comparator swapped it trips at +Vref/4, the
       zero digit never occurs, and +54 mV converts 70 LSB wrong while the
       zero code hides it.
     - Serious
     - lo swaps only its signal pair (``Xlo cinm cinp thp thm`` in
       ``adc_core``).
     - Rows threshold_hi, threshold_lo and decisions at every corner
       (thresholds bench); codes rows.
   * - R2
     - A load capacitor's bottom-plate gate and its vcmi switch shared one
       control, so signal-dependent channel charge landed on the stored
       residue (0.4 to 2% gain error).
     - Serious
     - Early summing-side phases (pse, pd2e, pd3e, pl2e, pl3e) open at least
       0.3 ns before the bottom-plate phases; pa stays closed through phases
       2 to 11; comparator reset and CMFB toggle come after the early
       opening.
     - Rows non_overlap and early_lead (phases bench, driven by the
       sequencer in d_cosim); settling and codes rows.
   * - R3
     - The sequencer's state could reach the switches after the 1 ns gap
       (d_cosim's default 1 ns delay, or a slow standard-cell sequencer),
       closing ps and pse again at the phase 1 to 2 edge.
     - Serious
     - The sequencer presents the next phase's state a phase ahead and the
       phase generator registers state and decisions in its own flip-flops
       at the rising edge. The d_cosim model has an explicit 300 ps output
       delay and 100 ps bridge edges.
     - phases bench through the real sequencer interface; codes rows; the
       flow's 2 ns output delay on the state outputs at 36 MHz (flow_setup).
   * - R4
     - At ss_cold a minimum-length transmission gate near 0.55 V is off
       (20 to 60 kohm), so sampling and the refp switch fail.
     - Serious
     - Gates use NMOS at L = 0.5 um and PMOS at L = 0.3 um (lowest
       thresholds at ss_cold) with 10 um fingers, single devices on the
       reference lines; all stay below 2 kohm, so no bootstrapped switch
       was needed.
     - Row switch_resistance at every corner (switches bench, 0.3 to 0.8 V).
       The planted fault minimum_length_switches, the same slip in the
       drawn array, is refused by make extracted, whose match against the
       schematic fails before any bench runs.
   * - R5
     - A 40 kohm ladder draws 10 uA through the 50 ohm reference lines and
       moves Vref by -0.25% (1.2 LSB at 95% of full scale).
     - Serious
     - Ladder of at least 400 kohm of rhigh with decoupled taps; the DAC
       zero shorts the two DAC buses, so vcm carries no DAC charge.
     - codes_typical and codes_corners with gain error kept; agreement,
       whose model takes Vref at the pins from its block deck.
   * - R6
     - The switched-capacitor loops have no DC operating point in an AC
       run, so .op sets the summing nodes and vcmc by leakage and the
       margins read are false.
     - Serious
     - Bench-only 1 Gohm paths set those nodes; no figure unless the output
       common mode is within 10 mV of vcm; both CMFB states are run.
     - stability and noise benches; the whole-converter transients.
   * - R7
     - CI time is the sum of all runs, 26 to 35 minutes on 8 cores as
       planned.
     - Moderate
     - Short block decks for the model, saved nodes only, faults aimed at
       DC or short benches.
     - The wall time of the whole CI run, recorded in the README.
   * - R8
     - A plain folded cascode cannot hold 66 dB, a 0.15 pF summing-node
       parasitic and a high folding pole together.
     - Moderate
     - Gain boosting on the NMOS cascodes; gain stated over +/-Vref/2 at
       the worst corner (66 dB) and at least 60 dB to full swing.
     - Rows dc_gain and dc_gain_full on the stability bench; the model's
       inl, dnl and missing_codes rows with the OTA's measured error curve.
   * - R9
     - 24 MIM units in a dummy ring need at least 84 by 63 um before
       routing, not 60 by 60.
     - Moderate
     - About 90 by 70 um for the array and 130 by 100 um for the core, with
       the array routing counted in Cp.
     - The drawn residue stage (signoff/residue_stage.toml), whose array
       every bench of signoff/adc.toml simulates from its extraction.
   * - S1
     - Only the three leaf cells of the residue stage get DRC, LVS and
       extraction. A swap of sump and summ between array and ota in the
       drawn top level, a short between cells, or the load of the wires
       between them is never seen, because the decks join the leaves
       through the hand-written level.
     - Serious
     - The drawn residue stage gets its own analog configuration with DRC,
       LVS and extraction, and the settling, stability and whole-converter
       decks simulate that extracted netlist.
     - signoff/residue_stage.toml: DRC, LVS and the settling deck of the
       extracted assembled stage (rows stage_settling_error and
       stage_static_error).
   * - S2
     - A beta multiplier resting in its zero-current state reads as settled
       at once, so the start-up row passes a dead bias.
     - Serious
     - The start-up bench prints its settling time only when the final
       bias current lies within a band around its design value, and prints
       that current for its own row.
     - Row bias_current and the startup row, at both ramps and every
       corner.
   * - S3
     - The model's single OTA gain misses the gain loss near full swing,
       which can cost about 2 LSB of INL that neither the model nor the
       eight codes see.
     - Moderate
     - The stability bench prints the worst DC gain up to full swing (row
       dc_gain_full). The model must take the OTA's input error against
       output voltage over +/-0.4 V at each corner, not one gain.
     - Row dc_gain_full; the model bench reads the OTA's input error over
       its whole output range from a DC sweep of the extracted OTA at each
       corner and sample, and the inl, dnl and missing_codes rows judge it.
   * - S4
     - A settling bench that stretches the whole phase moves the comparator
       evaluation, and its kickback, out of the 30 ns window.
     - Moderate
     - The settling deck stretches only the low half of the clock, so the
       comparators still evaluate 20.8 ns after the edge.
     - settling bench.
   * - C1
     - The noise estimate of the first landed circuit is 241.4 uV at ff_hot
       (amplifier 200 uV), and 255.3 uV at ff, 85 C and 1.08 V, above
       250 uV.
     - Serious
     - The OTA's sinks, sources, boosters and common-mode devices are made
       quieter against the input pair, to an estimate of at most 225 uV at
       every corner and crossing. The method and the capacitors stay.
     - Rows noise, noise_margin (225 uV) and noise_low_supply (ff_hot at
       1.08 V); the noise bench prints its five largest contributors;
       ``make crossings``.
   * - C2
     - The phase generator's long-channel delay inverters speed up in the
       cold. At ff, -40 C and 1.32 V the least non-overlap is 0.75 ns and
       the early lead 0.36 ns.
     - Serious
     - Delay elements whose delay holds over the whole temperature range.
     - Rows non_overlap_cold and early_lead_cold (ff_hot at -40 C);
       ``make crossings`` at ff_cold.
   * - C3
     - The two gain-boosting loops are feedback amplifiers whose stability
       was not shown. A booster with too little margin rings or leaves a
       slow settling tail.
     - Serious
     - The stability bench breaks each booster loop at its output, loaded
       as in the amplification phase, in both CMFB states.
     - Row booster_phase_margin (45 deg) at every corner.
   * - C4
     - The converter needed 2.5 us of reset after power-up, because the
       CMFB sense capacitors start far from vcm - vbcm. The wake-up was
       also most of the supply-current run, the long pole of CI.
     - Moderate
     - While reset is held the sense capacitors are charged between vcm
       and vbcm, away from the outputs, and reconnected at release, under
       a control registered in the phase generator. Every whole-converter
       deck takes its wake-up from one include.
     - codes_typical, codes_corners and fast_clock with the first
       conversion as the zero code; row overrange (reset in mid-conversion).
   * - C5
     - At ss, 85 C and 1.08 V the output reached only +/-0.34 V
       differential, the gain fell to 64.2 dB at 0.18 V and the settling
       error was 1.09 mV at 30 ns, because the cascode biases did not follow
       the saturation voltages with temperature. ss_cold is cold and never
       showed it.
     - Serious
     - Cascode biases that track the devices' saturation voltages.
     - Rows settling_slow_hot, dc_gain_slow_hot and dc_gain_full_slow_hot
       (ss_cold at 85 C); ``make crossings`` at ss_hot.
   * - T1
     - Forcing vcmc to vbcm during reset opens the common-mode loop, and 1
       mV between vbcm and the vcmc that the OTA needs moves the output
       common mode by about 0.3 V. Tying the outputs to vcm loads a 200 kohm
       node.
     - Serious
     - Neither is used. The sense capacitors are charged between vcm and
       vbcm while reset is held and reconnected at release (C4).
     - As C4.
   * - T2
     - A DAC control routed beside one summing node adds about 1 fF and
       2.4 mV of residue at each digit change. The settling row takes a
       difference from one run, so it cancels, and LVS sees only
       connectivity.
     - Serious
     - The summing nodes are kept apart from switching lines in the drawn
       stage, whose settling deck also prints the static residue error
       against 2 vin - d Vref. The planted layout fault is such a coupling.
     - Row stage_static_error of signoff/residue_stage.toml and the planted
       layout fault layout_dac_beside_summing, which it catches.
   * - T3
     - The runs that the plan adds (longer current run, seeds at tt,
       sampled trip-point and phase decks) sum to about 36 minutes on 8
       cores.
     - Serious
     - The sampled trip-point rows use a short deck that finds each trip
       point by one bisection (about 15 s a run). The eight codes with
       seeds and the phase timing with seeds run in ``make mismatch``. The
       wake-up is shorter (1 us). The extracted cells are simulated with
       their parallel fingers merged, the stability deck skips gmin
       stepping, and the long runs start first
       (doc/failures/ci-wall-time.md).
     - The wall time of the whole CI run, recorded in the README.
   * - T4
     - The crossings missed fast and cold, where the phase generator's
       delays are shortest.
     - Serious
     - ``make crossings`` runs ff at -40 C and 1.32 V and ss at 85 C and
       1.08 V besides fast and hot at low supply and the passives against
       the transistors.
     - doc/crossings.md.
   * - T5
     - With the model's noise on, a 16-hit histogram has about 0.15 LSB of
       DNL error of its own, and the worst of 1,022 codes reads about 0.5
       LSB.
     - Serious
     - INL, DNL and missing codes come from the model without noise, by a
       noiseless ramp of 17 hits per code; SNDR keeps the noise.
     - Rows inl, dnl and missing_codes (model bench, 10 samples at every
       corner); the measurement's own tests in tests/measure.test.
   * - C6
     - A full-scale step at ss_cold left 0.462 mV at 30 ns on the extracted
       cells. The folding nodes left their rest, the output common mode rose
       about 50 mV, outp came within 0.30 V of the 1.08 V supply, and the
       residue recovered with the common-mode loop.
     - Serious
     - The bias current is flatter over temperature (three quarters of the
       core resistor in rsil), so the OTA keeps its current at -40 C, and
       the vbnc replica sits lower, which gives the NMOS cascodes room in
       the step. Faster boosters and a branch of half the tail were tried
       and made the step slower (doc/failures/ota-settling-headroom-cold.md,
       attempts 4 to 17).
     - Rows settling and settling_slow_hot (extracted ota, cmfb and array),
       stage_settling_error of signoff/residue_stage.toml, and the own row
       cm_departure on the common mode's largest departure within 30 ns.
   * - C7
     - At ff, 85 C, 1.08 V the output reached only +/-0.373 V, and no locked
       corner showed the loss of gain near full swing.
     - Serious
     - The model's INL, DNL and missing codes are own rows there. The
       flatter bias took the reach to +/-0.383 V. The full-swing row stays
       open: there the four saturation voltages of the output stacks add to
       0.682 V, so a 0.4 V swing of each output needs 1.082 V against 1.08 V.
       Raising vbpc at ff gave the PMOS cascode the sources' room and cost
       the gain within 0.2 V (doc/failures/ota-range-fast-hot-low.md).
       With the 112u input pair the output reaches +/-0.4 V there and the
       full-swing gain reads 56.75 dB, a miss listed in signoff/pending;
       the gain within 0.2 V, which ``make crossings`` found 0.48 dB short
       at one mismatch sample, holds with five samples (66.44 dB).
     - Rows inl_fast_hot_low, dnl_fast_hot_low and
       missing_codes_fast_hot_low (model bench); dc_gain_full_fast_hot_low,
       listed in signoff/pending.
   * - C8
     - The 36 MHz stretch row fell from 0.60 LSB on the schematic to 1.57
       LSB on the extracted cells, since the settling tail of C6 reaches the
       codes first at a 27.8 ns phase.
     - Moderate
     - Measured again after the change of C6 in the whole CI run.
     - Row fast_clock (codes bench at 36 MHz), figure in the README.
   * - C9
     - doc/residue_stage.png was older than the floorplan it stood for.
     - Minor
     - The pictures are made by ``make layout-picture`` from the current
       layout, and the README names the commit that drew them.
     - doc/array.png and doc/residue_stage.png.
   * - C10
     - When the array was drawn, its minimum-length switch fault moved into
       the layout script, where ``make extracted`` refuses the drawn array,
       so the project had no circuit fault in a block simulated from its
       schematic besides the bias fault that the model catches.
     - Serious
     - A second circuit fault in the phase generator: the closing delay's
       capacitor on the driving inverter's end of its rppd
       (tests/faults/closing_cap_wrong_node.patch). Every phase then closes
       0.7 to 0.9 ns early, and the non-overlap gap read 0.558, 0.775 and
       0.516 ns at tt, ss_cold and ff_hot against 1.327, 1.699 and 1.225 ns
       unpatched (``signoff sim signoff/adc.toml phases``, schematic phase
       generator, doc/failures/phase_generator-fault-choice.md).
     - Row non_overlap, which catches the fault closing_cap_wrong_node.
   * - C12
     - A whole CI run took 229 CPU minutes on 585548b, about 115 minutes
       of simulation on two cores before the idle time of the longest runs,
       against CI's 120 minutes. The agreement bench ran the eight-code
       transistor run a second time at each corner, and the short decks
       spent most of their time in the wake-up.
     - Serious
     - The codes bench runs the eight-code deck once at each corner and
       the model beside it, and the locked agreement row reads
       codes.difference_lsb. The two settling decks pause the wake-up clock
       between the reset state and the release, the phase deck integrates
       with the trapezoidal rule, and the supply-current deck starts from
       its operating point, each with the old figures within a stated
       tolerance (doc/failures/ci-wall-time.md). The whole runs on 0f4a41d
       and 986d68a took 164 and 132 CPU minutes, and 1,475 s and 1,184 s
       on 8 cores.
     - The CPU and wall time that .ci/run prints, recorded in the README.
   * - C15
     - Drawn stage, ss, 85 C, 1.08 V: 0.772 mV with the CMFB divider
       sharing in phase 2.
     - Serious
     - Sharing only while sampling, output spines apart, input pair 112u.
     - Row stage_settling_slow_hot, two runs an edge apart.
