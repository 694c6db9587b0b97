Slow set path of the output latch
=================================

The first dout_latch took dout from an inverter on qb. A read of a 1 went through three stages
(q rising, qb falling, dout rising), two of them pfet edges, and sae to dout took 27 ns at
ss_0C_0v80 (column_read), against about 15 ns for the sense amp, the latch and the driver.

pfet_01v8 at ss 0 C and 0.8 V carries about 0.23 uA per um, roughly 35 times less than the nfet,
and the q pull-up only starts once s_b is below 0.2 V.

dout is now driven by a nand of s_b and qb, so s_b pulls dout high directly and each read path has
one pfet edge. The nfet on s_b is 3 um because the losing s_b sags to 0.68 V until the reset. sae
to dout is now 17.1 ns at ss_0C_0v80 and 6.4 ns at tt_27C_0v80 (column_read, schematic), still
about 2 ns over the budget at ss 0 C.
