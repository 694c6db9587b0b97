Input latch too slow at the slow corner
=======================================

The first input_latch (transmission gates of 0.42/0.84 um, output inverters with 1 um pfets) gave
latch_errors = 5 at ss_0C_0v80 in column_read, with q 20 to 40 ns behind its input.

Above about 0.2 V each transmission gate passes a rising edge through its pfet alone, which is near
threshold at ss 0 C, and the 1 um pfets lifted the 10 fF outputs in about 15 ns.

The gate pfets are now 3 um with 1 um nfets, and the output inverters have 3 um pfets.
latch_errors is 0 at tt_27C_0v80, ss_0C_0v80 and sf_0C_0v80 (column_read, schematic).
