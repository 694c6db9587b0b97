Pattern bench with a setup below the least
==========================================

What failed
-----------
The first pattern run on the low-threshold periphery (sf_0C_0v80, schematic
periphery, extracted cell, reduced array, run pat_v5) applied the address
12 ns before clk at the sources. Calibration rejected codes 0 and 1 and gave
code 3, and five bits of the user reads were wrong. The transistor column
split 30 to 64 mV at code 3 in the reads of rows 0 to 14, where the read_path
bench splits over 110 mV at that code with a 50 ns setup.

Cause
-----
The address latch outputs had not fallen far enough below the threshold of
the row select's nfet_01v8_lvt inputs when clk rose, so the selected row's
dynamic select was partly discharged and its read wordline pull-down
weakened. The rows reached from the previous word through the most address
bits (row 8 after row 7) split least. The setup bench later found the least
setup at 13.9 ns at ss_0C_0v80 and 9.5 ns at sf_0C_0v80 at the pins.

Fix
---
The latch outputs were given 2 um output nfets, and the stimulus applies the
address 16 ns before clk at the sources, which the pins see as 16.9 ns at
ss_0C_0v80 and 18.5 ns at sf_0C_0v80. The same run at 17 ns (run pat_v6)
read every word, with a least split of 48.4 mV and an access of 56.3 ns at
sf_0C_0v80.
