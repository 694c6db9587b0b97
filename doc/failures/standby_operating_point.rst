Operating point of the whole macro does not converge
====================================================

What failed
-----------
The first standby run at ff_70C_0v80 spent 15 minutes in ngspice's dynamic
gmin stepping without finding the operating point of the whole macro (full
array, periphery and the controller as kit cells) with every storage node
held by .ic.

Cause
-----
Not isolated. The same core with the reduced array and no controller finds
its operating point at tt in 74 iterations, so the hold of 512 storage nodes
together with the kit cells' latches is the likely cause.

Fix
---
The standby and supply benches start the transient from their initial
conditions (uic): the supply is at its full value from time zero, every
storage node starts at its checkerboard rail, and the controller is reset by
rst_n. The standby run then takes 107 s, and every storage node ends within
50 mV of its rail.
