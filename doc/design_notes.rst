Design notes
============

Each note records a failure met while the design was built: what failed,
its cause and the fix. Figures name the run that showed them.

Differential probes in measures
-------------------------------

The settling deck's ``.meas ... find v(xdut.topp,xdut.topn)`` failed with
"no such vector" although both nodes existed. ngspice does not accept the
two-node form for hierarchical names in a measure. The decks now measure
``par('v(xdut.topp)-v(xdut.topn)')``.

Analysis run twice in batch mode
--------------------------------

The converter deck writes its record from a ``.control`` block that calls
``run``. In batch mode ngspice then runs the transient a second time after
the block, which doubled the CPU time. The block now ends with ``quit``.

XSPICE tightens the time step
-----------------------------

With the controller in d_cosim, ngspice lowers ``trtol`` to 1 for every
XSPICE device, and a two-conversion run at typical did not finish in
13 minutes. The deck sets ``.option xtrtol=7``, which restores the default
truncation tolerance, and the same run took about 3 minutes.

Operating point with the controller in d_cosim
----------------------------------------------

The converter's operating point failed after gmin and source stepping and
left every node at NaN. The controller's outputs are undefined before Icarus
has run, and the bistable cells (SR latch, clock gate, bootstrap) have no
unique DC state. The deck starts from a power-up state with ``uic``, and
reset holds the controller asleep while every latch settles. The third
release also ran a dummy conversion after reset, which the fourth dropped,
because the switch now takes any plate level when sampling starts.

Clock counted twice by the controller
-------------------------------------

The first co-simulation raised sample at cycle 7.5 instead of 12.5 and gave
wrong codes. An ``adc_bridge`` with ``in_low`` below ``in_high`` outputs an
unknown state between the two, and Icarus takes 0 to X and X to 1 as two
rising edges, so the controller counted every clock edge twice. Both
thresholds are now VDD/2.

d_cosim hangs on a port wider than 32 bits
------------------------------------------

One 43-bit output port of the wrapper hung ngspice, as did a 33-bit test port.
The Icarus shim reads one 32-bit word a port. The wrapper now has one input
port and three output ports (timing, plates, result), each at most 32 bits,
so the controller does not run with a single output vector.

Comparator kickback on the top-plate common mode
------------------------------------------------

