Arecto datasheet
================

Arecto is an 8-bit, 100 kS/s differential successive-approximation ADC hard
block for a low-power microcontroller on IHP SG13G2. Gate-bootstrapped NMOS
switches sample the input onto a double-balanced, redundantly scaled
capacitor DAC of 132 cap_cmim units, a preamplified StrongARM latch makes
nine decisions, and a SystemVerilog controller turns them into a code in 12
cycles of a 1.2 MHz clock. Every decision moves one half-weight down on one
side and one up on the other, so the comparator's input common mode stays
put. The two finest steps take fractional references from an rhigh divider.
The block has no trim, so offset and gain error are stated untrimmed.

Features
--------

- 8-bit code at 100 kS/s from a 1.2 MHz clock, 12 cycles a conversion
- conversions on demand: a start pin, a busy flag, and sleep between
  conversions with no extra cycle to wake
- differential full scale of about +/-0.88 V around VREF/2 from a 1.0 V
  reference; each input pin may sit anywhere from VSS to VDDA
- 0.73 uW from VDDA and VREF at 100 kS/s, typical, and about 1.30 nW
  asleep
- redundant weights 128, 64, 28, 16, 8, 4, 4, 2, 1, so an early decision
  that settling or noise turns by up to 8 LSB is corrected by the later steps
- drawn, common-centroid CDAC unit array of 101.7 x 47.8 um
- controller signed off on sg13g2_stdcell: 307 cells, 4688 um2

Block diagram
-------------

.. code-block:: text

                 1 kOhm                    TOPP
      VINP ──/\/\──┬── sample_switch ──────┬────────────────┐
                  1 pF       │             │                │   ┌────────────┐ comp_p ┌─────────────┐
                             │        cdac_array            ├───┤ comparator ├────────┤             │
                 1 kOhm      │        66 Cu a side          │   │ preamp +   ├────────┤ sar_control │── data[7:0]
      VINN ──/\/\──┬── sample_switch ──────┴────────────────┘   │ StrongARM  │ comp_n │ (RTL)       │── valid
                  1 pF       │             TOPN                 └──▲─────▲───┘        │             │── busy
                             │ mid tap     bottom plates           │     │ strobe     │             │
                             │                  │           sample │  kit clock gate ◄─ strobe_en ◄─┤
                             │             cdac_driver ◄── kit buffers ◄── pa..nb, sample, sleep ◄──┤
                             │              │      │                                                │
      VREF ──/\/\── ref_divider ── 3/4, 1/4 taps                               clk, rst_n, start ──►┘
            200 Ohm   (rhigh)

Ports
-----

The analog core ``arecto_core``:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSS
     - supply
     - comparator, preamplifier and bootstrap, 1.08 to 1.32 V
   * - VREF
     - input
     - reference, 1.0 V, feeds the plate drivers and the divider
   * - VINP, VINN
     - input
     - differential input, common mode VREF/2
   * - sample
     - input
     - high to track, from a kit buffer
   * - strobe
     - input
     - high to evaluate, from the kit clock gate
   * - sleep
     - input
     - high to power down: the preamplifier, its bias and the divider carry no
       current; from a kit buffer
   * - pa0..pa7, nb0..nb7
     - input
     - half-caps moved by d = 1, pa rests low and nb high
   * - pb0..pb7, na0..na7
     - input
     - half-caps moved by d = 0, pb rests high and na low
   * - comp_p, comp_n
     - output
     - latched decision, comp_p high when TOPP is above TOPN

The controller ``sar_control``:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1.2 MHz conversion clock
   * - rst_n
     - input
     - asynchronous reset, active low; the core is asleep while it is low
   * - start
     - input
     - sampled on the rising edge; high on an edge while idle begins a
       conversion, held high gives conversions back to back
   * - comp_p, comp_n
     - input
     - decision from the core
   * - sample, strobe_en
     - output
     - sampling phase, and the enable of the kit clock gate that makes the strobe
   * - pa, pb, na, nb
     - output
     - plate controls, 8 bits each, bit k - 1 for step k
   * - data[7:0]
     - output
     - code, valid for the cycle in which valid is high
   * - valid
     - output
     - high for one cycle with each new code
   * - sleep
     - output
     - high whenever no conversion runs, and after reset; to the core's sleep
   * - busy
     - output
     - high from the edge that takes start to the edge that raises valid

Timing
------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - the rising edge that sees start high while idle lowers sleep and
       raises sample and busy
   * - 2
     - sample falls on the rising edge, first strobe in the low half (d1)
   * - 3 to 10
     - step k = cycle - 2 moves by d(k) on the rising edge, strobe in the low half
   * - 11
     - code on data, valid high for one cycle, busy low, the plates back at
       rest with the switches off

