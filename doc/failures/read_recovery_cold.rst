Read recovery missing the next edge at ss 0 C
=============================================

What failed
-----------
At ss_0C_0v80 the read_path testbench (schematic) skipped every second
read: rde never rose at the next clk edge.

Cause
-----
After a read the sense amps reset only once x was restored and sae had
fallen, each through a single pfet, which took most of the 100 ns clk low
time. Until then the completion NAND held ndone low against its precharge
pfet, so ndone was still low when clk rose.

Fix
---
sae is a NAND of the timing stage and rde, so it falls as soon as rde does.
The sense amp reset pfets are two 1 um fingers a side, and the ndone
pull-down is gated by clk, so the precharge never fights it while clk is
low.
