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
Five changes cut the charge of a read, each with its sizing reason beside
the devices. None of them changes the order of the read's edges, and the
supply bench itself is unchanged (code 2 through the bypass). The changes
are listed below with the part of the table above that each one cuts.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Block
     - Change
     - Part cut
   * - latch_enable, input latches
     - The 16 data latches take their own enable, dle, which is high only
       while le is high and the we pin (or cal_sel, in calibration) asks
       for a write. The le driver is sized for the six control latches.
     - the set and reset pulses of 16 latches and 16 of the 22 latches'
       le load
   * - dout_latch
     - The pull-ups on the sense amp outputs are two 1 um fingers in place
       of one 4 um gate (dout) and one 3 um gate (qb), with the load match
       trimmed to 0.84 um.
     - 2 um of gate on each sense amp output
   * - sense_amp
     - One output reset finger a side in place of two.
     - 32 um of gate on sae
   * - row_driver
     - One idle-row pull-up finger in place of two, and a write wordline
       NAND of 1 um and 0.42 um on sel. The write timing's replica stage
       follows.
     - 3.2 um of gate on each of the 15 row selects that switch
   * - delay_chain, replica_row
     - Seven read-device copies on 60 fF code units in place of ten on
       120 fF, eight precharge fingers in place of sixteen, and a replica
       row of seven read currents.
     - about half of the timing node's swing charge

Each change was rerun as the table below shows (schematic). The read_path,
write_path and column_read benches pass at every corner that was run, and
the input-latch and timing figures are given in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Netlists
     - Supply (uA)
     - Run and group figures
   * - before the cuts, read ended at the far column's completion
     - 10.09
     - table above and README, section 2
   * - first four changes
     - 8.41
     - ``signoff sim signoff/sunretainsram.toml supply --corner
       tt_27C_0v80``: latch 1.10, sense 3.16, delay 1.93, row 0.99, read
       0.65, bitline 0.35, replica 0.14, ctrl 0.08 uA, no wrong bit
   * - all five changes
     - 7.72
     - the same command: latch 1.10, sense 3.15, delay 1.38, row 0.99, read
       0.61, bitline 0.30, replica 0.11, ctrl 0.08 uA, no wrong bit and
       every cell at its rail

Against the first run of the bench, the first four changes took 1.18 uA
off the latch group (data latches), 0.22 off the sense group (output latch
and sense amp reset), 0.16 off the row group and 0.06 off the delay group
(sae load). That run was made on the read path that still ended the read at
the far column's completion. The bench on the present read path before the
cuts has no figure, because its run was ended by the kernel for lack of
memory, so each share is taken against the earlier read path. The delay
chain and replica change, between the last two runs, took 0.55 uA off the
delay group, 0.04 off the replica and read groups each, and 0.04 off the
bitline group, whose split at code 2 is now smaller.

The delay chain was first cut to five copies on 60 fF units. read_path at
ss_0C_0v80 then gave 16 wrong bits: the cut gate and the sense-enable input
load x whatever the number of copies, so RWL to SAE at code 1 grew from
60.2 to 78.1 ns, and SAE at code 2 came after the read had ended. Seven
copies give steps of 19 to 28 mV a code at ss 0 C and RWL to SAE of
56.7 ns at code 1 there.

The data enable opens as fast as a data latch's own port mux. In a copy
of the write_path run deck with dle and d0_l saved, at ss_0C_0v80, we
rising together with din reaches the latch output d0_l in 26.3 ns, and din
alone, with we already high, also in 26.3 ns. At sf_0C_0v80, in a write
that follows a write, le reopens 79 ns after clk falls, because the write
drivers release late, and din reaches d0_l 32 ns after the next clk rises,
while the latch is still open; write_path writes it. dle closes through
le, so it falls 36.9 ns after clk rises at ss 0 C and 42.6 ns at sf 0 C,
against 15.1 and 18.8 ns for le, and din must be held that much longer
than the address. A version that closed dle on clk_b with le_b (22.2 ns at
ss 0 C) lost that second write at sf_0C_0v80, because the data latch then
had 23 ns to pass din before clk_b shut it. That version was taken back.

Three cuts were not made:

- A static row select that switches only the old and the new row. A static
  decode took 54 and 64 ns from the address pin to the row select at ss and
  sf 0 C (failure note on the static row decode), more than the 40 ns setup
  of the pattern benches.
- Halving the output latch's gates. The finger change above takes 2 um off
  each sense amp output and leaves dout faster at ss 0 C (SAE to the last
  dout 22.7 ns against 25.3 ns).
- Running the supply bench at the code that calibration gives. The bench
  stays at code 2.
