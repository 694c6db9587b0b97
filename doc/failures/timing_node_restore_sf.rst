Timing node not restored at sf 0 C
==================================

What failed
-----------
At sf_0C_0v80 the read_path testbench (schematic) read codes 2 to 7 wrong
(96 bits). The timing node x started the read at 0.51 V at code 2, so the
neighbour row's RWL never fell and SAE came as early as at code 1.

Cause
-----
The eight 1 um precharge fingers of x give a sixth of their ss 0 C current
at sf 0 C. After a read that ends at clk falling they could not restore x
and the code units (240 fF at code 2) within the clk low time. The bench
also switched the code pins 50 ns before the first read at the new code,
which grounds the new units' plates and drops x just before the read.

Fix
---
Sixteen precharge fingers. The code pins change at the clk fall after the
last read at the old code, which is what the controller does (it changes
the code a whole cycle before the first read of a probe). Codes 3 to 7 are
read at the 2.5 MHz calibration clock or slower, since their discharge
outlasts a 100 ns clk high time at ss 0 C and sf 0 C.
