Supply current above the limit on the rebuilt read path
=======================================================

What failed
-----------
The supply bench at tt_27C_0v80 (schematic, whole macro, controller as kit
cells) gives 10.09 uA against the specification's 8 uA and the design budget
of 7.3 uA. It reads a word in every 5 MHz cycle at delay code 2, and every
read flips all 16 dout bits. Four block groups exceed their share: the sense
amps and output latches (3.38 uA against 1.75), the input latches and latch
enable (2.28 against 0.75), the delay chain and SAE driver (1.99 against
1.00) and the row drivers (1.15 against 0.50).

Cause
-----
A rerun of the first eight reads of the bench deck, with a 0 V source on
each part of these blocks and abstol 1 nA so that those sources converge,
places the charge as the table below shows. Its group totals agree with the
bench within 1 %. No part carries a static current or a keeper that fights
its driver. Each figure is a node capacitance switched once a cycle at
0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Part
     - Current (uA)
     - Charge a cycle (fC)
     - What switches
   * - x precharge
     - 1.18
     - 236
     - the timing node and its code units (code 2) swing rail to rail
   * - sense amp xs and xr reset
     - 1.10
     - 219
     - both inner nodes of 16 sense amps discharge in every read
   * - sense amp output reset
     - 1.09
     - 218
     - the deciding output of 16 sense amps, loaded by 8.7 um of output
       latch gate
   * - row select precharge
     - 1.01
     - 202
     - 15 row selects discharge at clk rising and precharge while clk is low
   * - input latch set and reset
     - 0.95
     - 191
     - the set or reset node of all 22 input latches pulses in every cycle,
       whether its data changes or not
   * - SAE driver
     - 0.65
     - 131
     - sae with the tails and resets of 16 sense amps
   * - le driver
     - 0.63
     - 126
     - le with 132 um of input latch gate
   * - dout driver
     - 0.63
     - 125
     - eight dout pins rise in every read
   * - rde driver
     - 0.51
     - 101
     - rde with the footer, precharge and row restore gates
   * - the rest
     - 2.36
     - 473
     - 14 smaller parts of these blocks, the bitline precharge, replica row,
       write path, controller and array

A run of the same eight reads at code 1, at the bench's own settings, gives
9.50 uA against 10.11 uA at code 2 in the run above. The timing node then
carries one code unit less (delay group 1.53 uA) and the bitlines split less
(bitline group 0.21 uA). Every read was correct in both runs.

Fix
---
None made. Every large part is charge that the read path's timing, its
sense amp sizing or its latch structure sets, so any cut changes a block
beyond its supply current and must be rerun against the read path, write
path and sense offset rows. The changes that would cut the most, with the
saving estimated from the charges above, are these:

- Open the 16 data input latches only for a write. Their set and reset
  pulses and 16 of the 22 latches' le load go, about 0.7 and 0.45 uA.
- Select rows with a static decode that switches only the old and the new
  row, about 0.9 uA. It puts a pfet edge back between the address and the
  wordline at ss 0 C, which the dynamic row select removed.
- Halve the output latch's gates on the sense amp outputs (8.7 um on each,
  the dout driver and reset side with their load match), about 0.35 uA, at
  the cost of dout speed, which read_access at ss 0 C cannot spare today.
- Run the supply bench at the code that calibration gives at tt. If that
  is code 1, the bench gives about 0.6 uA less. No pattern run on the
  rebuilt read path has shown the calibrated code yet.

The first two together would bring the bench to about 8.0 uA at code 2,
and about 7.4 uA at code 1.
