Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements alone, by working concrete cases through it at the worst corner. Each fault below was shown with a failing case and the plan was changed. No limit was eased. The status column says what exists in the project today. Its figures come from one whole sign-off, .ci/run on a clean clone of commit acbfa04, with the amplifier extracted from its layout and the other cells from their schematics, at the worst corner of each row. The statuses of S4, D5, D6, P1 and P2 give the later run of commit 22d36c3, in which clockgen is the routed netlist of its OpenROAD flow, the model is built and the stage benches simulate the extracted amplifier with its fingers merged. The statuses of R2 and E3 give the clean-clone run of commit d9e8677, with the amplifier extracted, whose rows also cover ss_hot_bcs and fast devices at 105 C. The status of D7 gives the crossings run that it names.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At ss_cold with vin = +0.2 V two latches fire on the 0.7 V tap. Behind about 1.9 kΩ and 0.1 pF the tap dips by tens of millivolts and the trip point moves 15 to 50 mV toward zero, which a sigma figure cannot see.
     - high
     - At least 2 pF of cap_cmim on every ladder tap. The residual kickback is booked in the redundancy budget.
     - comparator bench with three comparators on one ladder, driven through 100 Ω, the bootstrap switches and Cs. The project row comparator_threshold holds the +Vref/2 trip point within ±5 mV without mismatch at every corner. The stage sweep through ±Vref/2 at ss_cold is not built.
     - built; +1.06 to +1.81 mV, worst at ff_cold, met; the stage sweep at ss_cold places every code transition within 0.52 mV of the comparator bench's trip point (crossings run, before the comparator's last change)
   * - R2
     - With the kit's PMOS noise coefficient of 1.85 and fold sinks at gm/Id of 8 to 10, Cc = 1.5 pF gives 121 to 128 µV from the amplifier and 154 to 162 µV in total at 105 C.
     - high
     - Cc of about 3 pF per side with gm1 scaled to keep the GBW. The power budget rises to 2.8 mW at 20 MS/s.
     - noise bench printing each device's share at every corner, ss_hot_bcs (105 C, ss, cap bcs) among them.
     - built; 147.1 µV at ss_cold and 146.5 µV at ss_hot, 20 MS/s, met; 161.9 µV at ss_hot_bcs and 159.6 µV with fast devices at 105 C, open (signoff/pending)
   * - R3
     - Clearing Cf in phi1e puts the summing node at 0.427 V in phi2 and takes 78 to 88 mV of tail headroom at ss_cold.
     - medium
     - Cf stores VCM - VCMI in phi1e (summing plate at VCMI, output plate at VCM).
     - stage bench prints the summing-node common mode at the end of phi2 against VCMI and the tail's source-drain voltage. The project row summing_common_mode holds the first within ±10 mV at ss_cold and ss_hot.
     - built; -7.98 mV at ss_cold and -5.34 mV at ss_hot, met
   * - R4
     - Holding the residue on the edge that opens the DAC switches captures their charge injection, about 1 mV at the input.
     - medium
     - phi2e falls at 7T and is the next stage's sampling instant, while the stage's own switches stay closed to 7.5T.
     - stage bench loads the outputs with a real bottom-plate sampler on phi2 and phi2e and reads the residue from its held value. The project row held_residue compares the held value of codes 0 and 3 with the output 1 ns before phi2e at tt and ss_hot.
     - built; 5.71 µV at tt and 3.21 µV at ss_hot, met
   * - R5
     - Tails fired 0.1 ns before the top plates open freeze about 9 mV of kickback into Cs, nonlinear in vin.
     - medium
     - The strobe is made inside dac_switches from the top-plate switches' own gate net.
     - the project row strobe_after_top_plates holds the interval from the top-plate gate falling through VCMI + 0.3 V to the strobe at 50% above zero at every corner.
     - built; at least 137 ps
   * - R6
     - In phi2 the summing nodes and the CMFB control node see only capacitors, gates and off switches, so an .ac about a leakage-set operating point can cut off the input pair.
     - medium
     - The loop bench runs the amplify phase in transient, holds the floating nodes at those values through bench-only 1 GΩ paths, then runs .ac.
     - the project row loop_operating_point holds the loop bench's operating point within 5 mV of the transient at every corner and both rates.
     - built; 9.32 mV at ss_hot and 9.03 mV at ss_cold at 20 MS/s, listed in signoff/pending
   * - R7
     - The plan's stage figure names differed from the locked ones, so six rows would have found no figure.
     - medium
     - The benches print the locked names.
     - every signoff run prints a value or a reason for each row.
     - built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A -0.3 V residue followed by +0.3 V. With only the outputs shorted in phi1e the Miller capacitors keep the old residue, so amplification starts from almost a 0.6 V step and leaves about 0.2 mV after 18.8 ns.
     - high
     - The first-stage outputs are also shorted while phi2 is low.
     - settling bench measures a +0.298 V residue after a -0.298 V one and the reverse, with the thresholds moved ±50 mV by the bench so that those residues occur.
     - built; worst 11.2 µV at ss_hot (6.1 µV at ss_cold), met
   * - S2
     - Between 2T and 3T the amplifier runs open loop while the bottom plates still follow a moving input, and can integrate 0.3 to 0.4 V away from the residue.
     - high
     - The first-stage short holds until phi2 closes the loop.
     - settling bench samples a full-scale 10 MHz tone at its zero crossing in a stretched amplify phase.
     - built; tone case at most 11.2 µV
   * - S3
     - Corner runs without mismatch fit lines only over about ±0.2 V, while a comparator 42 mV off stretches a segment to 0.284 V, where a cubic error is about three times larger.
     - medium
     - Deviation runs with the thresholds moved +50 and -50 mV at every corner and both rates, with levels that take the residue to ±0.3 V.
     - a skewed stage bench on mobshift_core with bench-driven thresholds.
     - built as the alternate skews of P5, at ss_hot and ss_cold
   * - S4
     - Only one common-mode margin is reported, but the output SC-CMFB and the first-stage common-mode loop are separate loops.
     - medium
     - Each common-mode loop is broken in turn with the other closed, and the smaller margin is reported as loop.cm_phase_margin_deg.
     - loop bench.
     - built; smallest margin 79.9° at ff_cold and 20 MS/s. The 84.2° of the first run came from a loop opened in the wrong place, because the bench moved the gate of an extracted diode finger whose gate net was its source

