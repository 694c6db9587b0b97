Delay code steps grown by the wide cut
======================================

What failed
-----------
With the 48 um cut and footer and the 8 um row pull-downs, the read_path
testbench (schematic, runs acc_a1_CORNER) held every row, but the split at
code 0 rose to 48 to 62 mV (28.5 mV at tt before) and the step from code 1
to code 2 grew to 39 mV at tt_27C_0v80, 50 mV at ff_70C_0v80 and 46 mV at
fs_70C_0v80, against the plan's 20 to 25 mV. The floor at code 1 fell to
0.522 V at ff_70C_0v80.

Cause
-----
The cut's gate is the timing node x, so the wider cut added its gate
(about 50 fF, estimated from the gate area) to x, and the row pull-down on
its static gate now carries more current for the same replica. Both
lengthen the discharge of the bitlines at each code.

Fix
---
Fourteen read-device copies discharge x in place of ten, with the replica
row scaled to fourteen read currents. At ss_0C_0v80 code 0 then gives
50.1 mV, code 1 72.1 mV and each step 21 to 30 mV (run acc_a2_ss).

The change belongs to a read access attempt that is not part of the macro
as it stands (read access note, section 5).
