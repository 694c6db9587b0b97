Sense amp offset from the latch nfets
=====================================

The first sense_amp had latch nfets of W 1 L 0.15 and an input pair of W 2 L 0.5. Its offset sigma
was 21 mV at tt_27C_0v80 (20 fixed-seed mismatch samples of a sense amp deck run by hand, inputs
swept by bisection), against a budget of 8 mV.

At 0.8 V the latch nfets start to conduct only after the input pair has left saturation, so a Vt
step on a latch nfet reaches the input divided by about 1.7 (1.5 at L 0.3), not by the pair's gain.
A larger input pair changed nothing, and the latch pfets and reset pfets contribute under 0.6 mV per
10 mV of Vt shift.

The latch nfets are now W 2 L 0.3, the input pair W 3 L 0.5 and the tail W 4. The offset sigma is
8.1 mV at tt_27C_0v80 (30 samples) and 7.3 mV at ss_0C_0v80 (20 samples), schematic. Longer latch
nfets lower it further but slow the regeneration at ss 0 C, and L 1 lets the gate-source charge of
one side pull the other output down.
