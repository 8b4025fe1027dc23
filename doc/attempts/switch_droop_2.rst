Switch droop, attempt 2
=======================

Circuit: one bootstrapped sg13_lv NMOS, 0.62/0.13 um, in an isolated p-well
(the kit's isolbox) that follows the input while sampling and goes to VSS
for the hold, so the narrower device keeps Ron without body effect. Its
netlist was tried in place of circuits/sample_switch.spice and not kept.

Run: ``signoff sim signoff/arecto.toml switch --corner C`` at each corner,
schematic, with the bench that also prints the mid-level droop.

=========  ===========  ===========  ===========
Corner     Droop, rail  Droop, mid   Ron spread
=========  ===========  ===========  ===========
typ        0.0092       0.0054       3.7 %
slow_cold  0.0001       0.00001      7.4 %
fast_hot   0.87         0.56         2.1 %
=========  ===========  ===========  ===========

Cause of the miss: the well removes the body effect, so the device can be
narrower, but Ron at slow_cold still needs 0.62 um, whose off current with
0.9 V across it at fast_hot leaves 0.87 LSB.
