Write drivers released with the wordline
========================================

What failed
-----------
The design review of the architecture plan (section 3) found, by hand calculation at fs 70 C, that releasing the write
bitlines together with WWL upsets the written row. A released bitline is back above 0.6 V in
about 0.4 ns, while the 100 fF wordline takes about 2.5 ns to fall through its nfet, so for about
2 ns the row sees WWL high over two high bitlines.

Cause
-----
The pulse generator ended wde and wle from the same timer, with no check that the wordline had
fallen.

Fix
---
wde in write_timing stays high until a replica of one row's wordline stage, loaded with the access
gates of 16 cells and a pull-down half as wide as a row's, has fallen below a detector's threshold.
The write_path testbench (schematic periphery, extracted bitcell) measures wde falling 3.5 ns (ff_70C_0v80) to 22.7 ns
(sf_0C_0v80) after the far row's wordline is at 10 % of VDD.
