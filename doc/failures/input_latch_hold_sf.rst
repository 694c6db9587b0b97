Input latches closing late at sf 0 C
====================================

What failed
-----------
The first hold bench moved the address and din together a hold time after
the clk source rose. At sf_0C_0v80 the first write of every hold time left
the far row as it was, from 8 ns (5.5 ns between the pins) down to 0 ns
(schematic periphery, reduced array with the extracted cell load). The reads
passed down to 2 ns at the sources.

In a rerun of the first four cycles with the nodes saved, the write wordline
of row 15 never rose, and d0_l followed the moved din.

Cause
-----
The latches close through pfet_01v8 edges, which are slowest at sf 0 C,
while the address and data paths are lvt. le_b rises through the eight clk_b
fingers 9.1 to 9.7 ns after the clk pin, and le falls 14.3 to 14.5 ns after
it. dle_b rises through the two fingers gated by le, and dle falls 33.7 to
33.9 ns after the clk pin. An address that moves before le has fallen
reaches the latch outputs, and the dynamic NOR then discharges the selected
row's select, which no later edge restores. A write then loses its row,
because the write wordline rises only 50 ns after the clk pin, while every
read still decided right with the address moved 1.5 to 2.3 ns after the clk
pin. A din that moves before dle has fallen is written in its place.

Fix
---
The hold bench moves the address and din at separate hold times, and the
datasheet states each hold at a margin over the least that the bench finds.
At sf_0C_0v80 the address must be held 10.3 ns and din 20.3 ns after the clk
pin, where every access at ff_70C_0v80 already holds with 4.1 and 16.1 ns,
the shortest times tried (``signoff sim signoff/sunretainsram.toml hold
--corner NAME``, schematic).

The latch enable then gained an nfet_01v8_lvt of 2 um on le and one on dle,
each gated by clk, which close the latches at clk rising ahead of the pfet
edges on le_b and dle_b. In the closing sign-off run the hold bench read and
wrote right at every hold time tried at sf_0C_0v80, down to 2.2 ns for the
address and 14.2 ns for din at the pins, against 10.3 and 20.3 ns before.
The datasheet times of the rows (16 and 28 ns at the sources) are kept, and
can come down to the new least figures plus a margin.