With the StrongARM input pair on the top plates, the converter bench gave a
common-mode excursion of 41 to 59 mV at typical, 31 to 48 mV at slow_cold and
51 to 68 mV at fast_hot, against 15 mV. The input pair's channel charge and
its gate-source and gate-drain capacitance see the tail fall by 0.57 V and the
drains swing by the full supply at every strobe edge, and the 440 fF top
plates take the charge. A pair of charge-cancelling dummies driven by the
strobe made it worse (55 mV), because the dummies switch at once while the
pair switches over the regeneration. The fix is a continuously biased
preamplifier with rhigh loads (gain about 7) in front of the latch. Its input
pair never switches. The preamplifier and its bias draw about 0.71 uA at
typical (0.73 uA was given here before, from a hand estimate of the loads).
The kick of 3.9 mV at typical and 5.7 mV at fast_hot first given here came
from a strobing bench that was not kept, and it overstated the kick. The
offset bench now gives 0.31 to 0.64 mV over the three corners (kickback_mv,
the largest dip within 30 ns of a strobe). The converter's excursion is set
by the sampling edge instead (see "Common-mode excursion set by the sampling
edge" below). The offset sigma over the same 40 samples went from
6.18 mV to 6.56 mV.

Hysteresis from the SR latch
----------------------------

The first comparator favoured its last decision by about 13 mV. With lp and
ln on the upper NMOS of each NAND, the load on those nodes followed the held
state. Moving them to the NMOS next to VSS, whose channel sits at VSS in
either state, took the hysteresis below the offset bench's 0.5 mV
resolution.

Time step too small at the kit inverter
---------------------------------------

Offset runs stopped now and then with "timestep too small" on a clock edge
at the inverter in front of the clock gate, depending on corner, seed and
maximum step. The offset bench draws each 1 ns clock edge as ten PWL steps,
starts the clock high so that the operating point finds the comparator in
reset, feeds the clock through 100 Ohm, and sets a ``.nodeset`` that breaks
the SR latch's metastable point. After that, 12 stress runs of 400 cycles and
all 40 offset samples finished.

Sampling switch: flatness and droop, attempt 1
----------------------------------------------

The switch is sized at its highest-Ron point, which is slow_cold (2.85 kOhm
at 0.5 V), not ss, 1.08 V, 85 C as expected. Two of its sizing rules are
missed. Ron varies by 32 to 57 % over 0.04 to 0.96 V against 20 %, because the
bulk sits at VSS and body effect raises Vth by about 0.15 V over the range,
against only 0.85 to 0.95 V of bootstrapped overdrive. A 1 um PMOS beside the
NMOS (gate on the local complement of sample) halves the spread and adds no
measurable leakage; without it the spread is 115 to 160 %. Hold droop with
the input at the other rail is 1.1 LSB at fast_hot against 0.25 LSB, because
the off current is about 0.5 nA/um at ff and 85 C, six times what the plan
assumed. A width of 0.2 um would meet the droop rule at 10 to 12 kOhm of Ron,
and a stacked pair of 1.56 um switches gave 0.69 LSB in a hand run. The
converter's fit error stays within 0.47 LSB at every corner with the present
switch, so the choice is left for the model's SNDR runs. Both rules stay on the
pending list.

Switch overstress in the first cut
----------------------------------

The first switch reached 1.654 V gate-drain on the main device at fast_hot.
A strong input device let the gate boost before the held top plate began to
track, and a fast inverter let the boost capacitor's bottom plate dip, which
put 1.59 V on a gate-steering device. A weak input device (0.15/0.5 um), a
slow inverter pull-down and a boost ratio near 0.86 bring every gate-source,
gate-drain and drain-source voltage below 1.5 V.

Switch bench operating point at slow_cold
-----------------------------------------

The operating point failed at slow_cold because the top plate floats with
almost no leakage. An ``.ic`` at the starting input level fixes it.

False failures under Verilator
------------------------------

The logic bench passed in Icarus but failed under Verilator, which treats
``always @(signal)`` blocks as combinational logic. The bench's monitors now
use edge sensitivity, and the Icarus results did not change.

Settling bench operating point
------------------------------

With the preamplified comparator, the settling bench's operating point failed
at typical after gmin and source stepping (singular matrix at floating bottom
plates and divider nodes). The bench now starts from power-up with ``uic``,
like the converter bench, and its first sampling phase begins at 300 ns so
that the bootstrap capacitor is charged before the switch first closes.

Time step too small in the converter at fast_hot
------------------------------------------------

The converter run at fast_hot stopped at 45.4 us, on a rising clock edge,
with "timestep too small". The clock was a plain pulse with 1 ns edges fed
straight into the kit inverter and the bridge. The clock now comes through
100 Ohm with 2 fF at the pin, and each edge is drawn as ten PWL steps, as the
offset bench does. The run then finished at every corner, and typical and
slow_cold gave the same figures as before to within 0.01 LSB and 0.1 mV.

Common-mode window one strobe short
-----------------------------------

The converter figures ended each common-mode window at the last strobe fall
before valid rose. In the bench the last strobe falls about 0.2 ns after
valid rises (valid comes from the bridge, the strobe from the kit clock
gate), so the window stopped one strobe early and left out the ninth
decision's kickback. The window now runs to the last strobe before the next
sample, and a test with valid rising inside the last strobe covers it. The
three corners' figures did not change by more than 0.01 mV.

Top-plate coupling in the drawn array
-------------------------------------

With the columns 4.5 um apart, the extracted array had 17.1 fF between TOPP
and TOPN. The TopMetal1 strips that join each column's top plates are 2 um
thick and 46 um long, and seven of the eleven column gaps lie between a TOPP
and a TOPN strip, at about 2.4 fF each. This capacitance counts twice for a
differential step, so the settling bench's LSB fell to 6.62 mV at typical,
against 7.17 mV with the schematic's wire-load estimates. The column order
can't change, because it is the only one that centres both top plates. The
columns are now 6.0 um apart and the rows 3.7 um, with four bottom-plate
tracks a side under each row. This gives 9.9 fF between the top plates and
an LSB of 6.81 mV at typical, in about the same area. Metal5 at VSS in the
column gaps was also tried. It cut the coupling to the other side's lines
from 2.4 to 1.7 fF but raised TOPP to VSS from 5.8 to 13.7 fF and left the
step 1 difference unchanged, so it was not kept. The remaining 5 % loss of
LSB shows as a converter gain near 1.05.

Twin lines paired by side instead of by decision
------------------------------------------------

The first array capacitance reader compared TOPP's capacitance to each
P line with TOPN's capacitance to the N line of the same letter (pa with na).
On the drawn array that gave differences of up to 0.2 fF. The layout turns
the P half through 180 degrees onto the N half with pa becoming nb, because a
decision moves pa and nb together, and it is that pair that must match to
keep the common mode still. The reader now pairs pa with nb and pb with na,
and the drawn array reads 0.0000 fF on every line.

Sampling switch: flatness and droop, attempts 2 and 3
-----------------------------------------------------

The switch is now two NMOS halves in series, 3 um on the input side and
0.8 um on the plate side, in an isolated p-well (the kit's isolbox). While
sampling, the well follows the input through a small tie device, so neither
half has body effect. During the hold the well is at VSS and the middle node
sits on the reference divider's mid tap, so the inner half sees only the
plate's distance from mid-level. The boost capacitor is about 110 fF, with a
4 fF capacitor from the gate to its bottom plate, which holds the fall of the
boosted gate-source voltage to about 0.05 V per volt of input. A 0.15/0.3 um
PMOS helper trims the top of the range. Attempt 2 was a single 0.62 um NMOS
in the following well. Attempt 3 is the series pair. Every figure is from
the switch bench on the schematic (`signoff sim signoff/arecto.toml switch`
at each corner).

========  =========  ========  ==========  ===========  ==========  =====
Attempt   Corner     Ron max   Ron spread  Droop, rail  Droop, mid  Boost
========  =========  ========  ==========  ===========  ==========  =====
1         typ        1684      32.4 %      0.014        0.0065      0.842
1         slow_cold  2851      56.7 %      0.0003       0.0001      0.867
1         fast_hot   1438      44.2 %      1.11         0.70        0.847
2         typ        1684      3.7 %       0.0092       0.0054      0.847
2         slow_cold  2557      7.4 %       0.0001       0.00001     0.862
2         fast_hot   1489      2.1 %       0.87         0.56        0.828
3         typ        1580      5.8 %       0.0081       0.00001     0.851
3         slow_cold  2360      11.2 %      0.0001       0           0.864
3         fast_hot   1405      2.8 %       0.73         0.0015      0.836
========  =========  ========  ==========  ===========  ==========  =====

Ron is in Ohm and droop in LSB. The mid-level case holds the plate at 0.5 V
with the input at either rail, which is where the plate spends most of a
conversion. It drops from 0.70 LSB to 0.0015 LSB at fast_hot. The worst case,
with the plate held at 0.04 V for the whole hold, stays out of reach. At
slow_cold the inner half needs at least 0.5 um to keep Ron under 3 kOhm, even
with an ideal outer half. With 0.46 V across it at ff and 85 C it leaks
0.32 nA/um, which leaves at least 0.45 LSB over 8.3 us, and a longer channel
leaks more in this kit. Holding the middle node at the 1/4 tap instead gave
0.53 LSB. The row switch_droop therefore carries its three attempts and
stays on the pending list with 0.73 LSB.

Boosted gate-source voltage falls with the input
------------------------------------------------

With the well following the input and the 48 fF boost capacitor, Ron still
rose 44 % over the range at slow_cold. Every fF from the boosted node to a
fixed node lowers the gate-source voltage as the input rises by its share of
the node's total, and the overdrive at slow_cold is only about 0.2 V. A
capacitor from the gate to the bottom plate trims the boost ratio without
adding to that share, so the boost capacitor could grow to 110 fF, and the
share fell to about 0.05.

Boosted gate drifts while sampling at fast_hot
----------------------------------------------

At fast_hot the boosted gate rose 0.1 V over a sampling phase at low inputs
and fell 0.05 V at high ones. The precharge PMOS conducts when the boosted
gate sits below VDDA, and the gate pull-down leaked 0.8 nA. A series PMOS
switched by sample, long precharge devices and a stacked pull-down leave a
drift of about 10 mV.

Bottom plate dragged below VSS when sampling starts
---------------------------------------------------

With the larger gate load, the boost capacitor's bottom plate was released
before the gate had charged and fell to -0.3 V at fast_hot. That put 1.62 V
on the devices that drive the tie gate. The bottom plate now has its own
complement, which falls about 0.5 ns late through a weak pull-down and a
small capacitor. The dip is now 0.07 V.

Early mid-level tie pulls the held plate
----------------------------------------

Tied with sample_n, the middle node reached the mid tap while the inner half
still conducted, and pulled a plate held at 0.04 V up by 3.4 mV at fast_hot.
The tie now has a complement that rises 1.2 to 2.2 ns after sample falls.

Time step too small in the isolation-box diode
----------------------------------------------

A fast_hot run stopped with "timestep too small" in the isolbox diode model
when the well dipped below VSS at the end of sampling. A 0.5 um well
pull-down cured it. The pull-down follows the mid-level tie, and all three
corners finish.

Common-mode glitch of the series switch
---------------------------------------

The first series switch failed the converter's common-mode row at fast_hot,
with 24.5 mV against 15 mV. When sampling ended, the outer half's channel
charge and the charge that the well pull-down drew through the still-open
switch reached the plates, and both plates dipped 12.9 mV for about 0.3 ns.
About 30 kOhm of rhigh in the outer half's gate lets the inner half open
first, and the well is pulled down only with the mid-level tie. The dip is
now 7.5 mV, against 4.1 mV with an opposite 6.4 mV spike for the first
switch, in a bench of the whole core with its controls at rest that was not
kept.

Held-plate bend from the preamplifier
-------------------------------------

The held-plate bench bent the transfer into an S of +/-0.15 LSB at typical,
0.13 LSB at slow_cold and 0.17 LSB at fast_hot, with its peaks 20 LSB from
mid-scale and about 0.06 LSB rms on a -0.5 dBFS sine. At the sampling instant
the preamplifier outputs stand up to 0.8 V apart, and at balance they meet,
so the pair's gate charge (Cgd about 1.3 fF a device) moves onto 440 fF of
plate. Cross-coupled dummies only halved the bend, to 0.08 to 0.09 LSB at
typical, because the pair's gate charge follows no fixed capacitance over
the full input range. A PMOS across the preamplifier outputs, on while
sample is high, makes the charge at the sampling instant equal the one at
balance. The bend fell to 0.004, 0.003 and 0.017 LSB at the three corners,
and offset, noise, decision time and kickback did not change.

Held-plate residual referred to the wrong voltage
-------------------------------------------------

The first held-plate bench took its residual against the plate voltage read
300 ns after the switches opened. That reading already holds any charge that
reaches the plate after sampling, so the equalized comparator seemed to
change nothing (0.153 against 0.150 LSB). The bench now refers the residual
to the applied input, and the same circuit gave 0.006 LSB.

Time step too small in the held-plate bench
-------------------------------------------

With the isolated-well switch, the held-plate run at typical stopped at the
fall of sample with "timestep too small" in the switch's isolation diode. The
bench now draws each sample edge in ten PWL steps through 100 Ohm, as the
offset and converter benches do, and every corner and crossing finishes.

Common-mode excursion set by the sampling edge
----------------------------------------------

The converter's common-mode excursion comes from edges shorter than a
nanosecond, not from the comparator's kick. In the fast_hot record of the
first release (converter bench), the excursion of 9.8 to 11.2 mV was set by
the fall of sample: the common mode rose 6.6 to 7.0 mV within 0.03 ns of it
and fell 3.1 mV within 0.12 ns, and at the two outermost inputs a strobe rise
took it 3.7 to 4.3 mV below its sampled value. More than 3 ns from any edge
it moved 1.8 to 3.5 mV. With the series switch of attempt 3 and the
extracted array, the same bench at fast_hot gives 8.5 to 9.7 mV: the fall of
sample now pulls the common mode 7.2 to 7.3 mV down within 0.2 ns, a strobe
rise at the outermost inputs 8.3 mV, and more than 3 ns from any edge it
moves 2.9 to 4.4 mV. The edges were found in the bench's own record
(converter.dat of `signoff sim signoff/arecto.toml converter --corner
fast_hot`) by a short script that was not kept. The switch's turn-off order
(its outer half's gate resistor) already took about 4 mV off the sampling
edge, and no further work was done on it.

Equalizer opened before the switches
------------------------------------

The first equalizer's 0.5 um pull-up released the preamplifier outputs 40
to 620 ps before the low-side sampling switch opened, because the switch's
gate falls more slowly than the local inverter rises. It cost under
0.001 LSB, but each nanosecond more would have cost about 0.01 LSB at
fast_hot. A 4 um long pull-up and a 2 x 2 um cap_cmim now open it 4.9 to
5.7 ns after the switches (typ, slow_cold, fast_hot, timed in copies of the
held-plate deck).

Cascode over the stress goal at the high supply
-----------------------------------------------

The series switch's gate pull-down is a stacked pair under a cascode. With
both devices on sample_n, the stack pulled the cascode node to 0.25 V as
sampling ended while the boosted gate still stood at 2.08 V, and the cascode
saw 1.661 V drain-source for about 8.5 ps at ss, 1.32 V, -40 C, over the
project's goal of 1.65 V. No locked corner pairs slow devices with the
high supply, so the review of the switch found it in its own deck and in
the switch bench
(`signoff sim signoff/arecto.toml switch --corner slow_cold --at vdd=1.32`).
The upper device of the stack now waits for the late bottom-plate
complement, and the peak is 1.527 V there. The crossing slow_cold_high of
`make crossed` keeps the case.

Array draws printed one vector at a time
----------------------------------------

The model's mismatch draws come from one AC run of 200 copies of the drawn
array, each with its own draw. The first deck printed the 6800 port currents
by name, and ngspice took 2 min 24 s, because it searches its whole vector
list for every name. A single ``print all`` took the same run to 6.6 s,
and the reader picks its lines from that output.

Plate totals read with the wrong sign
-------------------------------------

The first reader of the array draws took a plate's total from the current
of its own source with the sign of a line's coupling. ngspice counts a
source's branch current into its positive node, so the totals came out at
-463 fF and the reader stopped on its own check that a plate total is
positive. The plate totals are now read with the opposite sign to the lines,
and a test holds both signs.

Model run time in Icarus
------------------------

The first 200 draws of 4096 conversions took 390 s of CPU in Icarus. Half
of the controller's share went to the step register, which compared the
cycle with eight constants in a loop on every edge. It now writes the step
bit selected by the cycle, which is the same logic, and its time halved.
The model's droop rate called a line interpolator three times at every
strobe, and writing the lines out saved another 0.3 s a draw. The sine
bench also drives its input on rising edges only. A draw with droop and
noise still takes 2.2 to 2.6 s, so the 200 draws of a corner take 7 to 9
minutes of CPU, the longer with other runs beside it.

Model gain against the transistors
----------------------------------

On the eight agreement inputs the first model's codes differed from the
transistors' by 1 LSB at 3 inputs at typical, 4 at fast_hot and 6 at
slow_cold, always toward the ends of the range (`signoff sim
signoff/arecto.toml converter` at each corner). The model's LSB, the sum of
the settling bench's 16 steps over 254, was 6.810 mV at typical, and the
transistors' fitted LSB 6.855 mV, so the model's gain was 0.66 % high
(0.84 % at slow_cold, 0.90 % at fast_hot).

The converter's own record at typical shows where it goes. Between the fall
of sample and the first strobe the held difference shrinks toward zero by
1.6 mV at 118 mV, 2.2 mV at 350 mV, 2.9 mV at 585 mV and 4.6 mV at 820 mV.
A short deck of the core at typical with the controls at rest and no strobe,
not kept, split the 4.6 mV at 820 mV. The switches take 1.1 mV within 20 ns
and the comparator 3.4 mV over the following 400 ns. With the bottom plates
then stepped to bring the plates back near balance, the comparator's share
was still there, so it is a loss of charge from the held plates and not a
Miller charge that returns at balance.

The switches' share is the slope of the sampling pedestal, which the switch
bench already measures at 0.04, 0.5 and 0.96 V. The model takes these three
held levels as a pedestal that is piecewise linear in the input.

The comparator's share was first read as a loss of charge. It is not. The
comparator's input capacitance depends on its state. While sample is high
the equalizer shorts the preamplifier outputs, and once it opens the
preamplifier swings and its input capacitance changes, so the held
difference reads up to 3.4 mV smaller at 820 mV (4.4 mV at typical with the
fourth release's comparator). The charge comes back as the plates approach
balance, where the decisions that set the code are taken. The settling
bench, which samples mid-scale and steps away from balance, therefore read
every step from a state that a conversion never decides in, and the model's
gain came out 0.6 to 0.9 % high.

Steps on the conversion's path
------------------------------

The model now takes its steps from the settling deck run with the inputs
sampled 0.85 V apart, +0.85 V for the d = 1 steps and -0.85 V for the d = 0
steps, so that every step moves toward balance as in a conversion
(``params::nominal``, run ``steps``). The first cut read step 1 from the
bench's base, 30 ns before the first step and after the equalizer had
opened. The steps near balance then came out up to 0.9 % smaller than the
outward ones, but their sum was short by the same 4.4 mV. On the model's
eight agreement inputs at typical the codes differed from the transistors'
at four inputs, one more than before. Step 1 now starts from the level
that the switches held, the input span plus the switch bench's pedestals,
so the sum of the steps reaches balance from the held charge. With the
third release's circuit at typical the model's codes then differed from the
transistors' at one input of eight, against three before (block runs and
the model's eight inputs, compared with the transistor codes of the third
release's run).

Tail current in sleep
---------------------

The first comparator with a sleep switch at the top of its bias string and
its bias node pulled to VSS still drew 0.66 nA at typical through the tail,
because the mirror's bias sits only about 0.2 V above zero current. An NMOS
in series with the tail, driven by a local sleep inverter, takes the
comparator's sleep draw from 0.85 to 0.21 nA at typical.

Step 7 with a divider of 8.8 MOhm
---------------------------------

At a quarter of its former current the divider's string is 8.8 MOhm, and
its own capacitance set a slowest mode near 0.1 us at typical. The step 7
plates' charge kicked the taps, and part of the step was still missing at
the strobe, most at slow_cold. A 0.49 pF cap_cmim on each of the 3/4 and
1/4 taps was added to hold the kick. The settling bench's step 7 errors are
not given here, with or without the reservoirs, because it reads step 7's
final value before the taps have settled, so they read low. The reservoirs
slow the taps' recovery after sleep, and a larger one (1 pF) would leave
step 7 of the first conversion after a sleep about 0.09 LSB small at
slow_cold.

Latch kick on the preamplifier outputs
--------------------------------------

The sleep bench's first run at typical read 1.82 V across the preamplifier's
input pair, over the project's goal of 1.65 V. The preamplifier outputs rose
to 1.85 V at the end of each strobe, 0.65 V above VDDA, where the
equalizer's drain junction clamped them. The latch input pair had been made
four times larger for its offset at the lower preamplifier current, and as
the latch resets, its tail rises and the pair's gate charge kicks the
high-impedance outputs up. With a plate at VSS the pair then saw the whole
kick. The latch input pair is back at 0.5 um2 a device, the regenerative
pair keeps its 2 um2, and about 10 fF of cap_cmim on each output holds them
within 0.1 V of VDDA (preamp_memory bench with the outputs' peak printed,
not kept: 1.28 V at typical, 1.14 V at slow_cold and 1.42 V at fast_hot).

Cascode of the gate pull-down at VDDA input
-------------------------------------------

With the input at VDDA at ss, 1.32 V, -40 C the cascode of the boosted
gate's pull-down saw 1.79 V, because its source stops a threshold below
VDDA while the gate stands near 2.4 V. Tying the cascode's source to the
boost capacitor's bottom plate while sampling was rejected by analysis,
because the cascode then turns on at low inputs and shorts the boost
capacitor. A minimum NMOS from VDDA to the cascode node, gated by the
boosted node, lifts that node to VDDA while sampling (1.393 V there). In the
switch's isolated well its source junction forward-biased at the end of
sampling, because the cascode node falls before the well, and a held-plate
run stopped with a time step too small in the well's diode. The lift now has
a p-well of its own tied to its source.

Mid-level droop with the input at VDDA
--------------------------------------

With the input at VDDA at fast_hot a plate held at mid-level droops
0.67 LSB over the hold, against 0.0015 LSB with the input at 0.96 V. The
switch bench prints it as droop_mid_vdda_lsb. It comes from the PMOS helper
across the switch, which sits at a gate-source voltage of zero during the
hold once its source is at VDDA. Tied off in a deck that was not kept, it
took the figure to 0.004 LSB but raised the Ron spread at fast_hot from 2.6
to 7.2 %. The helper stays, because an input at VDDA is outside the full
scale.

Stress list of the switch bench
-------------------------------

The switch bench listed the upper gate pull-down's gate as sample_n, but
it is driven by the late bottom-plate complement. The list now names
bottom_n.

Divider reservoirs and the first conversion after sleep
-------------------------------------------------------

The first conversion after a long sleep moved the comparator's common mode
17.2 mV at slow_cold, over the 15 mV row. The two 0.49 pF reservoirs from
the 3/4 and 1/4 taps to VSS (see "Step 7 with a divider of 8.8 MOhm")
discharged while the divider slept and recharged through the 8.8 MOhm
string during the conversion, and the step 7 and 8 plates resting on the
taps lifted both top plates. One 0.24 pF cap_cmim between the two taps now
holds the step 7 kick, which is differential, and leaves the taps' common
mode to the string, which wakes within the sampling phase. The clean-clone
CI run reads 12.2 mV at slow_cold, and the settling row is still met. Its
step 7 figure is not given, for the reason in "Step 7 with a divider of
8.8 MOhm".

Floating middle node of the switch at VDDA
------------------------------------------

With the input at VDDA onto a plate already at VDDA, both halves of the
series switch stay off while the gate rises, and the gate and the rising
well coupled the floating middle node up to 1.70 V at ss, 1.32 V, -40 C.
The mid-level tie, whose gate is then at VSS, saw 1.70 V gate-drain. A
minimum NMOS cascode with its gate on VDDA between the middle node and the
tie takes the excess: 0.98 V on the tie and 1.43 V at most on the cascode.
The switch bench now converts VDDA onto a plate at VDDA and VDDA less 0.1 V
onto it. The first held-plate run with the cascode stopped at fast_hot with
a time step too small in the isolation box at a quiet instant; a 0.2 fF
wire load on the new node between the two devices, which its wire has
anyway, let it through.

Plates off rest after a reset in cycle 0
----------------------------------------

A reset in the first half of cycle 0 during back-to-back conversions
returned the plates to rest only as the switches opened, with the plates
still at the previous code, and put a top plate at 1.77 V in the model. The
third release's controller had the same fault. The plates now return to
rest on every edge that raises valid, with the switches off, so they are at
rest whenever sample is high. The logic bench checks the plates at rest
while sampling and resets 200 ns into cycle 0 after code 255.

Sleep draw
----------

The project holds the draw from VDDA and VREF while asleep to 1 nW at
typical. It is not met. Each figure below is from the sleep bench at
typical (schematic, extracted array).

1. The first cut, with the comparator's tail switch and the divider's sleep
   switch, read 1.93 nW. The inputs stepped between the rails inside the
   measuring window, and ngspice's default gmin of 1 pS across every
   junction added about 12 pA at each isolation box. With the inputs moved
   before the window and gmin at 1 fS the same circuit reads 1.43 nW:
   0.89 nA from VDDA and 0.36 nA from VREF.
2. The step-8 drivers' local complements were 1 um and 0.5 um wide and drew
   0.17 nA between them. They are now at minimum size. The release's full
   run, with the sleep and wake-up cases in one bench and its window 4.6 us
   after the first conversion, reads 1.48 nW.

The figure falls the later the window lies in the sleep, so the draw has
not settled by then. With the first sleep made longer and the window from
8.8 to 16.7 us after the first conversion, the bench reads 1.30 nW at
typical (the fourth release's CI run on a clean clone). A sleep of 400 us, run to find
the steady draw, keeps the clock running through it; at 100 ns a step it
had not finished within signoff's 30 minutes, so the steady draw is not
known. The row is judged on the later window.

What is left is the leakage of devices that hold state through sleep. Each
sampling switch draws about 0.24 nA from VDDA at typical, spread over its
inverters, the precharge path and the gate pull-down (about 50 pA in the
late bottom-plate complement alone, whose 1 um channel leaks more than a
short one in this kit). The comparator draws 0.22 nA and the main plate
drivers 0.27 nA from VREF. Cutting these needs longer or stacked devices in
blocks whose timing the stress rows depend on, so it is left for the next
release, and the row stays on the pending list.

Names with a dot in the sleep bench
-----------------------------------

The sleep bench's first run stopped in its stress loop with "side.: no
such variable", because ngspice reads a dot after a variable's name as part
of the name. The loop now keeps each side's path with its trailing dot in
the variable's value.

CI over its 30 minutes
----------------------

The first CI run of the third release on a clean clone passed in 42 minutes
on 8 cores, with 150.5 minutes of CPU. Its planted faults took 20 minutes,
because the model fault reruns model_sndr at all three corners, and each of
those ran its 200 draws in one Icarus process of 7 to 9 minutes while five
cores stood idle. model_sndr now runs its draws in four Icarus runs side by
side and joins their codes in draw order. Each draw loads its own file and
seed after a reset, so the codes of the first eight draws at typical came
out the same as from the single run.

Converter bench past signoff's time-out
---------------------------------------

The first clean-clone CI run of the fourth release stopped the converter
bench at signoff's 30 minutes at all three corners, so no converter row had
a value. Other runs shared the machine with it, and its ngspice run alone
took 19 minutes of CPU a corner. The benches also repeated work: the
converter, model_sndr and model_ramp benches each ran the same nominal block
runs (steps, switch, comparator noise, offset and the array) at each corner.

- The first of those benches to reach a block run at a corner now runs it,
  and the others of the same sign-off run take its log.
- The settling deck, which the steps block run shares, takes a largest step
  of 10 ns in place of 2 ns. Against the 2 ns runs of that first CI run,
  no settling figure or step size moved by more than 0.0003 LSB at any
  corner, and the typical run takes 35 s in place of about 75 s.
- The test files run side by side, 2 minutes in place of 6.
- The sleep rows come first among the project's rows, because signoff
  starts the runs in the order of the rows that need them, and the sleep
  bench is the longest after the converter. An earlier change had put the
  sleep bench first in the list of benches, which changed nothing: in the
  failed run it started 33 minutes in.

The next CI run on a clean clone, with nothing else on the machine, passed
in 23.1 minutes on 8 cores with 132.1 minutes of CPU (user time of
``time bash .ci/run``). A first mend had also let the converter, sleep and
model_sndr benches run for 60 minutes. It hid the load rather than removing
it, and was taken back: in the clean-clone run after it the longest of
them, the converter at slow_cold, took 15 of its 30 minutes.

Derates in one OpenSTA command
------------------------------

The flow script's first timing run set ``set_timing_derate -early 0.95 -late
1.05`` in one command, and OpenSTA 3.1.0 stopped with "only one of -early and
-late can be specified". The script now sets the early and the late derate in
two commands, and the figures parser fails on any timing report that it
can't read.
