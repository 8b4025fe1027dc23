Switch droop, attempt 3
=======================

Circuit: two NMOS halves in series, 3 um on the input side and 0.8 um on the
plate side, in the isolated p-well, with the middle node tied to the
reference divider's mid tap (VREF/2) during the hold (commit 8c2828b,
circuits/sample_switch.spice).

Run: ``signoff sim signoff/arecto.toml switch --corner C`` at each corner,
schematic.

=========  ===========  ===========  ===========
Corner     Droop, rail  Droop, mid   Ron spread
=========  ===========  ===========  ===========
typ        0.0081       0.00001      5.8 %
slow_cold  0.0001       0            11.4 %
fast_hot   0.73         0.0015       2.8 %
=========  ===========  ===========  ===========

Why the rail case is out of reach: with the plate held at 0.04 V the inner
half sees 0.46 V across it for the whole hold. Ron of 3 kOhm at slow_cold
needs at least 0.5 um of inner device even with an ideal outer half, and at
ff and 85 C that leaks 0.32 nA/um, which leaves at least 0.45 LSB over
8.3 us. A longer channel leaks more in this kit, and holding the middle node
at the 1/4 tap instead gave 0.53 LSB. In a conversion the plate reaches
mid-level within the first steps, where the droop is 0.0015 LSB.
