Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases by hand through the plan and the
specification, and reported only faults they could show. A second reading of
the plan added three more cases (R1 to R3). The table keeps each finding with
its failing case, its severity, what was done and the run or test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One inverter per half-cap with every control resting low puts every B
       plate at VREF, so at +50 LSB both top plates fall and the code is 255
       instead of 178.
     - serious
     - Each half-cap has its own control and flop. A controls rest low and B
       controls rest high, and both controls of one decision change on the
       same edge through the same kind of kit buffer.
     - converter bench (function_typical), step size rows of the settling
       bench
   * - 2
     - With step 7 on the mid tap every locked row passes at typical, while a
       ramp has 64 missing codes. Swapped inputs pass with a slope of -1.
     - serious
     - The settling bench prints every settled step size against 64, 28, 16,
       8, 4, 4, 2, 1, and the converter bench prints the fitted gain with its
       sign. Both are rows of the project's own.
     - rows step1_size to step8_size and gain
   * - 3
     - An A plate falling through an NMOS while a B plate rises through a
       weaker PMOS dips the common mode by 32 to 76 mV between strobes.
     - minor
     - The common mode is measured continuously from the fall of sample to
       the end of the last strobe. Every plate edge runs through an equal
       40 kOhm rhigh, so the rising and falling edges match.
     - cm_excursion row
   * - 4
     - The SNDR terms add to 0.385 LSB rms against 0.384 allowed.
     - minor
     - Every term is an rms effect at the test condition with the worst of
       200 draws (0.25 LSB rms, 46.9 dB).
     - error budget; sndr row (model not built yet)
   * - 5
     - Plates returning to rest before the switch turns on kick the held top
       plate back, and the boosted gate stands 2.05 V above it at fast_hot.
     - minor
     - sample rises on the rising edge of cycle 0 and the plates return to
       rest on its falling edge. The boost ratio stays at or below 0.87 and
       the gate pull-down is cascoded.
     - logic bench (timing checks); switch bench (peak_vgs_v, peak_vgd_v,
       boost ratio)
   * - 6
     - Ron was checked at slow_cold, but the bootstrapped switch is slowest
       hot.
     - minor
     - The switch bench also runs at ss, 1.08 V, 85 C. That run showed
       slow_cold as the highest-Ron point for this design (see the design
       notes).
     - switch bench
   * - 7
     - A comparator designed to an 8.0 mV sigma fails the 40-sample row for
       about half of all seed sets.
     - minor
     - Designed for about 6.5 mV (input pair W L of 0.75 um2 a device).
     - offset row
   * - 8
     - A planted fault judged on a converter row takes 16 minutes and puts CI
       over its 30 minutes.
     - minor
     - Every planted fault is judged on a block row: the circuit fault on
       settling, the logic fault on logic_bench.
     - faults check
   * - 9
     - The leakage term was stated only at 90 % of full scale, where the
       droop is smaller than at -0.5 dBFS.
     - minor
     - The budget states it at both amplitudes. The switch bench then showed
       the plan's leakage figure to be optimistic (see the error budget).
     - error budget; sndr row (model not built yet)
   * - R1
     - A reset during a conversion returns the plates to rest with the switch
       off, so the held top plate can be kicked to 0.04 V while the input
       moves to 0.96 V. After release the boosted gate stands 2.07 V above
       the top plate at fast_hot.
     - serious
     - Reset holds the controller at the start of cycle 2 with sample low and
       the plates at rest. The conversion after release is a dummy that
       brings both top plates to mid-level before sample first rises, and its
       valid is suppressed.
     - logic bench (mid-conversion reset case); converter bench starts from
       reset with the dummy conversion
   * - R2
     - A settling bench that steps each stage in one direction leaves the
       other direction's capacitors and drivers unchecked. Step 7 wired to the
       mid tap for d = 0 gives a 1 LSB step and about 32 missing codes.
     - minor
     - The settling bench steps every stage with d = 1 and with d = 0 and
       prints all 16 errors and sizes, each held to its limit. The model,
       not built yet, is to take separate sizes for the two directions.
     - settling row; rows step1_size to step8_size
   * - R3
     - Only the settling row is assigned to the extracted array, so an
       asymmetric routing capacitance of 15 fF on one side passes every row.
     - minor
     - Not built yet. From the release with the drawn array, the converter
       bench and the model's block runs are to use the extracted array at
       every corner.
     - listed on the pending list

Changes after the review
------------------------

The comparator gained a continuously biased preamplifier in front of its
StrongARM latch, because the latch's input pair on the top plates moved the
common mode by up to 68 mV (see the design notes). This changes the
comparator's architecture and its power budget (about 0.9 uW more at
typical). The change has not had an independent review. It was checked by
the converter bench at the three corners, the 40-sample offset bench, the
noise estimate and an overdrive-recovery run by hand (0.5 LSB after 300 mV of
the other sign, correct at every corner).
