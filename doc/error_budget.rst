Error budget
============

An ideal 8-bit converter gives 49.4 dB at -0.5 dBFS. The 45 dB row of the
specification leaves 0.38 LSB rms for every other error together, and the
48 dB stretch row leaves 0.18 LSB rms. Each term below is its rms effect at
the SNDR test condition (-0.5 dBFS, 49 kHz, worst of 200 mismatch draws), with
a peak bound beside it where a row judges peaks. One LSB is 7.15 mV
differential by design.

Terms
-----

The column "this release" gives what the second release's runs show, on the
schematic of every block with the CDAC array extracted where it takes part.
The sndr row itself needs the real-number model, which is not built yet, so
no term has been checked against the 45 dB row.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 30 24

   * - Term
     - Planned rms
     - Peak bound
     - This release
     - Rows that hold it
   * - kT/C noise, 2kT/Ctop at 85 C
     - 0.03 LSB
     -
     - 0.021 LSB, calculated from Ctop of 442 fF (not simulated)
     - sndr
   * - cap_cmim mismatch, worst of 200 draws
     - 0.12 LSB
     -
     - not taken over 200 draws yet. Over 10 fixed-seed samples of the
       settling bench at typical, step 1 lies within 63.87 to 64.25 LSB and
       every other step within 0.13 LSB of its weight (rows
       stepK_size_mismatch)
     - sndr, linearity
   * - comparator noise
     - 0.10 LSB
     -
     - 0.024 to 0.035 LSB (172 to 247 uV), an estimate from .noise on the
       preamplifier, bench comparator_noise at the three corners
     - sndr, comparator_noise
   * - sampling distortion and hold leakage
     - 0.17 LSB
     - 0.25 LSB at 90 % of full scale, fast_hot
     - Ron 1.4 to 2.4 kOhm and flat within 11.4 % (switch bench), so
       tracking distortion is below 0.02 LSB. Hold droop is 0.0015 LSB with
       the plate at mid-level and 0.73 LSB at fast_hot with the plate held
       at one rail for the whole hold, which is out of reach (see below)
     - sndr, linearity, switch_droop, switch_droop_mid
   * - held-plate bend of the comparator
     - none planned
     - 0.05 LSB
     - 0.018 LSB peak at fast_hot (held_plate bench), about 0.008 LSB rms on
       a -0.5 dBFS sine, from the 17 points of that bench by interpolation.
       It was 0.17 LSB peak and 0.066 LSB rms before the preamplifier's
       outputs were equalized while sampling
     - held_plate_bend, sndr
   * - settling
     - 0.10 LSB
     - 0.25 LSB at the strobe
     - 0.019 LSB worst (fast_hot), settling bench on the extracted array,
       all 16 steps; 0.001 LSB over 10 mismatch samples at typical
     - sndr, settling, settling_mismatch
   * - divider loading
     - 0.03 LSB
     - 0.05 LSB on the fractional steps
     - steps 7 and 8 within 0.04 LSB of 2 and 1 at every corner (settling
       bench). The switches' middle nodes now hang on the divider's mid
       tap, which dips VR1 and VR3 by up to 41 mV as sampling ends and
       recovers within 0.3 mV before the first strobe
     - sndr, settling, step7_size, step8_size
   * - total
     - 0.25 LSB (46.9 dB)
     -
     - not closed: the mismatch over 200 draws and the leakage at
       -0.5 dBFS need the model
     - sndr
   * - comparator offset
     - static
     - 6.5 mV sigma designed, 8 mV row
     - 5.03 mV sigma over 40 samples at typical (offset bench)
     - offset, agreement
   * - common-mode excursion
     -
     - 15 mV, offset change within 0.1 LSB
     - 6.77 to 9.71 mV, continuous from the fall of sample to the last
       strobe (converter bench, three corners), set mostly by the sampling
       edge
     - cm_excursion

Linearity
---------

The linearity row adds peaks: quantization 0.5 LSB, leakage 0.25 LSB,
settling 0.25 LSB, divider 0.05 LSB and common mode 0.1 LSB, so 1.15 LSB
against 1.5 LSB. The converter runs of this release give at most 0.58 LSB
of distance from the best-fit line (at typical), and at most 0.46 LSB on two
mismatch samples at typical.

Hold leakage
------------

The plan took 0.23 LSB of droop per micron of switch width at fast_hot. The
kit's low-voltage NMOS leaks near 0.5 nA/um at ff and 85 C with its gate at
VSS, about six times that. The switch is now a series pair whose middle
node sits on the divider's mid tap during the hold, so the device next to
the plate sees only the plate's distance from mid-level. In a conversion the
plates move toward mid-level within the first steps, and the droop there is
0.0015 LSB at fast_hot. A plate held at one rail for the whole hold still
droops 0.73 LSB, because the inner device can't be narrower than 0.5 um
without losing the Ron row at slow_cold. The model will take the droop from
the block runs, so the sndr row will judge it at the -0.5 dBFS amplitude.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Planned
     - This release
   * - divider
     - 0.5 uW
     - 0.45 uW (2.2 MOhm string, calculated from the typical run)
   * - comparator
     - 0.1 uW
     - 0.07 uW for the latch (offset bench, run before the preamplifier was
       added), plus about 0.88 uW for the
       preamplifier and its bias
   * - bootstrap
     - 0.1 uW
     - included in the total below
   * - CDAC charge from VREF
     - 0.1 uW
     - included in the total below
   * - total (VDDA and VREF)
     - 0.9 uW
     - 1.53 uW at typical over eight whole conversions (converter bench,
       extracted array), under the 2 uW stretch row. It was 1.42 uW in the
       first release
