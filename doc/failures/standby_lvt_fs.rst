Standby over its limit at fs 70 C
=================================

What failed
-----------
On the periphery with lvt drivers the standby benches (schematic, whole
macro, controller as kit cells) gave the currents below against the limit
of 1.5 uA. Both states meet it at ff_70C_0v80 and miss it at fs_70C_0v80.

=========================================  ===========  ===========
State                                      ff_70C_0v80  fs_70C_0v80
=========================================  ===========  ===========
pins low, code 2 (standby)                 1.128 uA     1.741 uA
every pin high, dout 0x0000, code 7        1.309 uA     2.077 uA
(standby_high)
=========================================  ===========  ===========

Cause
-----
Every lvt pfet below is off in every standby state, or whenever its pin is
at one level. The read group (rde driver, 4 um at L 0.5) rises from 0.088
to 0.260 uA from ff to fs 70 C, and the delay group (the sae driver and the
n1 pull-up, 5 um at L 0.5) from 0.109 to 0.324 uA. That is 22 nA per um at
ff 70 C and 65 nA per um at fs 70 C, three times and not the 2.4 times that
the sizing assumed. The input latch pull-ups at L 0.75 (24 um off with the
pins low, 30 um with them high) add about 0.27 and 0.36 uA more to the latch
group at fs than at ff, about 16 nA per um against 4.8. The other groups,
mostly pfet_01v8 off current, draw about 0.8 uA at both corners.

Fix
---
Not made yet, since it changes the cells. The sae and rde drivers and n1 at
L 0.75 would save about 0.4 uA at fs 70 C, and the pin-following pull-ups of
the six input latches as pfet_01v8 fingers or at a longer channel about as
much again, at a cost in setup time that the setup bench must then show.
The rows standby_pins_high (ff and fs 70 C) and standby_leakage_fs hold
the macro to the limit in both states.
