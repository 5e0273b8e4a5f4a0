Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements alone, by working concrete cases through it at the worst corner. Each fault below was shown with a failing case and the plan was changed. No limit was eased. The status column says what exists in the project today. Its figures come from the whole sign-off run of signoff/mobshift.toml on schematic netlists, at the worst corner of each row.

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
     - built; 5.56 mV at ff_cold, listed in signoff/pending with the stage sweep
   * - R2
     - With the kit's PMOS noise coefficient of 1.85 and fold sinks at gm/Id of 8 to 10, Cc = 1.5 pF gives 121 to 128 µV from the amplifier and 154 to 162 µV in total at 105 C.
     - high
     - Cc of about 3 pF per side with gm1 scaled to keep the GBW. The power budget rises to 2.8 mW at 20 MS/s.
     - noise bench printing each device's share at every corner. The 105 C, ss, cap bcs crossing is not run.
     - built; 146.8 µV at ss_hot, the crossing open
   * - R3
     - Clearing Cf in phi1e puts the summing node at 0.427 V in phi2 and takes 78 to 88 mV of tail headroom at ss_cold.
     - medium
     - Cf stores VCM - VCMI in phi1e (summing plate at VCMI, output plate at VCM).
     - stage bench prints the summing-node common mode at the end of phi2 against VCMI and the tail's source-drain voltage. The project row summing_common_mode holds the first within ±10 mV at ss_cold and ss_hot.
     - built; 58 and 66 mV, listed in signoff/pending
   * - R4
     - Holding the residue on the edge that opens the DAC switches captures their charge injection, about 1 mV at the input.
     - medium
     - phi2e falls at 7T and is the next stage's sampling instant, while the stage's own switches stay closed to 7.5T.
     - stage bench loads the outputs with a real bottom-plate sampler on phi2 and phi2e and reads the residue from its held value. The project row held_residue compares the held value of codes 0 and 3 with the output 1 ns before phi2e at tt and ss_hot.
     - built; 58 µV at tt, 183 µV at ss_hot, listed in signoff/pending
   * - R5
     - Tails fired 0.1 ns before the top plates open freeze about 9 mV of kickback into Cs, nonlinear in vin.
     - medium
     - The strobe is made inside dac_switches from the top-plate switches' own gate net.
     - the project row strobe_after_top_plates holds the interval from the top-plate gate falling through VCMI + 0.3 V to the strobe at 50% above zero at every corner.
     - built; at least 141 ps
   * - R6
     - In phi2 the summing nodes and the CMFB control node see only capacitors, gates and off switches, so an .ac about a leakage-set operating point can cut off the input pair.
     - medium
     - The loop bench runs the amplify phase in transient, holds the floating nodes at those values through bench-only 1 GΩ paths, then runs .ac.
     - the project row loop_operating_point holds the loop bench's operating point within 5 mV of the transient at every corner and both rates.
     - built; at most 0.57 mV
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
     - built; met at tt, ss_hot and ff_cold, 439 µV at ss_cold listed
   * - S2
     - Between 2T and 3T the amplifier runs open loop while the bottom plates still follow a moving input, and can integrate 0.3 to 0.4 V away from the residue.
     - high
     - The first-stage short holds until phi2 closes the loop.
     - settling bench samples a full-scale 10 MHz tone at its zero crossing in a stretched amplify phase.
     - built; at most 116 µV
   * - S3
     - Corner runs without mismatch fit lines only over about ±0.2 V, while a comparator 42 mV off stretches a segment to 0.284 V, where a cubic error is about three times larger.
     - medium
     - Deviation runs with the thresholds moved +50 and -50 mV at every corner and both rates, with levels that take the residue to ±0.3 V.
     - a skewed stage bench on mobshift_core with bench-driven thresholds.
     - not built, listed in signoff/pending
   * - S4
     - Only one common-mode margin is reported, but the output SC-CMFB and the first-stage common-mode loop are separate loops.
     - medium
     - Each common-mode loop is broken in turn with the other closed, and the smaller margin is reported as loop.cm_phase_margin_deg.
     - loop bench.
     - built; smallest margin 75°
