Delay code load on MOS capacitors
=================================

What failed
-----------
The first delay chain of the rebuilt read path loaded the timing node x with
nfet gate capacitors (W 4, L 2) switched at their source and drain, with an
nfet clamp to x on each bit that was off. In the read_path testbench at
tt_27C_0v80 (schematic) each code added only about 0.5 ns to the fall of x,
and the split went 25, 19, 19, 20, 16, 22, 29 and 30 mV over codes 0 to 7.

Cause
-----
The nfet clamp left the plates of the bits that were off near 0.35 V, so
their capacitors sat in depletion and loaded x by about the same amount as
those that were on. A gate capacitor also falls out of inversion over the
swing of x that sets the split.

Fix
---
Each code unit is now a MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 120 fF),
with an nfet that grounds its bottom plate when the bit is on and a pfet that
ties the plate to x when it is off. The same testbench gives 18.6, 47.4, 81,
114, 150, 185, 221 and 257 mV at tt_27C_0v80.
