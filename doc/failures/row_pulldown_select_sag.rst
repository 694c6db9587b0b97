Wide row pull-down on the dynamic row select
============================================

What failed
-----------
With the read wordline pull-down of every row widened from 2 to 8 um, the
cut and footer from 16 to 48 um and the replica scaled with them, a copy of
the read_path testbench at ss_0C_0v80 (schematic, codes 0 to 2, run
acc_a1_probe_ss) still held the selected read wordline at 0.13 V and gave
the same peak read current of 0.17 uA. The replica wordline fell to
0.06 V, so the timing node ran ahead of the bitlines and the least split at
code 1 fell from 58.5 to 40.6 mV.

Cause
-----
The pull-down's gate was the dynamic row select, held only by a long
0.42/1.0 keeper. As the row fell, the pull-down's gate charge pulled the
select from 0.80 to 0.67 V, so the wider device gave no more current. The
replica's select is a static gate and did not sag.

Fix
---
The pull-down's gate is a static copy of the select (two inverters, the
first of them the keeper's), which stays within 30 mV of vdd in the read.
The same testbench then gave a low level of 0.058 V, a peak read current of
0.90 uA and sense enable 25.4 ns after the wordline (60.2 ns before).

The change belongs to a read access attempt that is not part of the macro
as it stands (read access note, section 5).
