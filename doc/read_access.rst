=====================================
sunretainsram read access at ss 0 C
=====================================

A read of sunretainsram passes six stages. While clk is low the input
latches pass the address to the row decoder (the setup). At clk rising the
read timing raises rde, which turns on the shared footer under the row
pull-downs, so the selected read wordline (RWL) falls. Each column's read
bitline then discharges through the read device of its selected cell, while
the timing node x discharges through read-device copies into the replica
wordline. x closes the cut in series with the footer, which ends the read
current, and then fires sense enable (SAE) through a skewed inverter, a NAND
with rde and a wide pfet driver. The StrongARM decides and sets the output
latch, which drives dout.

The read access is measured from the address change at the pin to the last
dout bit at 50 %, with clk rising one setup time later. The specification's
limit is 60 ns at 0.8 V, ss, 0 C. Every figure in this note comes from
ngspice on the schematic netlists (no extracted layout), in the run named
beside it. The stage figures are read at delay code 1, the code that
calibration gives when code 0 passes.

1. Stage table at ss 0 C
========================

The table gives each stage at ss_0C_0v80 against the budget of the
architecture plan (section 5). The rebuilt read path is the design before
the two attempts of section 4, measured by ``signoff sim
signoff/sunretainsram.toml read_path --corner ss_0C_0v80`` (run rp7_ss,
repeated as acc_probe_ss with a copy of the testbench that reads codes 0 to
2 only). The two attempts are measured by the same command with ``-j 1
--out build/signoff/acc_a1_ss`` and ``--out build/signoff/acc_a2_ss``.

.. list-table::
   :header-rows: 1
   :widths: 30 11 10 15 17 17

   * - Stage
     - First macro
     - Budget
     - Rebuilt read path
     - Wide read wordline (acc_a1_ss)
     - Faster sense enable (acc_a2_ss)
   * - address pin to latched address (setup)
     - 67 ns
     - 22 ns
     - 19.2 ns
     - 19.2 ns
     - 19.2 ns
   * - clk to rde
     - 38 ns
     - 6 ns
     - 8.7 ns
     - 8.8 ns
     - 9.1 ns
   * - rde to selected RWL at 50 %
     - 19 ns
     - 4 ns
     - 8.2 ns
     - 7.1 ns
     - 7.6 ns
   * - RWL to SAE, code 1
     - 15 ns
     - 8 ns
     - 60.2 ns
     - 25.2 ns
     - 19.3 ns
   * - SAE to sense amp decision
     - 14 ns
     - 6 ns
     - 14.2 ns
     - 14.0 ns
     - 9.3 ns
   * - decision to last dout at 50 %
     - 12 ns
     - 8 ns
     - 11.1 ns
     - 11.0 ns
     - 10.7 ns
   * - access with the least setup (sum of the stages)
     - 128 ns
     - 54 ns
     - 121.6 ns
     - 85.3 ns
     - 75.1 ns
   * - access in the testbench, 50 ns setup
     -
     -
     - 153.3 ns
     - 117.0 ns
     - 106.9 ns

The first macro's stage figures and its total of 128 ns are those that the
architecture plan (section 5) records from that macro's own benches.

2. What limits the read current
===============================

The read device (nfet_01v8, 1.0/0.30) has its gate on the storage node at
vdd and its source on the RWL. Its current at ss 0 C falls by about a decade
for every 75 mV that the RWL stands above ground. The table gives it from an
operating point with the models and corner of the ss_0C_0v80 run (gate
0.8 V, drain 0.79 V, body at ground).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - RWL level
     - Read current at ss 0 C
   * - 0 V
     - 5.44 uA
   * - 20 mV
     - 3.76 uA
   * - 50 mV
     - 2.01 uA
   * - 100 mV
     - 0.59 uA
   * - 136 mV
     - 0.22 uA
   * - 200 mV
     - 0.03 uA

