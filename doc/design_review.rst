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
     - Reset holds sample low and the plates at rest. Until the fourth
       release the conversion after release was a dummy that brought both
       top plates to mid-level. The fourth release dropped it (finding 19),
       because the switch now takes any plate level from VSS to VDDA when
       sampling starts (finding 16).
     - logic bench (mid-conversion reset case); switch bench cases with the
       plate at the other rail; sleep bench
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
     - The converter, settling and held-plate benches simulate the extracted
       array at every corner. The array's own configuration reads each top
       plate's extracted capacitance to ground and to every bottom-plate
       line, and holds the P-to-N differences to 1 fF and 0.1 fF. The model's
       block runs come with the model.
     - rows plate_ground_balance, plate_line_balance and halfcap_share; the
       reader's test of the 15 fF case

Changes after the review
------------------------

The comparator gained a continuously biased preamplifier in front of its
StrongARM latch, because the latch's input pair on the top plates moved the
common mode by up to 68 mV (see the design notes). This changes the
comparator's architecture and its power budget (about 0.9 uW more at
typical). It was checked by the converter bench at the three corners, the
40-sample offset bench, the noise estimate and an overdrive-recovery run by
hand (0.5 LSB after 300 mV of the other sign, correct at every corner), and
the review of the built converter below read it.

Review of the built converter
-----------------------------

The first release had one more review, of the comparator with its new
preamplifier and of the converter as built. It ran short simulations of the
comparator alone and the converter on inputs kept out of the project. It
found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The preamplifier pair's gate-drain charge at the sampling instant
       differs from the one at balance, and bends the transfer into an S of
       about +/-0.14 LSB.
     - minor
     - The held-plate bench showed +/-0.13 to 0.17 LSB. Cross-coupled dummies
       only halved it. A PMOS shorts the preamplifier outputs while sample is
       high, and the bend is now at most 0.018 LSB. The error budget carries
       the term.
     - held_plate bench, row held_plate_bend
   * - 11
     - The common-mode excursion of 7.7 to 11.5 mV is set by glitches at
       clock edges, not by the comparator's kick on held plates.
     - minor
     - Confirmed in the converter bench's own record, and the kick figures in
       the design notes corrected. The sampling edge sets most of the
       excursion. The series switch's turn-off order took about 4 mV off it.
     - cm_excursion row; design notes
   * - 12
     - Each preamplifier load is about 1.36 MOhm in the kit's model, not
       1.24 MOhm.
     - minor
     - The comments beside the loads and the bias give the kit's values.
     - none needed (comments)
   * - 13
     - Hold droop of the sampling switch is 1.1 LSB at fast_hot with the
       plate at one rail and the input at the other.
     - open risk
     - Two more attempts, the third a series pair in an isolated well with
       its middle node on the divider's mid tap: 0.73 LSB. It is out of reach
       by analysis and stays on the pending list. The mid-level case, where
       the plate spends most of a conversion, is 0.0015 LSB.
     - rows switch_droop (out of reach) and switch_droop_mid

Review of the series switch
---------------------------

The sampling switch changed its topology in the second release, so it had
one more review, which read only the specification, the plan and the change,
and ran the switch bench, the converter at slow_cold and fast_hot, and a deck
of its own with both switches on the mid tap at 13 points of process, supply
and temperature.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - At ss, 1.32 V, -40 C the gate pull-down's cascode sees 1.661 V
       drain-source for about 8.5 ps as sampling ends, over the project's
       1.65 V goal, because the stacked pull-down falls while the gate still
       stands at 2.08 V. No locked corner pairs slow devices with the high
       supply.
     - serious
     - The upper pull-down device now waits for the late bottom-plate
       complement. The peak is 1.527 V there, and Ron, flatness and boost
       ratio barely move.
     - switch bench at slow_cold with VDDA at 1.32 V; crossing
       slow_cold_high of make crossed
   * - S2
     - The switch bench's comment said the other switch cancels the charge
       on the mid tap. Both middle nodes join the tap with charge of the same
       sign, and VR1 and VR3 dip 41 mV at slow_cold, back within 0.3 mV
       before the first strobe.
     - minor
     - The comment now says so. No row fails.
     - settling and converter benches, which hold the whole core
   * - S3
     - The plan still says the divider's mid tap is unused and describes the
       switch as one NMOS with its bulk at VSS.
     - minor
     - The plan is not the project's to edit. The README's block diagram and
       the design notes describe the switch as built.
     - README

Review of the equalized comparator
----------------------------------