Review of the first cut
-----------------------

The first transistor-level cut was read as netlists and run again at the slow corners, with knock-out runs that replaced one suspect at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The SC-CMFB transmission gates of 0.5 and 1.0 um pass 0.45 to 0.65 V with up to 275 kΩ at ss_cold, so the sensing capacitors are never refreshed and the output common mode drifts through the amplify phase. This was the settling error of 439 µV at ss_cold.
     - high
     - Every switch sized from its worst on-resistance at ss_cold and ss_hot and the time its phase gives it. The SC-CMFB gates are 16/32 um, the control node is tied to its bias in phi1e, and every phase line is buffered for its load.
     - switches bench with the project row switch_time_constants, the project row output_common_mode, and settling_error.
     - fixed; switches bench 0.0961 at ss_cold at worst, settling error at most 11.2 µV; the output common mode misses at ss_cold (-22.3 mV), listed in signoff/pending
   * - D2
     - The bench's next-stage sampler resets its top plates to 0.6 V through transmission gates that barely conduct at ss_cold, so the held residue is up to 44 mV off.
     - high
     - The sampler tracks through the stage's own bootstrap_switch cell and resets its top plates to 0.35 V through NMOS switches.
     - held_residue at tt and ss_hot, conversion and residue_deviation at ss_cold.
     - fixed; conversion error at most 0.58 mV and deviation at most 16.1 µV at every corner, held residue at most 5.7 µV
   * - D3
     - The summing-node common mode and tail headroom were taken over every conversion, so the first conversion after reset set the worst value.
     - medium
     - Every stage figure comes from the measured conversions only.
     - a test of the stage post script that puts the worst value of every figure in the warm-up conversion.
     - fixed; the test passes in CI
   * - D4
     - After reset the top plates first connect to VCMI and pull it away, and it relaxes with 38.5 ns, so the first measured conversions see a moving common mode.
     - medium
     - clockgen holds phi1 and phi1e high during reset. VCMI's replica is to settle within one conversion.
     - startup at every corner; the stage bench's single warm-up conversion.
     - fixed; VCMI's replica runs at 12 times the current and settles within the warm-up conversion, and startup needs at most 2 conversions at every corner
   * - D5
     - The first cut's CI spent 411 CPU-minutes, about 3.5 hours on a 2-core machine.
     - high
     - Every bench is sized by conversions: the stage bench runs a 4-cycle reset, one warm-up and 16 measured conversions.
     - .ci/run prints its CPU time, and the README gives the CPU of each bench.
     - fixed; 183.9 CPU-minutes for the whole of .ci/run on 8 cores, within the 220 of the plan (368.0 at cafd246), after the extracted amplifier's fingers were merged, clockgen's clock tree was left out and the stage-family benches moved to KLU; the README gives the CPU of each bench
   * - D6
     - Two of the five mismatch samples of the stage stopped with "timestep too small".
     - medium
     - Every inner node carries its estimated wire load, the clockgen nets included.
     - residue_deviation_mismatch with 5 samples.
     - fixed; all 5 samples finish, deviation at most 7.4 µV; clockgen's nets now carry their routed capacitance from the flow, and a 1e15 ohm shunt on every node keeps the isolated well's diode from stopping a sample
   * - D7
     - The bootstrap switch's discharge cascode sees about 2.0 V from drain to bulk at ff, 1.32 V and -40 C, and the sampling switches and boost devices as much from gate to bulk while their channel is formed.
     - medium
     - The discharge cascode sits in an isolated p-well (the kit's isolbox) with its bulk on its own source, which the precharge device parks at VDD while the switch tracks. The datasheet gives the reason for the gate-to-bulk voltage of the conducting devices.
     - the crossings run's terminal scan at ff_cold and 1.32 V.
     - fixed; no pair of the cascode's terminals exceeds 1.36 V. The sampling switches, Minput and Mfollow see 2.0 V gate to bulk only while their channel is formed, and nothing else exceeds 1.6 V (terminal scan of crossings/crossings.toml at ff_cold, schematics with the amplifier extracted)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - The CI budget of the revised plan summed to more than its own total and left out the model's planted fault.
     - high
     - The table counts reset, warm-up and every fault at 25 CPU-seconds a conversion and sums to 220 CPU-minutes.
     - .ci/run prints its CPU time; the README's table of CPU per bench.
     - fixed; .ci/run printed 183.9 CPU-minutes, within the 220 of the plan, with the model bench at 6 minutes and its fault at four corners
   * - P2
     - A line through a segment's ends and middle fits a cubic exactly, so three levels a code cannot see a cubic term.
     - high
     - Four levels a code, at the segment's ends and thirds, in the stage bench and in the model's own transistor run.
     - a test of the stage post script with a known cubic at the bench's levels; model_agreement.
     - built; the stage post script and the model bench use the same 16 levels, a test with a known cubic passes in CI, and model_agreement is at most 15.95 µV (ss_cold)
   * - P3
     - Benches that read device parameters inside the amplifier fail once the amplifier is extracted, because extraction renumbers devices.
     - high
     - Inner nets that a bench reads or holds are labelled on metal, and no bench that can run on the drawn amplifier reads a device parameter.
     - the whole sign-off with the amplifier's layout key set.
     - fixed; every bench of the whole sign-off ran on the extracted amplifier
   * - P4
     - Reset held phi2 low, so the SC-CMFB control node floated on its sensing capacitors and converged only over several amplify phases.
     - medium
     - In phi1e the control node is tied to its bias while the outputs sit at VCM.
     - startup at every corner with 12 conversions; output_common_mode.
     - fixed; startup at most 2 conversions; output_common_mode open at ss_cold
   * - P5
     - Moving all thresholds the same way never takes an inner code's residue to ±0.3 V over its whole segment.
     - medium
     - Alternate skews of (-50, +50, -50) mV and (+50, -50, +50) mV, each widening one inner code and stretching one outer code.
     - settling.skewed_deviation_uv at ss_hot and ss_cold, the project row skewed_deviation.
     - built; 19.5 µV at ss_cold and 8.2 µV at ss_hot

Review of the whole range
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E3
     - Fast devices at 105 C: 52 deg at 5 MS/s, noise 160 µV.
     - medium
     - 1.3 kΩ nulling resistor at 5 MS/s, 80 um rate switch.
     - rows phase_margin_fast_hot_low and _high, input_noise_fast_hot_low and _high.
     - margin met (58.8 deg); noise open (159.6 µV)
