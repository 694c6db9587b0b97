Pattern run too long on the rebuilt read path
=============================================

What failed
-----------
With the rebuilt read path (dynamic row select, NAND input latch, timing
node with MIM code units) and calibration at 2.5 MHz, a pattern run at
tt_27C_0v80 (schematic, reduced array, controller in co-simulation) covered
the first 26.7 us of 58.3 us in 10.5 minutes and was stopped. On the earlier
read path the whole 127 us run at 1 MHz calibration took 12.7 minutes.

Cause
-----
Not found. The read_path testbench, which needs a 1 ns largest step to
follow 20 to 50 mV splits, also runs at about 50 s a simulated
microsecond, so the rebuilt core itself costs several times more a cycle.

Fix
---
None yet. The rebuilt read path is not in the sign-off until a pattern run
fits its 30 minute limit and the CPU budget.
