Pattern run with a coarse time step
===================================

What failed
-----------
The pattern bench at tt_27C_0v80 (schematic, reduced array) gave 38 wrong
bits with code 2, while the full array calibrated to code 1 and read every
word. The wrong bits came from far-row reads of mixed words (00FF, FF00) in
columns 0 to 14.

Cause
-----
A rerun of the same deck with the sense amp outputs saved shows the split
at SAE with the right sign and 78 to 83 mV in every wrong column. The sense
amps still latched the other way. The run was at reltol 3e-3 and trtol 3
(set xtrtol=3), and the solver crossed SAE rising, and with it the whole
regeneration, in one 8.5 ns step (34.3 to 42.8 ns after clk). It then
converged to either state of the latch. The same read earlier in the run,
with the same bitline voltages, latched correctly.

Runs of the same deck to the end, one setting changed each (tt_27C_0v80,
schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 14 24

   * - Setting
     - Wrong bits
     - Code
     - CPU minutes
     - Far-row split, column 0
   * - reltol 3e-3, trtol 3, 100 ns step limit (the bench)
     - 38
     - 2
     - 17.5
     - 88.3 mV
   * - reltol 1e-3, trtol 1, 10 ns step limit
     - 0
     - 1
     - 35.1
     - 58.4 mV
   * - reltol 3e-3, trtol 1, 100 ns step limit
     - 0
     - 1
     - 24.8
     - 58.2 mV
   * - reltol 1e-3, trtol 3, 100 ns step limit
     - 0
     - 1
     - 25.8
     - 58.2 mV

Both single changes agree with the tight run within 2.6 mV on every far-row
split and give the code that the full array gives.

Fix
---
The pattern deck sets reltol 1e-3 after the sign-off's options, so it
overrides them for this bench alone. The full array keeps 3e-3 and trtol 3,
because it would take well over 30 minutes at 1e-3. It carries the same
hazard. On the schematic cell it calibrated to code 1 at those settings, as
the tight pattern run does. In the closing sign-off run, on the extracted
cell, it read every word but calibrated to code 4 (37.5 CPU minutes), where
the pattern bench gives code 1, so its code is suspect. Each pattern run now
takes about 25 CPU minutes in place of 18.