The preamplifier's output equalizer added a port and devices to the
comparator, so it had one more review, which read only the specification,
the plan and the change. It ran the held-plate bench with the first
release's comparator and with the new one, the offset and noise benches, the
converter at slow_cold and fast_hot, and decks of its own that time the
equalizer against both switches at four corners. It could not break the
change and found one minor fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The equalizer opened 40 to 620 ps before the low-side sampling switch
       at every corner, against its comment. Opening early costs about
       0.01 LSB of bend a nanosecond at fast_hot, opening late costs nothing,
       so the margin lay on the wrong side.
     - minor
     - A 4 um long pull-up with a 2 x 2 um cap_cmim on its gate opens the
       equalizer 4.9 to 5.7 ns after the switches at the three corners, far
       inside the 416 ns before the first strobe. The bend stays at most
       0.018 LSB.
     - row held_plate_bend, which a 3.5 ns early opening would fail at
       fast_hot

Review of the third release and of the power-down plan
------------------------------------------------------

After the third release one review read the built design and ran short
block benches and decks of its own at typ, slow_cold (also with VDDA at
1.32 V) and fast_hot, and a second review worked the plan for power-down,
lower static power and a safe input by hand. Findings 14 to 16 come from
the first, 17 to 21 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - The same bottom-plate move gives a 0.6 to 0.9 % smaller top-plate
       difference moving away from balance than toward it. The settling
       bench, which fed the model's steps, samples mid-scale and steps
       outward, so the model's gain sat 0.66 to 0.90 % high and agreement
       held at 1 LSB only by where the codes rounded.
     - serious (model rows)
     - The model takes its steps from the settling deck run on the
       conversion's path, sampled 0.85 V apart and stepped toward balance,
       with step 1 taken from the level that the switches held. The settling
       bench keeps the settling rows.
     - agreement row and the agreement count (exact_codes, a stretch row of
       seven of eight) of the converter at every corner
   * - 15
     - The 3.4 mV "loss" before the first strobe was recorded as a loss of
       charge. It is the comparator's input capacitance changing once the
       equalizer opens, and it returns at balance.
     - minor
     - The design notes and the error budget say so, and the model's path
       run starts step 1 from the held level.
     - design notes ("Model gain against the transistors", "Steps on the
       conversion's path"); agreement row
   * - 16
     - With the input at 1.32 V at ss, 1.32 V, -40 C the gate pull-down's
       cascode sees 1.79 V, over the project's 1.65 V goal. No bench drove
       the input past 0.96 V.
     - serious
     - A minimum NMOS gated by the boosted node lifts the cascode's source
       to VDDA while sampling, in a p-well of its own. The switch bench
       drives the input at VSS and VDDA and onto a plate held at the other
       rail, and lists gate-to-bulk with the inversion argument. The
       datasheet states the absolute input range.
     - switch bench stress rows at every corner, and signoff/switch_stress.toml
       at ss, 1.32 V, -40 C (peak 1.393 V drain-source); row
       switch_stress_gate_bulk
   * - 17
     - At a quarter of its current with its gain kept, the preamplifier's
       pole reaches 345 to 500 ns and a 4 LSB step at comparison 7 still
       shows +0.74 LSB; with its loads kept, the latch's offset gives 9.9 mV.
     - serious
     - The loads stay at 1.36 MOhm, the tail drops to 0.22 uA (gain 4.1,
       pole 30 ns at typ, 44 ns at slow_cold), and both latch NMOS pairs are
       four times larger. The preamplifier and its bias draw 0.37 uW.
     - row preamp_memory at every corner (benches/preamp_memory.sp); offset,
       comparator_noise and held_plate_bend rows
   * - 18
     - A reset during a long sleep returns the plates to rest after they
       have leaked, and lifts a top plate to about 1.77 V.
     - serious
     - Every path into sleep leaves the plates at rest. With start low on
       the edge that raises valid, the plates rest on that edge, while the
       switches are off, and each top plate goes back to its own sample.
     - logic bench (plates at rest whenever sleep is high); planted case
       sleep_plates; sleep bench at every corner (rows sleep_stress,
       sleep_codes)
   * - 19
     - With the dummy conversion kept and the core asleep after reset, the
       first start runs the dummy: busy rises and valid never does.
     - serious
     - The dummy conversion is gone. The first conversion after reset is a
       real one.
     - logic bench (reset, one start: busy falls and valid rises once with
       the right code); sleep bench, whose first conversion follows reset
   * - 20
     - The bias settles with a time constant near 0.6 us at typ and 0.9 us
       at slow_cold, so its current is still 7 to 19 % low at the first
       strobe after wake-up.
     - minor
     - The requirement is the code. The wake-up bench compares the first
       code after a sleep with the back-to-back code of the same input,
       near full scale and near mid-scale.
     - row wakeup_code at every corner
   * - 21
     - The plan's first power table (0.9 uW with a 0.1 uW comparator)
       disagrees with its release-4 table (1.53 uW today).
     - minor
     - The plan is not the project's to edit. The datasheet and the README
       give the power as measured, with its run.
     - converter power rows; datasheet

Reviews of the fourth release's changes
---------------------------------------

Three changes of topology had one review each, by a reviewer who read only
the specification, the plan and the change, and ran short benches and decks
of its own: the comparator and divider at lower current with a sleep
cut-off, the sampling switch made safe for any input and plate level, and the
controller's triggered conversions. Findings P1 to P5 come from the first,
S4 to S7 from the second and L1 to L3 from the third.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The first conversion after a long sleep moved the common mode 17.2 mV
       at slow_cold, over the 15 mV row. The divider's two 0.49 pF tap
       reservoirs to VSS discharged in sleep and recharged through the
       8.8 MOhm string during the conversion, and the step 7 and 8 plates
       resting on the taps lifted both top plates.
     - serious
     - One 0.24 pF cap_cmim between the 3/4 and 1/4 taps holds the step 7
       kick, which is differential, and leaves the taps' common mode to the
       string, which wakes within the sampling phase.
     - cm_excursion row (the converter's first conversion follows reset, a
       wake-up); settling row
   * - P2
     - The settling bench reads a step's final value 803 ns after the step,
       inside the divider's recovery, so the step 7 error reads low.
     - minor
     - Not changed. The row holds with less margin than the bench shows,
       and the converter's codes carry the real case.
     - settling row; converter rows
   * - P3
     - The bias string's comment gave 3.3 MOhm a bar; each is 2.7 MOhm.
     - minor
     - Comment corrected.
     - none needed
   * - P4
     - The added area was not reported.
     - minor
     - The datasheet gives the rhigh length and cap_cmim area added.
     - datasheet
   * - P5
     - The core draws 1.32 nW asleep at typical, over the 1 nW goal.
     - minor
     - The sleep_draw row stays on the pending list with its attempts (design
       notes, "Sleep draw").
     - sleep_draw row (pending)
   * - S4
     - With the input at VDDA onto a plate already at VDDA, the floating
       middle node of the switch rises to 1.70 V at ss, 1.32 V, -40 C, and
       the mid-level tie sees 1.70 V gate-drain.
     - serious
     - A minimum NMOS cascode with its gate on VDDA between the middle node
       and the tie: 0.98 V on the tie, 1.43 V at most on the cascode. The
       switch bench converts VDDA onto a plate at VDDA and VDDA less 0.1 V
       onto it.
     - switch bench stress rows at every corner and in
       signoff/switch_stress.toml
   * - S5
     - A plate held at mid-level droops 0.67 LSB at fast_hot while the input
       stands at VDDA, through the PMOS helper.
     - minor
     - Kept: a stack of two only halves it, and a longer helper raises Ron at
       the top of the range. The datasheet states it.
     - switch bench figure droop_mid_vdda_lsb; datasheet
   * - S6
     - The gate-bulk "not inverted" figure had 68 mV of visible margin over
       its 0.8 V criterion at slow_cold.
     - minor
     - The bench prints the smallest gate drive while gate-bulk is over
       1.65 V, held at 0.8 V or more, against an extrapolated threshold of
       0.787 V.
     - row switch_gate_inversion
   * - S7
     - Three comments gave figures that the runs no longer show.
     - minor
     - Comments corrected.
     - none needed
   * - L1
     - A reset in the first half of cycle 0 during back-to-back conversions
       returned the plates to rest as the switches opened, with the plates
       still at the previous code, which put a top plate at 1.77 V in the
       model. The third release had the same fault.
     - serious
     - The plates return to rest on every edge that raises valid, with the
       switches off, so they are at rest whenever sample is high.
     - logic bench (controls at rest while sampling, a reset 200 ns into
       cycle 0 after code 255)
   * - L2
     - A start seen only on the edge that raises valid keeps the core awake
       one more cycle with no conversion.
     - minor
     - Documented in the datasheet's timing.
     - logic bench
   * - L3
     - A reset in the low half of a strobe cycle raises sleep while the
       clock gate still holds the strobe high until the next rising edge.
     - minor
     - Documented. The decision is dropped, and the latch has long settled.
     - logic bench (reset cases)

After these reviews the sleep bench found the comparator's latch input pair,
made four times larger in the power change, kicking the preamplifier's
outputs 0.65 V above VDDA at the end of each strobe (design notes, "Latch
kick on the preamplifier outputs"). The latch input pair went back to its
former size and each output gained about 10 fF of cap_cmim. That change was
not reviewed again; the offset, noise, preamplifier memory, held-plate and
converter rows cover it.
