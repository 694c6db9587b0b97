Systematic offset from the output latch load
============================================

With the first dout_latch (reset-side nand nfets twice the set-side ones) the sense amp decided
a 1 for inputs up to 12 mV the wrong way, and up to 23 mV once the latch nfets were enlarged
(sense amp offset deck run by hand, tt_27C_0v80, mean of 20 seeds).

The two sense amp outputs saw unequal gate loads, so r_b fell more slowly than s_b for the same
input.

The gates on s_b and r_b are now equal in pfet and nfet width, with a dummy pfet and nfet on r_b
for the dout driver that only s_b drives. The systematic offset is below 0.4 mV at every corner.