The far-row read at code 1 was probed with the testbench copy (runs
acc_probe_ss and acc_probe_tt, device currents from the cell in row 15,
column 15 and from the row pull-down). The table gives the rebuilt read
path's figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Quantity
     - ss_0C_0v80
     - tt_27C_0v80
   * - row select (gate of the 2 um pull-down) during the read
     - 0.75 V
     - 0.76 V
   * - lowest selected RWL
     - 0.132 V
     - 0.142 V
   * - foot while the RWL is lowest
     - 6 mV
     - 52 mV
   * - selected RWL and foot at SAE
     - 0.246 V, 0.161 V
     - 0.256 V, 0.171 V
   * - peak read current of one cell
     - 0.187 uA
     - 0.432 uA
   * - peak current of the row pull-down
     - 6.5 uA
     - 14.1 uA
   * - bitline slope of column 0 and the cell current then
     - 3.6 mV/ns at 0.16 uA
     - 3.3 mV/ns at 0.14 uA
   * - read bitline capacitance from that slope
     - 45 fF
     - 42 fF

At the peak current the bitline falls about 10 mV/ns at tt 27 C and
4 mV/ns at ss 0 C. The RWL low level sets the read current. The row pull-down (2/0.15) has its
gate on the dynamic row select, which sags from 0.80 to 0.75 V through the
pull-down's own gate charge as the row falls. At that gate voltage the
device saturates near 3 uA at ss 0 C (2.2 uA at 50 mV across it, 3.2 uA at
150 mV), so the sixteen read currents raise the RWL until they match it, at
0.13 V. There a read device gives 0.19 uA, a thirtieth of its current with
the RWL at ground. The footer and the cut are not the limit, because the
foot stays below 10 mV at ss 0 C until x closes the cut. The cut then
raises the foot and the RWL to 0.25 V, which ends the read as designed, and
the RWL's rise draws another 15 mV from the discharging bitlines.

The time of the code 1 read at ss 0 C, from clk rising, is given below for
the rebuilt read path (run acc_probe_ss).

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Event
     - Time after clk
   * - rde at 50 %
     - 8.7 ns
   * - selected RWL at 50 %
     - 16.9 ns
   * - x at 0.5 V, read current nearly cut
     - 36.1 ns
   * - bitline discharge ended (cell current below 0.03 uA)
     - 40 ns
   * - x at 0.1 V
     - 60.9 ns
   * - first sense enable stage (n1) at 50 %
     - 63.4 ns
   * - sae_b at 50 %
     - 69.1 ns
   * - SAE at 50 %
     - 77.1 ns
   * - sense amp decision
     - 91.3 ns

So the split is made in about 20 ns, and the remaining 37 ns of the RWL to
SAE stage are the slow tail of x and the sense enable chain. The skewed
first stage switches only once x is near 0.1 V, because its pfets carry
almost nothing at ss 0 C until their gate is well below vdd, and the
twelve-finger SAE driver lifts about 190 fF in 8 ns.

3. Least access of this topology
================================

The logic stages alone, without any bitline discharge, add up as follows at
ss 0 C and 0.8 V. In the rebuilt read path, setup 19.2 ns, clk to rde
8.7 ns, rde to RWL 8.2 ns, sense 14.2 ns and dout 11.1 ns make 61.4 ns, so
the limit was missed before the first millivolt of split. With the faster
sense enable they make 55.9 ns (19.2, 9.1, 7.6, 9.3 and 10.7 ns), which
leaves 4.1 ns for the RWL to SAE stage, where that design takes 19.3 ns.

The RWL to SAE stage has its own floor. A 40 mV split on a 45 fF bitline
takes 0.33 ns with the RWL at ground (5.4 uA) and about 2 ns at the peak of
0.9 uA that the wide read wordline gives. In the first attempt (probe run
acc_a1_probe_ss), x then took 6.4 ns to fall from 0.5 to 0.1 V, and the
sense enable chain (n1, sae_b and the SAE driver) another 14.0 ns. The fall
of x scales with the replica's current, but the chain is one nfet edge and
two pfet edges that the read current does not shorten. The second attempt
(twice the SAE driver and fourteen copies on x) took 5.9 ns out of the
stage. By estimate from those figures, a chain of three gates at ss 0 C and
0.8 V still takes near 10 ns, so the RWL to SAE stage cannot go much below
12 ns, and the least access of this topology is near 68 ns at ss 0 C and
0.8 V. That estimate was not simulated as such.

Reaching 60 ns needs about 8 ns more out of the logic stages on top of
that. Each of them is two to four gate delays, and a gate delay at ss 0 C
and 0.8 V is 3 to 5 ns, because every rising edge is a pfet_01v8 that
carries 0.93 uA per um there. The candidates are the input latch and port
mux (four gates in the setup), the read timing (rde_b and the rde driver),
and the output latch.

