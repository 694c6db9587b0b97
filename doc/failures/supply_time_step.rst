Supply run with a coarse time step
==================================

What failed
-----------
In the sign-off run on the first read path, the supply bench at tt_27C_0v80
(schematic, whole macro, controller as kit cells) gave no figure (current_ua
printed as 1e6): 14 storage nodes of row 15 were off their rails at the end,
and both reads of word 15 returned 7 wrong bits. On the rebuilt read path
the same bench printed 10.7 uA with every cell at its rail, but 144 of its
512 dout bits were wrong, and the figure did not look at them.

Cause
-----
The deck ran at reltol 3e-3 with ngspice's default trtol of 7 (xtrtol only
acts on decks with XSPICE devices) and a 100 ns step limit.

On the first read path, a rerun with the nodes of row 15 saved shows one
70 ns step at 3.89 us, in the clk high time of a bypass edge with every
wordline low, in which seven cells of row 15 flipped together with the
latched ce and we. No circuit can do that with its wordlines low. The
solver converged to another state of the bistable nodes in one long step.

On the rebuilt read path, a rerun of the first read shows the sense decision
and the completion latch crossed in steps of 5 to 9 ns. ndone went from 0 to
0.93 V in one 8.7 ns step while clk was still high, so rde rose a second time
in the same cycle, and the following reads missed. The same window at
trtol 1 gives one read a cycle, with ndone low until clk falls.

Fix
---
The supply deck sets trtol 1 and a 10 ns step limit, and current_ua now
fails on a wrong dout bit as well as on a cell off its rail. On the rebuilt
read path the bench then reads all 32 words correctly and gives 10.09 uA.
The same bench on a copy of the first read path's cells also measures: it
reads every word, keeps every cell at its rail and gives 17.77 uA
(``signoff sim signoff/sunretainsram.toml supply --corner tt_27C_0v80``,
schematic).

The setting was checked against a tight run (reltol 1e-3, trtol 1, 2 ns step
limit) of the same deck up to the end of the fourth read. Over the four read
cycles the total charge agrees within 0.25 %, every group within 0.8 %
(the array's 1 nA within 4 %), dout is the same at every sample, and the dout
crossings agree within 0.74 ns. The supply run takes about 15.7 minutes in
place of 10.9.
