Read path testbench misreading at 1.0 V
=======================================

What failed
-----------
In the crossings at 1.0 V the read_path testbench (schematic, nominal
devices) gave wrong dout bits at codes 0 and 1: 45 at tt_27C_1v00 and
sf_0C_1v00, 17 at ss_0C_1v00 and 8 at ff_70C_1v00, against a limit of 0.
Codes 2 to 7 read correctly. At tt_27C_1v00 the neighbour read at code 0
and both reads at code 1 returned the wrong value in columns 0 to 14, while
the far column always read correctly. The bitline splits at sae had the
right sign in every column (48 mV at code 0, 98 mV at code 1, 78 and
167 mV in the far column).

Cause
-----
The testbench, not the circuit. At 1.0 V a sense amp decides within about
1 ns of sae, and the completion of the far column ends the read 2 to 5 ns
after sae. The deck limits the time step to 1 ns, which is too coarse for
that regeneration. A rerun of the deck of the tt_27C_1v00 crossing, saving
the sense amp nodes, showed column 0 at the code 1 neighbour read (700 ns)
with rbl0 85 mV above rblb0 at sae and r_b0 falling, which is the wrong
decision. With a 0.25 ns largest step the same read gave s_b0 falling and
the correct dout. The whole deck rerun with a 0.25 ns largest step gave
0 wrong bits at tt_27C_1v00 and at ss_0C_1v00, with a code 1 split of
97.7 and 95.3 mV (97.8 and 106.0 mV with the 1 ns step). The pattern
testbench, which reads through the same core, gave 0 errors at ss_0C_1v00
and ff_70C_1v00.

Fix
---
None in this change. The read_path deck's largest time step must be about a
quarter of the sense amp's decision time at the highest supply, for example
0.25 ns, before its figures at 1.0 V count. The ff_70C_1v00 and sf_0C_1v00
crossings were not rerun with the finer step.
