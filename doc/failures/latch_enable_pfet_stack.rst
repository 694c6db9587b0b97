Latch enable through a pfet stack
=================================

What failed
-----------
The first macro's latch enable was a three-pfet stack (clk, rde, wde). Measured on its schematic
(design review of the architecture plan, section 2), le reopened 59 ns after RDEN fell at
ss_0C_0v80, and not within 55 ns at sf_0C_0v80, so the write command of the next cycle was never
latched at sf.

Cause
-----
At sf 0 C a pfet_01v8 gives 35 times less current than an nfet_01v8 of the same width (device
table of the architecture plan, section 6), and three in series give less again.

Fix
---
latch_enable pulls le_b low through a stack of three 6 um nfets (clk_b, rde_b, wde_b) and raises
it through one wide pfet of fourteen 1 um fingers. le is one more stage of twelve fingers. In the
write_path testbench (schematic periphery, extracted bitcell) le reopens 9.4 ns after clk falling at ff_70C_0v80 and 77.1 ns at
sf_0C_0v80, where it waits for wde to fall.
