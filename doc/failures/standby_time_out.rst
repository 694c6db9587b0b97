Standby run over its time limit
===============================

What failed
-----------
The standby bench at ff_70C_0v80 (schematic, whole macro, controller as kit
cells) was stopped by ``signoff sim`` after 30 minutes without a result. The
same bench took 107 s on the first macro.

A rerun of the first microsecond alone (benches/tolerance_window.py on the
same run folder, with ``.option acct``) had printed nothing and written no
waveform after 8.5 minutes, and was stopped. So most of the time is spent
before or near the start of the transient, not over the 16.8 us that the
bench simulates.

Four runs separated the changes of that time. The bench with the macro top
gave 0.842 uA in about three minutes, with either pin driver. The rig that
connects the core and the controller directly, with a 0 V source on each
block group's supply, gave no result within 5 and 7 minutes, with either
pin driver and dout load.

Cause
-----
In that rig the ten groups drew through 0 V sources from one bench source,
so the node between them connected to nothing but eleven voltage sources.
ngspice's KLU solver even refuses an .ic on such a node, because its matrix
row holds no element of its own ("The needed element doesn't exist in the
matrix").

Reruns of the first 30 ns of the stopped deck (same cells and rig, every node
saved) show the cost. With the rig, 97 time points were accepted and 28
rejected in 3920 Newton iterations, and from 23 ns on the step cycled
between 0.05 and 0.2 ns. With the group ports wired to vdd and no 0 V
source, the same 30 ns took 37 accepted and 4 rejected points in 431
iterations. Both runs reach the same state (at 29 ns no node differs by
more than 0.13 V), so the circuit is not what differs, the equations are.

The start itself is not the cause. Every storage node started from its .ic
in both runs. Giving the supply nodes an .ic at vdd made the start slower,
and a 1 nA abstol did not remove the rejected steps. On the rebuilt read
path the rig with the shared node happened to run (109 s), but with 0 V
sources added inside the cells for a finer split it covered 575 ns in
5.5 minutes. A cell's own vdd port stalls the same way once 0 V sources
feed every transistor source in the cell and only the transistor bodies
are left on it.

Fix
---
Each block group and the controller have their own source at vdd, and the
total is the sum of the group currents. With only that change the stopped
deck ran its whole 16.8 us in 94 s. On the rebuilt read path the standby
bench gives 1.239 uA in 108 s (``signoff sim signoff/sunretainsram.toml
standby --corner ff_70C_0v80``, schematic), the same figure as the macro
top, and every group's current beside it. A test checks that no node of the
rig joins voltage sources alone.
