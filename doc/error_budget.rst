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

Each term has three figures: the plan's rms, the model's rms, and what the
block benches show. The model's figure comes from ``make -j3 budget``: 20
draws of the model at each corner are run once with every term and once
more with each term taken out, and the term is the root of the difference
of the two mean squared errors. The errors include the quantization of an
8-bit sine, about 0.29 LSB, so a term that only moves the quantization
pattern shows a few hundredths of an LSB on its own (the static offset
reads 0.030 to 0.065 LSB), and a term below about 0.05 LSB is within that
spread. The model's parameters come from block runs on the schematic of
every block with the CDAC array extracted, at the same corner. The model
column was run on the third release's circuit (`make -j3 budget` after
`make datasheet-runs`) and has not been rerun on the fourth release's lower
current comparator and divider. The block bench column and the sndr row are
from the fourth release's CI run on a clean clone of 2026-12-20 (`bash
.ci/run`, which runs `signoff run signoff/arecto.toml` whole). The sndr row judges the worst of 200 draws with every
term in: 47.91 dB at typ, 48.02 dB at slow_cold and 48.23 dB at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 30 20

   * - Term
     - Planned rms
     - Model rms, typ / slow_cold / fast_hot
     - Block benches
     - Rows that hold it
   * - kT/C noise, kT/Ctop on each plate
     - 0.03 LSB
     - 0.022 / 0.017 / 0.023 LSB, from the noise term less the comparator's
     - 0.021 LSB from Ctop of 463 fF at 85 C (array run of the model bench)
     - sndr
   * - cap_cmim mismatch, 200 draws
     - 0.12 LSB
     - 0.011 / 0.015 / 0.022 LSB (20 draws)
     - step 1 within 63.87 to 64.25 LSB, every other step within 0.13 LSB of
       its weight, over 10 samples of the settling bench at typical; each
       draw of the model takes one copy of the drawn array with its own
       mismatch
     - sndr, linearity, stepK_size_mismatch
   * - comparator noise (estimate from .noise)
     - 0.10 LSB
     - 0.032 / 0.026 / 0.038 LSB
     - 200 to 279 uV, 0.028 to 0.039 LSB, on the preamplifier at a quarter
       less gain than before (bench comparator_noise)
     - sndr, comparator_noise
   * - sampling: tracking through Ron
     - 0.17 LSB with the leakage
     - 0.006 / 0.000 / 0.000 LSB
     - Ron 1.4 to 2.4 kOhm and flat within 10.1 % (switch bench)
     - sndr, linearity, switch_ron_flatness
   * - sampling pedestal of the switches
     - (with the above)
     - 0.034 / 0.034 / 0.000 LSB
     - held levels 1.1 to 2.0 mV below the input at 0.04 V and 2.3 to
       3.2 mV below it at 0.96 V (switch bench), so about 0.13 % of gain
     - sndr, agreement
   * - hold leakage
     - (with the above)
     - 0.000 / 0.000 / 0.000 LSB
     - 0.0015 LSB with the plate at mid-level, 0.73 LSB at fast_hot with the
       plate held at one rail for the whole hold (out of reach, see below)
     - sndr, switch_droop, switch_droop_mid
   * - held-plate bend of the comparator
     - none planned
     - not in the model
     - 0.017 LSB peak at fast_hot, about 0.008 LSB rms on a -0.5 dBFS sine
       (held_plate bench)
     - held_plate_bend
   * - settling
     - 0.10 LSB
     - 0.000 / 0.000 / 0.000 LSB
     - met at every corner (settling bench). Step 7's error at the strobe is
       not given, because the bench reads step 7's final value before the
       divider taps have settled, so it reads low
     - sndr, settling, settling_mismatch
   * - divider loading
     - 0.03 LSB
     - in the step sizes, which the model takes from the settling bench
     - step 8 1.00 to 1.08 LSB at every corner. Step 7's size is not given
       and reads low, for the reason in the settling entry
     - sndr, settling, step7_size, step8_size
   * - all terms with quantization
     - 0.38 LSB for 45 dB
     - 0.306 / 0.300 / 0.305 LSB (20 draws, mean)
     - the worst of 200 draws is 47.91 dB at typ, 0.34 LSB
     - sndr
   * - comparator input capacitance after the equalizer opens
     - none planned
     - in the model's steps, scaled to the held level
     - the held difference reads up to 4.4 mV smaller at 0.85 V once the
       equalizer opens, and the charge returns at balance, where the
       decisions are taken, so it costs no code; it is not a loss (design
       notes)
     - agreement
   * - comparator offset
     - static
     - 6.5 mV sigma designed, 8 mV row
     - 5.99 mV sigma over 40 samples at typical (offset bench)
     - offset, agreement
   * - common-mode excursion
     -
     - 15 mV, offset change within 0.1 LSB
     - 7.8 to 12.2 mV, continuous from the fall of sample to the last
       strobe (converter bench, three corners), the first conversion after
       reset, which wakes the core, included
     - cm_excursion

Linearity
---------

The linearity row adds peaks: quantization 0.5 LSB, leakage 0.25 LSB,
settling 0.25 LSB, divider 0.05 LSB and common mode 0.1 LSB, so 1.15 LSB
against 1.5 LSB. The converter runs give at most 0.73 LSB of distance from
the best-fit line (at fast_hot). A DC ramp of 4096 inputs through the
nominal model (bench model_ramp) gives a worst DNL of +0.39 LSB and a worst
INL of -0.36 LSB, both at typ.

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
without losing the Ron row at slow_cold. The model takes its droop rates
from the switch bench at each corner, and at the -0.5 dBFS test the droop
term reads 0.000 LSB at every corner, because the plates leave the rails
within the first steps.

Power
-----

The preamplifier added in the first release took the plan's 0.9 uW to
1.53 uW at typical. The fourth release cut the preamplifier's tail to
0.22 uA and its bias to 92 nA, and the divider to a quarter of its current,
and it sleeps between triggered conversions. Each figure is at typical,
from the fourth release's CI run on a clean clone of 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Part
     - Goal
     - This release
   * - preamplifier and its bias
     - 0.45 uW
     - 0.37 uW (short transient of the comparator, power change's own run)
   * - divider
     - 0.12 uW
     - 0.11 uW (8.8 MOhm from 1.0 V)
   * - switching (CDAC, drivers, bootstrap, latch)
     - 0.23 uW
     - about 0.25 uW, the rest of the total
   * - total at 100 kS/s (VDDA and VREF)
     - at most 0.9 uW
     - 0.73 uW (converter bench, eight conversions back to back)
   * - asleep
     - at most 1 nW
     - 1.30 nW (sleep bench), not met, on the pending list
