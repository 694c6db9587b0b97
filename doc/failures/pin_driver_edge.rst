Bench pin driver slower than stated
===================================

What failed
-----------
The pin driver of the pattern and macro benches (one pfet_01v8 gate of
W 24 and one nfet_01v8 of W 6, L 0.15) was described as giving edges under
2 ns into 30 fF at ss 0 C. A deck of the driver alone into 30 fF at
ss_0C_0v80 (kit models as signoff includes them, schematic) gave a rising
edge of 6.5 ns (10 to 90 %) and a falling edge of 0.7 ns. Every clk, address
and data edge of those benches therefore rose three times slower than the
verification plan allows at ss 0 C.

Cause
-----
A single wide pfet gate carries less than half the current per um of a
W 1.0 finger at 0.8 V in the cold slow corner (architecture section 6), so
24 um of one gate gives about as much as 10 fingers.

Fix
---
benches/pin_driver.inc, which every macro bench now includes, draws the
pull-up as W 1.0 fingers (m=40 on the kit device) and the pull-down as
W 4. Into 30 fF at ss_0C_0v80 it rises in 1.9 ns and falls in 1.4 ns.
