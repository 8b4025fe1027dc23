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
unique DC state. The deck starts from a power-up state with ``uic``; the
reset and the dummy conversion that follows it settle every latch before the
first measured conversion.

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
pair never switches, and the kick at the plates fell to 3.9 mV at typical and
5.7 mV at fast_hot in a strobing bench. The preamplifier and its bias draw
about 0.73 uA at typical. The offset sigma over the same 40 samples went from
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
slow inverter pull-down and a boost ratio near 0.86 bring every device below
1.5 V.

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
