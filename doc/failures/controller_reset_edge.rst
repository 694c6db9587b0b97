Controller left in an unknown state by a reset without an edge
==============================================================

What failed
-----------
In the first pattern runs the controller in co-simulation never drove its
port mux select: cal_sel stayed unknown, which the bridge turned into 0, so
the macro ignored the calibration writes and ready never rose.

Cause
-----
rst_n was low from the start of the run and rose before the first clk edge.
The controller's flops reset on the falling edge of rst_n or on a clk edge
while it is low, and a signal that is low from time zero has no falling edge
in the logic simulation. The synchroniser therefore went from unknown to 1
without passing 0, and nothing was reset.

Fix
---
The benches hold rst_n low across two clk edges, which the port table now
asks of every user. Transistor flops reset on the level, so the standby and
supply benches, which run the controller as kit cells, were not affected.
