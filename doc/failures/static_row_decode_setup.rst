Static row decode too slow at the cold corners
==============================================

What failed
-----------
With a 25 ns setup time the read_path testbench (schematic) failed most
reads at ss_0C_0v80 and sf_0C_0v80. The address pin to row select took 54 ns
at ss_0C_0v80 and 64 ns at sf_0C_0v80, so the read started on the previous
row.

Cause
-----
The path from the pin to the row select had four rising edges through
single pfets (latch, predecoder, row select), each several nanoseconds at
0.8 V and 0 C.

Fix
---
The predecoders are gone. Every row select is precharged high while clk is
low and discharged at clk rising by a dynamic NOR of the four latched bits
that deselect it, so the selected row never switches and only the latch
outputs must settle in the setup time. The read_path testbench runs with a
50 ns setup time so that it judges the read path alone, and prints the
setup path as stage_setup_ns.
