Calibration failing at ss 0 C at 2.5 MHz
========================================

What failed
-----------
A pattern run at ss_0C_0v80 (schematic, reduced array, run p5_ss) ended
calibration with cal_fail at code 7, and every user read gave no sense
enable.

Cause
-----
The controller registers dout at the clk fall of the cycle in which the
read fired. At ss 0 C the first probe, code 4, fires sae 172 to 181 ns after
clk rising, so with a 200 ns clk high time some bits of dout were still
moving when they were registered. The probe failed, the search moved up to
codes 6 and 7, whose sae comes after clk falls, and the verify read at
code 7 failed too. The read_path testbench had read dout just before the
next edge, which hid the late capture.

Fix
---
Calibration runs at 1.25 MHz (400 ns clk high), where code 7 decides
within the clk high time at ss 0 C. The read_path testbench reads the
longer codes at that clock and takes dout at clk falling, as the controller
does. The calibration clock limit is a datasheet figure.