4. Recorded attempts
====================

The table lists the designs whose read access at ss 0 C has been measured,
each on the schematic netlists. The last two are the two attempts made on
the rebuilt read path, the second on top of the first.

.. list-table::
   :header-rows: 1
   :widths: 24 36 14 26

   * - Design
     - Read path
     - Access at ss_0C_0v80
     - Run
   * - first macro
     - static decode, long-channel timer, six pfet-limited edges in series
     - 128 ns
     - the first macro's own benches (design review, section 2)
   * - rebuilt read path
     - dynamic row select, NAND input latch, nfet edges, timing node that
       cuts the read current
     - 121.6 ns with the least setup, 153.3 ns in the testbench
     - read_path, run rp7_ss
   * - wide read wordline path
     - 8 um row pull-down on a static copy of the row select, 48 um cut and
       footer, replica scaled with them, 24-finger rde driver
     - 85.3 ns with the least setup, 117.0 ns in the testbench
     - read_path, run acc_a1_ss
   * - faster sense enable
     - as the wide read wordline path, with a 24-finger SAE driver on 8 um
       NAND nfets and fourteen read-device copies on x, the replica scaled
       to fourteen read currents
     - 75.1 ns with the least setup, 106.9 ns in the testbench
     - read_path, run acc_a2_ss

The wide read wordline path holds the RWL at 0.058 V at ss 0 C (0.132 V
before) and gives a peak read current of 0.90 uA (0.19 uA before), so the
RWL to SAE stage falls from 60.2 to 25.2 ns. The table gives its read_path
rows at the five corners, each from ``signoff sim
signoff/sunretainsram.toml read_path --corner CORNER -j 1 --out
build/signoff/acc_a1_CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Corner
     - Split, code 0
     - Split, code 1 (40 to 150 mV)
     - Floor, code 1 (0.5 V or more)
     - Idle RWL (0.7 V or more)
     - Read errors
   * - tt_27C_0v80
     - 52.0 mV
     - 88.1 mV
     - 0.551 V
     - 0.785 V
     - 0
   * - ss_0C_0v80
     - 58.5 mV
     - 87.8 mV
     - 0.585 V
     - 0.781 V
     - 0
   * - sf_0C_0v80
     - 62.3 mV
     - 91.5 mV
     - 0.582 V
     - 0.774 V
     - 0
   * - ff_70C_0v80
     - 48.2 mV
     - 83.1 mV
     - 0.522 V
     - 0.785 V
     - 0
   * - fs_70C_0v80
     - 57.7 mV
     - 88.1 mV
     - 0.544 V
     - 0.784 V
     - 0

Every read_path row holds at the five corners. Against the rebuilt read path
(code 1 split 58.5 to 81.4 mV, floor 0.586 to 0.640 V) the split at code 1
is larger and the floor is lower, 0.522 V at ff 70 C against the bound of
0.5 V. The step from code 0 to code 1 is 29 to 36 mV, in the range of the
rebuilt read path (27 to 37 mV), but the step from code 1 to code 2 is
39 mV at tt 27 C, 50 mV at ff 70 C and 46 mV at fs 70 C, above that range
and above the plan's budget of 20 to 25 mV a step.

The second attempt aims at what the first left. The 48 um cut adds its gate
to x, so with ten copies code 0 gave 48 to 62 mV and the step grew. Fourteen
read-device copies make x fall 1.4 times faster against the same bitlines,
which shortens every code, and a SAE driver of twice the fingers lifts the
190 fF of sae in half the time, which also shortens the sense amp's
decision. At ss 0 C the split is 50.1 mV at code 0 and 72.1 mV at code 1,
and the steps from code 0 to code 7 are 21 to 30 mV. At the other corners
the steps are 17.7 to 32.5 mV (tt 27 C), 21.5 to 37.9 mV (ff 70 C),
22.4 to 36.9 mV (fs 70 C) and 15.4 to 28.9 mV (sf 0 C), except 65.8 mV from
code 2 to code 3 at sf 0 C, where the testbench moves to the calibration
clock. Every read_path row holds at the five corners, and the floor at
ff 70 C is 0.537 V. The table gives its
read_path rows at the five corners, each from ``signoff sim
signoff/sunretainsram.toml read_path --corner CORNER -j 1 --out
build/signoff/acc_a2_CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Corner
     - Split, code 0
     - Split, code 1 (40 to 150 mV)
     - Floor, code 1 (0.5 V or more)
     - Idle RWL (0.7 V or more)
     - Read errors
   * - ss_0C_0v80
     - 50.1 mV
     - 72.1 mV
     - 0.603 V
     - 0.781 V
     - 0
   * - tt_27C_0v80
     - 55.9 mV
     - 82.4 mV
     - 0.554 V
     - 0.785 V
     - 0
   * - ff_70C_0v80
     - 35.7 mV
     - 73.6 mV
     - 0.537 V
     - 0.785 V
     - 0
   * - fs_70C_0v80
     - 38.6 mV
     - 67.6 mV
     - 0.566 V
     - 0.785 V
     - 0
   * - sf_0C_0v80
     - 53.3 mV
     - 79.7 mV
     - 0.611 V
     - 0.774 V
     - 0

