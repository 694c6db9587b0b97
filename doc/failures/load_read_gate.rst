Load cells with their read gates on a rail
==========================================

What failed
-----------
In a plain deck of the 16 checkerboard reads at code 1 with a 1 ns step
limit (sf_0C_0v80, schematic periphery, extracted cell, 16 ns setup, run
probe1), the transistor column split 32 to 38 mV in the reads of rows 0 to
14, where its other 15 cells are sram8t_load, and 69 mV in the read of row
15, whose 16 cells are all transistor cells. Calibration at sf 0 C in the
pattern bench therefore passes one or two codes later than the far row
alone would need.

Cause
-----
The load's read devices have their gates tied to vdd or vss, while a cell's
read gate is a storage node held by its pull-up and coupled down as its read
wordline falls. On a row of loads the 15 full read currents hold the read
wordline higher, and the one transistor cell, whose gate dips, loses more
of its current than it would among cells.

A copy of the load whose read gates were driven by an inverter like the
cell's, with its input on the opposite port, split 117 to 137 mV (run
probe2), because its small gate node dipped far more than a storage node.
With 4.3 fF added on each gate node, the storage node's share of the other
inverter's gates, the wiring and the access sources, the split was 57 to
67 mV in rows 0 to 14 and 69 mV in row 15 (run probe3).

Fix
---
Not made yet. The gate-node load of run probe3 adds four transistors to each
of the 225 loads, and the 16-read deck took 460 s against 247 s, which the
pattern bench's CPU budget cannot absorb today. The loads stay as they are,
which gives the transistor column of the reduced array less split than the
full array would, so the pattern's split and code at sf 0 C are pessimistic.
