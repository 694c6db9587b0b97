Read path past the clk high time at ss 0 C with low passives
============================================================

What failed
-----------
At the crossing ss_0C_0v80_rclow (ss, 0.8 V, 0 C, low resistors and
capacitors) the read_path testbench (schematic) gave 80 wrong dout bits
over its 16 reads, and signoff voided the run because the measures of codes
4 to 7 found no sae edge. Codes 0 to 2 read correctly. sae rose 36, 60 and
83 ns after rde at codes 0 to 2 and 105 ns after it at code 3, past the
100 ns clk high time, and at codes 4 to 7 it did not rise before clk fell.

Cause
-----
The same failure as at the sign-off corner ss_0C_0v80. A run of
``signoff sim signoff/sunretainsram.toml read_path --corner ss_0C_0v80
--samples 0 -j 1`` on the same netlists gave the same 80 wrong bits and the
same void run, with sae 97 ns after rde at code 2 and no sae before clk fell
at code 3. The low MIM capacitance of the crossing shortens each code step
(83 against 97 ns at code 2) but not enough to bring code 3 inside the clk
high time. The timing node discharges through read-device copies near
threshold at 0.8 V and 0 C, which also sets the read access at that corner.

Fix
---
The read_path testbench reads codes 3 to 7 at the 1.25 MHz calibration
clock, where the controller uses them, and the datasheet limits the
calibration clock to that (failure note on calibration at ss 0 C).
