Full array with the extracted bitcell in every place
====================================================

What failed
-----------
With the layout key on sram8t_cell, so that all 256 places of the full array simulated the
netlist extracted from the drawn cell, the full_array testbench at tt_27C_0v80 ended with
cal_fail high, code 7 and 32 wrong bits in the user reads. The same deck on the schematic cell
gave no error. That run used the first read and write timing (pulse generator, footer without
a read cut, delay chain with 0.42/0.15 copies of the read device), and the macro went back to
the schematic cell for its benches.

Cause
-----
The extracted netlist matches the schematic device for device. Its 14 transistors have the
schematic's sizes, every terminal is on the same node, the ports come in the same order and the
bodies are on vdd and vss. Only the junction areas differ slightly, because extraction splits a
shared diffusion between two fingers (a read drain of 0.315 um2 against 0.29 um2). What the
extracted cell adds is capacitance, 1.27 fF on each read bitline, 1.31 fF on each write
bitline, 1.13 fF on rwl, 2.37 fF on wwl and 1.26 fF on each storage node.

`cells/gen_levels.py` still added its wire estimate of 0.5 fF a cell pitch on every array line,
so each line carried the drawn capacitance and the estimate together. A read bitline carried
about 1.8 fF a pitch of line where the schematic cell had 0.5 fF, and a write wordline about
2.9 fF. The reduced array hides part of this, because the sram8t_load in 225 of its places also
carries the drawn capacitance. On the present read path the read_path testbench at tt_27C_0v80,
with the estimate still in place, split 60.3 mV at code 1 in the load columns and 102 mV in the
schematic far column (run rp7_tt). A diagnostic copy of that deck on the full array with every
cell extracted split 51.4 mV and read every word right at codes 0 to 7 (832 s).

The failing deck itself (its run.sp and extracted cell, with the controller built from the same
RTL) was run again with ngspice alone, which left trtol at 1 where the sign-off run had set
xtrtol to 3. It calibrated to code 1 with no wrong bit and cal_fail low (2347 s, 23,281 time
points against 15,739), and the stored state of all 256 cells at 40, 70 and 100 us was the
written checkerboard. The circuit of that netlist therefore wrote and read the array. The
failure points to the coarser time step of trtol 3 on the heavier lines, in reads that decide on
splits of tens of mV, and not to the drawn cell. Only this one pair of runs supports it. Which read went wrong at trtol 3 was not traced, because that run
saved no waveforms.

Fix
---
`cells/gen_levels.py` no longer puts 0.5 fF a cell pitch on the array lines, and the
write_path testbench lost the same estimate on its write bitlines and wordlines, because the
extracted cell and sram8t_load already carry the drawn line capacitance. The macro's
configuration gives sram8t_cell its layout again. On the present read path, every cell
extracted, the full_array testbench at tt_27C_0v80 calibrates to code 3 with no wrong bit
(run fa_ext_tt), where the schematic cell gave code 1. That run still uses xtrtol 3, so its
code may also move with the time step.
