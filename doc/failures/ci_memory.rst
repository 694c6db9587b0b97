Standby run killed for memory in the full sign-off run
======================================================

What failed
-----------
In the first full sign-off run on eight cores the standby run at
ff_70C_0v80 was killed by the kernel's out-of-memory handler (ngspice exit
code -9), so standby_leakage had no value. Run alone, the same bench gives
0.838 uA.

Cause
-----
ngspice keeps a copy of the kit's binned models for every device, so a run
of the whole macro (full array, periphery and the controller as kit cells)
peaks at 5.8 GB, the full_array run at 4.1 GB and a pattern run at 2.1 GB.
With eight runs at once, the standby and supply runs started while five
pattern runs and the full array were still going, which needs about 28 GB of
a 24 GB machine.

Fix
---
`make signoff` runs at most five simulations at once (signoff run -j 5), so
the worst mix, three whole-macro runs and two pattern runs, stays near
20 GB.
