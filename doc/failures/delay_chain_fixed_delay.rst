Delay chain gate stages swamp the bitline split
===============================================

What failed
-----------
The first delay chain discharged its timing node through one read-device
copy and detected it with four inverters ahead of a sae driver equal to the
rde driver. In the replica_delay testbench at tt_27C_0v80 (schematic) code 0
gave 8.5 ns from rde to sae and a bitline split of 664 mV, where the budget
asks for 35 mV at code 0 and 20 to 25 mV a code.

Cause
-----
At 0.8 V each loaded inverter stage takes 1 to 1.5 ns at tt and about 8 ns at
ss 0 C, while a read bitline of 25 fF falls at about 0.14 V/ns at tt. The main
footer and the replica footer both start from rde, so nothing in the main read
path is delayed to cancel the replica fall, the detector and the sae driver.
Only the code-dependent discharge of the timing node tracks the read current.

Fix
---
The chain was cut to one detector inverter and a sae driver at half the rde
driver size for half the load, and the timing node is discharged by three
read-device copies. Code 0 then gave 459 mV at tt_27C_0v80 and the code steps
became 17 to 23 mV. The fixed part of the split is still about ten times the
budget. Removing it needs a main read path delayed by a copy of the chain's
detector and driver stages, for example a footer started later than the
replica row, which changes the block interface.