5. The low-threshold periphery
==============================

The macro now reads on the kit's low-threshold devices. Every periphery nfet
is nfet_01v8_lvt, except the read-device copies of the replica row and the
delay chain, the sense amp's input pair and the weak nfet of the sense
enable trip. The rde driver, the sense enable driver, the trip's pull-up and
the timing-node precharge are pfet_01v8_lvt of L 0.5, the rising edges of the
six control and address latches are pfet_01v8_lvt of L 0.75, and a fixed
19 fF unit on the timing node lifts the code 0 split. The data latches keep
pfet_01v8 pull-ups and a setup of their own, to hold the standby current.

The table gives the stages at ss_0C_0v80 and delay code 1 from the read_path
testbench (run rp_v7_ss, schematic periphery, extracted cell, 50 ns setup)
beside the stages of the standard-device macro (run rp7_ss).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Standard devices
     - Low-threshold periphery
   * - address pin to latch output (setup)
     - 19.2 ns
     - 9.7 ns
   * - clk to rde
     - 8.4 ns
     - 4.9 ns
   * - rde to selected RWL at 50 %
     - 7.4 ns
     - 3.6 ns
   * - RWL to SAE at code 1
     - 57.2 ns
     - 21.4 ns
   * - SAE to sense-amp decision
     - 13.1 ns
     - 4.6 ns
   * - decision to dout at 50 %
     - 9.9 ns
     - 7.3 ns

The latch output stage is not the setup that reads need, because a falling
latch output must reach well below the threshold of the row select's lvt
nfets before clk rises. The setup testbench finds the least setup at the
pins at 13.9 ns at ss_0C_0v80 and 9.5 ns at sf_0C_0v80, and the stimulus
applies the address 16 ns before clk at the sources, 16.9 and 18.5 ns at
the pins. With that setup the pattern testbench (run pat_v7_ss, schematic
periphery, extracted cell, reduced array) reads every word at ss_0C_0v80
with a read access of 58.8 ns, inside the 60 ns of the specification, and
run pat_v6 gives 56.3 ns at sf_0C_0v80. The margin is 1.2 ns at ss 0 C.
The datasheet states the figure for one sky130_fd_sc_hd__buf_2 input on
each dout pin beside the controller's own input, which the macro top puts
on every dout bit. The pattern testbench carries the buf_2 input and runs
the controller as RTL, so its dout pins lack the controller's input. A
heavier load on dout, such as another gate's input and a wire, lengthens
the access.

6. Open items
=============

The read_access row is met. The earlier attempts of section 4 are kept as
the record of the standard-device design. The notes below concern that
design.

A deselected row's pull-down gate now follows the row select through two
inverters. At ss 0 C it fell 2.4 ns after rde reached 50 % (probe run
acc_a1_probe_ss, 16-finger rde driver), while the foot was still above
0.2 V, so the deselected neighbour's RWL dipped only to 0.77 V. At sf 0 C it fell
1.3 ns after rde (probe run acc_a2_probe_sf), where the dynamic select of
the rebuilt read path fell 8.1 ns before it (probe run
acc_base_probe_sf). In both, the row read in the cycle before was still
restoring at the next clk edge at sf 0 C, at 0.60 V in the second attempt
and 0.65 V in the rebuilt read path, because its restoring pfets are near
threshold there. No read failed, but neither margin is a row.
