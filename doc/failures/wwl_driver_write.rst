Write wordline too slow to write the array
==========================================

What failed
-----------
In the first pattern run at tt_27C_0v80 (schematic, reduced array, 1 MHz
calibration) the controller ended with cal_fail high and code 7, and 44 bits
of the far column and far row read back wrong. The write wordline of the
selected row rose to only 0.41 V before the write pulse ended, so no cell was
written and each held its power-up state. The runs at ff_70C_0v80 and
fs_70C_0v80, with fast pfets, wrote and read without error.

Cause
-----
The row driver's wwl stage had a 3 um pfet, sized for an access gate of a
small cell. The bitcell's access devices are four fingers of 0.55/0.25 a side,
4.5 fF of gate a cell, so a write wordline carries about 80 fF with its wire.
At 0.8 V a 3 um pfet_01v8 needs about 6 ns to charge that at tt, and the
12 ns write pulse, whose own enable rose slowly through a 6 um driver, ended
first.

Fix
---
The wwl pull-up is now 8 um with a 2 um pull-down and a 2 um NAND stack, the
wle driver in the pulse generator 10/3 um, and the write timer's long-channel
nfet 3 um long instead of 2. In a 7 us run of the same deck at tt the write
wordline stays above 0.72 V for 19 ns of each write. The 8 um pfet leaks
about 11 nA a row at ff 70 C with the wordline low.
