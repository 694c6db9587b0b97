Read ended by the far column alone
==================================

What failed
-----------
A pattern run at tt_27C_0v80 (schematic, reduced array, run p3_tt)
calibrated to code 3 where the read_path testbench gives a 47 mV split and
no error at code 1. In the code 1 probe every read of an even word left
dout 0 to 14 at the previous word, while dout 15 followed.

Cause
-----
rde ended as soon as the far column's sense amp had decided. In the reduced
array the far column holds transistor cells in every row and split 82 mV at
code 1, against 49 mV in the other columns, so it decided first and the
precharge and the sense amp reset started before the other columns had
resolved. A mismatch draw that speeds up one column does the same.

Fix
---
The read ends at clk falling (read_timing), so every column has the whole
clk high time to decide. The least clk high time is a datasheet figure.
