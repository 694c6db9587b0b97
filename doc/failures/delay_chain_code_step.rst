Delay code not monotonic
========================

What failed
-----------
With the same transmission gate (0.42 um nfet and pfet) on every code bit,
the replica_delay testbench at tt_27C_0v80 (schematic) gave a smaller split at
code 4 than at code 3 (480 mV against 482 mV), and code 2 added only 12 mV
over code 1.

Cause
-----
The gate of the 4-unit bit has the same resistance as that of the 1-unit bit,
so its load follows the timing node too late to slow the fall.

Fix
---
The switch widths were scaled with their loads (0.42, 0.84 and 1.68 um).
The same testbench then gave monotonic steps of 17 to 23 mV at tt_27C_0v80.
