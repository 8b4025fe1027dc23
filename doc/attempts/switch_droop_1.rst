Switch droop, attempt 1
=======================

Circuit: one bootstrapped sg13_lv NMOS, 0.78/0.13 um, with its bulk at VSS,
and a 1 um PMOS helper on the local complement of sample (first release,
commit d7b6c85, circuits/sample_switch.spice).

Run: ``signoff sim signoff/arecto.toml switch --corner C`` at each corner,
schematic. Droop of a top plate held at one rail over 8.3 us with the input
at the other rail, in LSB.

=========  ===========  ===========  ===========
Corner     Droop, rail  Droop, mid   Ron spread
=========  ===========  ===========  ===========
typ        0.014        0.0065       32.4 %
slow_cold  0.0003       0.0001       56.7 %
fast_hot   1.11         0.70         44.2 %
=========  ===========  ===========  ===========

The mid-level figures come from the later bench run on a copy of this
switch. Cause of the miss: the off current of the kit's NMOS at ff and 85 C
is about 0.5 nA/um with 0.9 V across, six times what the plan assumed, and
0.78 um is needed for Ron at slow_cold.
