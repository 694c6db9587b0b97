Input latch with series pfets
=============================

What failed
-----------
With the row select made dynamic, the read_path testbench at ss_0C_0v80
(schematic) read row 15 in place of row 14 after every read of row 15. The
complement output of the a0 latch took more than 20 ns to rise, so the last
row was not deselected at clk rising.

Cause
-----
That edge was pulled up through a clocked inverter, two pfets in series. At
0.8 V and ss 0 C a pfet barely conducts, and a series pair of three fingers
each lifted about 16 fF at some 0.4 uA.

Fix
---
The latch is a pair of NAND gates that set and reset a cross-coupled NAND
pair, so every rising edge is one pfet and every series pair is nfets, and
the port mux is two NANDs into a NAND. Address pin to latch output is 5.0 ns
at tt_27C_0v80, 19.2 ns at ss_0C_0v80 and 29.1 ns at sf_0C_0v80 (read_path,
stage_setup_ns).
