Read current ended by a slow cut
================================

What failed
-----------
At ss_0C_0v80 the read_path testbench (schematic) gave no sense enable at
codes 2 and higher within the 100 ns clk high time. The far-row bitline
stopped falling at a 40 mV split while x was still falling.

Cause
-----
The 4 um cut device (gate x) starts to close as soon as x leaves VDD. The
shared foot then rises, and the selected RWL with it, to about 0.25 V. At
ss 0 C this puts the read device well below threshold, so the bitlines stop
while the replica, whose copy of the cut stays on, keeps discharging x.

Fix
---
The cut is 16 um and the replica's copy is scaled with it, so the row stays
low until x has fallen well below VDD. Codes that do not fit the clk high
time remain at the slow corners (read_path_errors in the pending list).
