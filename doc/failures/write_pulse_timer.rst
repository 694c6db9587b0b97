Write pulse set by a device current
===================================

What failed
-----------
The first macro's write pulse came from a long-channel nfet timer (0.42/3.0) and a latch enable
set through pfets. Measured on its schematic (design review of the architecture plan, section 2),
at ss_0C_0v80 the write wordline stayed high for 64 ns and wde for 147 ns, so the input latches
could not reopen before the next 5 MHz edge and the following read ran as a write. At sf_0C_0v80
the timer node never rose and no write took place.

Cause
-----
The pulse width followed the absolute current of one long device, which moves by more than a
decade across the corners at 0.8 V, and every edge of the window was a pfet edge.

Fix
---
write_timing ends the write wordline enable at clk falling. It raises the enable only after a
replica write bitline (half of a driver's stack into the junctions of 16 cells) has tripped, and
holds wde until a replica of one row's wordline stage has fallen. The write_path testbench
(schematic periphery, extracted bitcell) gives the write wordline low 102.7 to 129.7 ns after clk
rising over the five corners, and no write errors.