The code is 128 d1 + 56 d2 + 32 d3 + 16 d4 + 8 d5 + 8 d6 + 4 d7 + 2 d8 + d9.
With start held high, conversions run back to back at 100 kS/s. If start is
low on the edge that raises valid, sleep rises on that edge; if start is high
there but low on the next edge, sleep rises one cycle later. The core wakes
on the edge that starts cycle 0, 2.1 us before the first strobe, so a
conversion after sleep costs no extra cycle. A start seen in cycles 0 to 9 is
ignored. The first conversion after reset gives a valid code. A stopped clock
while asleep holds every output. You may assert rst_n at any time, because
the plates are at rest whenever the switches are on. A reset in the low half
of a strobe cycle raises sleep while the clock gate still holds that strobe
high until the next rising edge, and the decision is dropped.

Input range
-----------

The full-scale range is the differential range that maps onto codes 0 to
255, about +/-0.88 V around a common mode of VREF/2 (see the table below).
Each input pin may be driven anywhere from VSS to VDDA at every corner
without harm, including between conversions and while asleep. Every
gate-source, gate-drain and drain-source voltage of the sampling switch then
stays within 1.65 V, a goal of this project (the kit's models flag 1.6 V).
The boosted gate stands above the substrate by the input plus the boost,
across the gate-bulk of the input and tie-gate devices, whose channels are
then inverted, and across the drain junction of the gate pull-down's
cascode. Inputs outside the full-scale range convert to 0 or 255. If an
input pin moves to VDDA while its sample is held, the helper device across
the switch leaks onto the plate, by up to 0.67 LSB over the hold at fast_hot
(switch bench, droop_mid_vdda_lsb, schematic), so that conversion's code can
be off by one.

Electrical characteristics
--------------------------

VDDA is 1.2 V at typ, 1.08 V at slow_cold (ss, -40 C, passives wcs) and
1.32 V at fast_hot (ff, 85 C, passives bcs), with VREF at 1.0 V. Every figure
comes from the fourth release's CI run on a clean clone of 2026-12-20
(``bash .ci/run``, which runs ``signoff run signoff/arecto.toml`` whole)
unless its row names another run. "Schematic,
extracted array" means every block on its schematic with the CDAC array
simulated from its extracted layout. The model runs take their parameters
from block runs on that same netlist at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 20 20

   * - Parameter
     - typ
     - slow_cold
     - fast_hot
     - View
     - Bench
   * - Resolution
     - 8 bits
     - 8 bits
     - 8 bits
     -
     -
   * - Conversion rate, back to back
     - 100 kS/s
     - 100 kS/s
     - 100 kS/s
     - RTL
     - 12 cycles of 1.2 MHz
   * - Differential full scale (128 LSB)
     - +/-0.877 V
     - +/-0.887 V
     - +/-0.870 V
     - schematic, extracted array
     - converter, fitted LSB
   * - Absolute input range, each pin
     - VSS to VDDA
     - VSS to VDDA
     - VSS to VDDA
     - schematic
     - switch (also at ss, 1.32 V, -40 C)
   * - Analog and reference power at 100 kS/s
     - 0.73 uW
     - 0.48 uW
     - 1.28 uW
     - schematic, extracted array
     - converter
   * - Energy of one conversion after sleep
     - 7.1 pJ
     - 4.5 pJ
     - 12.5 pJ
     - schematic, extracted array
     - sleep
   * - Draw while asleep
     - 1.30 nW
     - 0.21 nW
     - 63 nW
     - schematic, extracted array
     - sleep
   * - Offset, untrimmed, systematic
     - -0.15 LSB
     - -0.14 LSB
     - -0.15 LSB
     - schematic, extracted array
     - converter, intercept of the fit
   * - Comparator offset, untrimmed, sigma of 40 mismatch samples
     - 5.99 mV (0.84 LSB)
     -
     -
     - schematic
     - offset
   * - Gain error, untrimmed, against the design LSB of 7.15 mV
     - +4.3 %
     - +3.2 %
     - +5.2 %
     - schematic, extracted array
     - converter, slope of the fit
   * - DNL, worst
     - +0.39 LSB
     - +0.39 LSB
     - +0.33 LSB
     - model, nominal
     - model_ramp
   * - INL, worst, end-point line
     - -0.36 LSB
     - -0.36 LSB
     - -0.28 LSB
     - model, nominal
     - model_ramp
   * - SNDR at 49 kHz, -0.5 dBFS, worst of 200 draws
     - 47.91 dB
     - 48.02 dB
     - 48.23 dB
     - model
     - model_sndr
   * - SNDR, median of 200 draws
     - 48.61 dB
     - 48.58 dB
     - 48.83 dB
     - model
     - model_sndr
   * - ENOB, worst of 200 draws
     - 7.67 bits
     - 7.69 bits
     - 7.72 bits
     - model
     - model_sndr
   * - Comparator input noise (estimate from .noise)
     - 242 uV rms
     - 200 uV rms
     - 279 uV rms
     - schematic
     - comparator_noise
   * - Common-mode excursion at the comparator, worst of 8 conversions
     - 7.8 mV
     - 12.2 mV
     - 8.4 mV
     - schematic, extracted array
     - converter
   * - Settling error at the strobe, worst of 16 steps
     - met, step 7 not given
     - met, step 7 not given
     - met, step 7 not given
     - schematic, extracted array
     - settling
   * - Distance of 8 codes from their best-fit line
     - 0.58 LSB
     - 0.40 LSB
     - 0.73 LSB
     - schematic, extracted array
     - converter
   * - Model against transistors, 8 inputs
     - same code at all 8
     - same code at all 8
     - 1 LSB at 2 inputs
     - model and schematic
     - converter
   * - Code on waking against the back-to-back code, 2 inputs
     - same
     - same
     - same
     - schematic, extracted array
     - sleep

The settling row is met at every corner. Its step 7 error and the step 7
size are not given, because the settling bench reads step 7's final value
before the divider taps have settled from that step's kick, so both read
low.

ngspice has no periodic noise analysis, so the comparator noise is an
estimate from ``.noise`` on the preamplifier with the latch in reset, and the
model's SNDR carries that estimate. The model takes its step sizes from the
settling deck run on the conversion's own path and scales them to the level
that the switches held, because the comparator's input capacitance changes
once its equalizer opens and gives its charge back at balance.

Power against conversion rate
-----------------------------

Triggered at a rate f below 100 kS/s, the core converts for 10 us and sleeps
for the rest of each period, so it draws about E f + P (1 - f x 10 us), with E
the energy of one conversion after sleep and P the draw while asleep. At
100 kS/s it converts back to back and never sleeps.

.. list-table::
   :header-rows: 1

   * - Rate
     - typ
     - How it was found
   * - 100 kS/s
     - 0.73 uW
     - simulated directly (converter bench, back to back)
   * - 10 kS/s
     - 72 nW
     - from E and P at typ (sleep bench)
   * - 1 kS/s
     - 8.4 nW
     - from E and P at typ (sleep bench)

The core's static draw while converting at typ is about 0.37 uW for the
preamplifier and its bias and 0.11 uW for the divider. The comparator and
divider of this release add 4040 um of 0.5 um rhigh (2000 um to the bias
string, 2040 um to the divider) and 175 um2 of cap_cmim (one 12.7 um square
between the divider's fractional taps and a 2.6 um square on each
preamplifier output) to the core that the next release draws.

Curves
------

The plots below were drawn by ``make datasheet-plots`` from the model_ramp
and model_sndr runs of that CI run, which are the runs that ``make
datasheet-runs`` makes, so their footer names that target.
The transfer and linearity of the nominal model, from a DC ramp of 4096
inputs at each corner:

.. image:: transfer.png

.. image:: linearity.png

The spectrum of the draw with the lowest SNDR at typ, and the spread of
SNDR over the 200 mismatch draws at each corner:

.. image:: spectrum.png

.. image:: sndr_spread.png

The drawn CDAC unit array (``make layout-png``):

.. image:: cdac_array_layout.png

Conversion control
------------------

The controller goes through the stock OpenROAD flow on sg13g2_stdcell at
1.2 MHz by ``make flow``. It is timed with OpenSTA one Liberty corner at a
time, with a 5 % derate, on the flow's own parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Route violations
     - 0
   * - Setup slack, slow Liberty (1.08 V, 125 C)
     - 19.82 ns
   * - Hold slack, slow Liberty
     - 0.43 ns
   * - Setup slack, fast Liberty (1.32 V, -40 C)
     - 20.41 ns
   * - Hold slack, fast Liberty
     - 0.18 ns
   * - Standard cells, without fill
     - 307
   * - Cell area
     - 4688 um2

The flow extracts one nominal set of parasitics, and both corners are timed
with it. The setup slack is set by the 20.8 ns that the SDC gives each plate
control to reach the core, not by the logic.
