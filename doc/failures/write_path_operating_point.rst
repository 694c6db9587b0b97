Write path testbench started from a failed operating point
==========================================================

What failed
-----------
In the first mismatch samples of the write_path testbench at ss_0C_0v80, six of the 16 far-row
cells held 1 instead of their initial 0 before the first write, and the flip time came out as
627 ns. The run log showed gmin and source stepping failing on the idle write wordlines.

Cause
-----
The predecoded lines of the idle rows (p0_0 to p0_2, p1_0 to p1_2) were left unconnected, so
their row selects had floating gates. ngspice then fell back to a transient start, in which the
cells settled to states set by their mismatch.

Fix
---
The idle predecoded lines are tied to VSS, and the testbench prints start_errors, the far-row
cells that lost their initial state before the first clk edge. The operating point now converges
by dynamic gmin stepping, and start_errors is 0 at all five corners.
