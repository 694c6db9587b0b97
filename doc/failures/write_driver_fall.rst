Write bitline fall at the slow corner
=====================================

With 3 um nfets in each nand stack, wbl fell to 10 % of VDD in 5.4 ns at ss_0C_0v80 (column_read),
over the 5 ns budget. The nfets are now 4 um, and the fall takes 3.5 ns there.

At sf_0C_0v80 the same bench first gave 7.9 ns, because d changed 10 ns before wde and the
0.84 um pfet of the d_b inverter needs about 25 ns to lift d_b at sf 0 C. The bench now sets d
50 ns ahead of wde, and the fall takes 2.6 ns. In the macro d is latched during the low clock
phase, so it leads wde by far more.
