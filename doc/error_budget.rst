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

The column "this release" gives what the first release's runs show. The
sndr row itself needs the real-number model, which is not built yet, so no
term has been checked against the 45 dB row.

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
     - not run: the settling bench runs without mismatch, and the model's
       draws come with the model
     - sndr, linearity
   * - comparator noise
     - 0.10 LSB
     -
     - 0.024 to 0.035 LSB (174 to 249 uV), an estimate from .noise on the
       preamplifier, bench comparator_noise at the three corners
     - sndr, comparator_noise
   * - sampling distortion and hold leakage
     - 0.17 LSB
     - 0.25 LSB at 90 % of full scale, fast_hot
     - Ron 1.0 to 2.9 kOhm (switch bench), so tracking distortion is below
       0.02 LSB. Hold droop with an input at the other rail is 1.1 LSB at
       fast_hot (switch bench), four times the peak bound; the converter's
       fit error at fast_hot is still 0.47 LSB
     - sndr, linearity, switch_droop
   * - settling
     - 0.10 LSB
     - 0.25 LSB at the strobe
     - 0.035 LSB worst (fast_hot), settling bench, all 16 steps
     - sndr, settling
   * - divider loading
     - 0.03 LSB
     - 0.05 LSB on the fractional steps
     - steps 7 and 8 within 0.08 LSB of 2 and 1 at every corner (settling
       bench); at fast_hot most of that is hold leakage, not the divider
     - sndr, settling, step7_size, step8_size
   * - total
     - 0.25 LSB (46.9 dB)
     -
     - not closed: the mismatch term and the leakage at -0.5 dBFS need the
       model
     - sndr
   * - comparator offset
     - static
     - 6.5 mV sigma designed, 8 mV row
     - 6.56 mV sigma over 40 samples at typical (offset bench)
     - offset, agreement
   * - common-mode excursion
     -
     - 15 mV, offset change within 0.1 LSB
     - 7.7 to 11.2 mV, continuous from the fall of sample to the last
       strobe (converter bench, three corners)
     - cm_excursion

Linearity
---------

The linearity row adds peaks: quantization 0.5 LSB, leakage 0.25 LSB,
settling 0.25 LSB, divider 0.05 LSB and common mode 0.1 LSB, so 1.15 LSB
against 1.5 LSB. The transistor runs of this release give at most 0.47 LSB
of distance from the best-fit line (at fast_hot), with the present switch,
whose worst-case droop is 1.1 LSB, in the circuit.

Hold leakage
------------

The plan took 0.23 LSB of droop per micron of switch width at fast_hot. The
switch bench gives about 1.4 LSB per micron with the held plate at one rail
and the input at the other, because the off current of the kit's low-voltage
NMOS is near 0.5 nA/um at ff and 85 C with the gate at VSS. In a DC
conversion the held plate moves toward mid-scale during the steps, so the
drain-source voltage of the off switch is at most half of that worst case,
and the converter's fit error at fast_hot stays at 0.47 LSB. The model will
take the droop from the block runs, so the sndr row will judge it at the
-0.5 dBFS amplitude.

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
     - 1.42 uW at typical over eight whole conversions (converter bench),
       under the 2 uW stretch row
