=====================================
sunretainsram design review findings
=====================================

The architecture was reviewed before any circuit existed, and again later
against its operating sequences. Each finding below was worked as a concrete
failing case. The table gives the case, its severity, the fix taken and the
run or test that covers it today. A run named as covering a finding runs in
continuous integration unless it says otherwise.

1. First review
===============

The first review found nine faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss 0 C a delay chain started from the predecoder fires sense
       enable about 20 ns before the read wordline falls, so every code
       senses an unsplit bitline and calibration fails.
     - blocks the specification
     - Decode settles in the setup window. rde switches one shared nfet
       footer under the wordline pull-downs and a replica row; the delay
       chain starts from the replica's far end.
     - pattern errors and split at every corner; replica_delay bench (delay
       and split against code at tt)
   * - R2
     - With code 0 at 25 mV and 15 mV steps, code 1 gives 40 mV before the
       wordline bounce, about 24 mV after it.
     - blocks bitline_split
     - Split budget of 35 mV at code 0 and 20 to 25 mV a step, with the
       bounce carried by a replica of 16 read currents.
     - pattern split_mv at every corner; replica_delay gives 456 mV at code 0
       and 19 to 24 mV a step at tt, so the fixed part of the delay is ten
       times its budget (a delay chain failure note); the model comparison
       is not built yet and stands in the pending list
   * - R3
     - Clock to dout at ss 0 C takes 9.5 gate stages plus bitline and
       sense amp, 55 to 78 ns, and an hd clock buffer adds a 60 ns ramp.
     - blocks read_access
     - Decode in the setup window, two stages from clk to the footer, the
       StrongARM sets the output latch directly. Pins are driven from plain
       nfet_01v8/pfet_01v8 inverters.
     - pattern access_ns at ss 0 C, from the address pin; not yet measured
       there, since reads stop after the 5 MHz user writes (pending list)
   * - R4
     - At sf 0 C an hd pull-up needs about 250 ns per edge, so a 1 MHz
       calibration clock does not close, and neither zero-delay RTL nor the
       1.28 V flow sees it.
     - blocks calibration in silicon
     - dout is registered in the controller before the compare; a 250 kHz
       start-up clock, set from transistor runs of the synthesised
       controller (J6).
     - startup_bypass and startup_calibration run the kit-cell controller;
       the routed controller's timing bench is in the pending list
   * - R5
     - In a reduced array fifteen sense amps see no cell, hang metastable,
       and the access measure finds no crossing.
     - blocks read_access and split
     - Every load cell carries its read nfets with gates tied to the
       checkerboard value, so every wordline draws 16 read currents. Access
       is measured on far-row reads in which every bit changes, and a bit
       that does not cross fails the measure.
     - pattern access_ns and errors at every corner; the measure test
       ``test_access_fails_when_a_bit_does_not_cross``
   * - R6
     - A standby bench that starts from the operating point leaves every
       symmetric cell at its trip point, about 130 uA of crowbar current.
     - blocks standby_leakage
     - Storage nodes are set from the checkerboard with .ic, and the figure
       fails unless every storage node ends within 50 mV of its rail.
     - standby at ff 70 C, supply at tt; ``test_macro_measures``
   * - R7
     - A pull-up made long for write at fs 70 C restores the rising node in
       275 to 700 ns at sf 0 C, too late for a read in the next cycle.
     - blocks ordinary use
     - Wide access fingers at L 0.25 and a 1.0/0.23 pull-up: restore in
       37 ns nominal, 83 ns worst of 30 samples at sf 0 C. The pattern bench
       reads the far row in the cycle after writing it, at 5 MHz.
     - cell_margins restore_ns (own row, 100 ns at sf 0 C); pattern errors
       at every corner
   * - R8
     - Taking the nfet off current equal to the pfet's gives 0.45 uA in the
       array and 0.7 uA in the wordline pull-downs.
     - does not hold
     - None needed. An off nfet_01v8 leaks 1.9 pA at ff 70 C, 300 times
       less; the shared footer also makes each idle pull-down a stack of two.
     - standby at ff 70 C, with the controller as kit transistors
   * - R9
     - The benches' own figures add to 125 CPU minutes, and calibrating in
       the standby and supply benches brings it to 215.
     - blocks landing
     - cal_bypass and code_in keep the contents, so standby and supply start
       from a code; faults go on short benches only.
     - CPU of each bench and the CI wall time in the CPU record

2. Second review
================

The second review read the plan and the specification for sequences that
the benches would not show. Each case was checked against the design as
built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At sf 0 C the bitline reaches VSS before sense enable; read devices
       of idle rows then conduct backwards and drag their read wordlines,
       which discharge the other bitline of columns holding the opposite
       value. A checkerboard hides it.
     - blocks errors at sf 0 C
     - Idle read wordlines are held by a pull-up pfet gated by the row
       select, not by a weak keeper. The pattern bench reads the far row as
       0xFFFF, 0x0000, 0x00FF and 0xFF00 over idle rows that hold the
       checkerboard, at every corner.
     - pattern errors at every corner; met at tt and ff 70 C; at sf 0 C the
       run fails calibration before the mixed words, so the case stays open
       in the pending list
   * - S2
     - Input latches that reopen when clk falls let a new address reach the
       row select while a self-timed write pulse still runs.
     - corrupts a word
     - The latch enable is the NOR of clk, rde and wde, so the latches open
       only when clk and both pulses are low.
     - pattern user accesses at 5 MHz at every corner; at ss 0 C the write
       pulse now outlasts the 5 MHz cycle, which the pending list carries
   * - S3
     - A slow controller clock tree registers dout after the next read has
       moved it, so every code fails.
     - blocks calibration in silicon
     - The controller registers dout on the falling edge of the cycle in
       which its read fired, half a cycle before the next read can move it,
       and compares it on the following rising edge.
     - ``test_controller_cycles``; the routed controller against the macro's
       dout timing is not built yet and is in the pending list
   * - S4
     - A next-cycle read after write at 1 MHz leaves 900 ns for the restore,
       so a slow cell passes.
     - hides R7
     - User accesses after calibration run at 5 MHz; cell_margins measures
       the restore time with mismatch.
     - cell_margins restore_ns, 30 samples at sf 0 C; pattern at every corner
   * - S5
     - cal_bypass sampled at a clocked edge after an asynchronous release can
       be missed, and the checkerboard then overwrites retained contents.
     - loses retained data
     - rst_n releases through a two-flop synchroniser, and cal_bypass and
       code_in are sampled on the first controller edge after it. Both must
       be stable from before rst_n rises until ready.
     - the controller bench with a release near the edge is not built yet
       and is in the pending list

3. Review of the first transistor macro and of its revision
===========================================================

The first transistor macro was measured at the slow corners and its plan
revised. Findings F1 to F11 are measured cases on that macro, G1 to G5 are
cases worked by hand on the revision. The rebuilt read and write paths are
covered as below; figures come from the schematic periphery with the
extracted bitcell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The read current kept flowing 10 to 56 ns after SAE, and an idle
       RWL fell to 154 mV at sf 0 C.
     - blocks errors at sf 0 C
     - The timing node x is the gate of the cut under the shared foot, so
       it ends the read current itself.
     - read_path floor_v and idle_rwl_v at every corner (rows
       read_floor_code1, idle_rwl); pattern mixed words at every corner
   * - F2
     - Six pfet-limited edges in series; access about 128 ns at ss 0 C.
     - blocks read_access
     - Dynamic row select, NAND input latch, footer under rde, sae gated
       by rde; every rising edge one pfet of 1 um fingers.
     - read_path stage table (stage_*_ns) at every corner; read_access
       at ss 0 C stays in the pending list
   * - F3
     - The write pulse came from a long-channel timer; no write at sf 0 C.
     - blocks errors at ss and sf
     - write_timing raises WWL over a tripped replica write bitline and
       ends it at clk falling.
     - write_path write_errors, wle_nested, wwl_end_ns at every corner and
       30 mismatch samples at ss 0 C and fs 70 C
   * - F4
     - The latch enable was a three-pfet stack.
     - blocks errors at sf 0 C
     - latch_enable pulls le_b down through nfet stacks; the input latch
       is built from NAND gates with no series pfet.
     - column_read latch_errors at every corner; write_path latch timing
   * - F5
     - The replica started 8 ns before the selected row at ss 0 C.
     - weakens R1
     - The replica row is pulled down through a dummy row select and a
       footer copy on rde, as a selected row is.
     - read_path split against code at every corner
   * - F6
     - Calibration never left code 0 (456 mV at code 0).
     - weakens the technique
     - Read-device copies discharge x; code units are MIM capacitors on x
       (seven copies on 60 fF units since the supply current cuts).
     - read_path split_mv_k0 to split_mv_k7 at every corner (28.3 mV at
       code 0 and 21 to 28 mV a step at tt)
   * - F7
     - Supply 19.0 uA against 8 uA.
     - blocks supply_current
     - Small-swing reads, a replica of ten read currents, a source for each
       block group in the supply bench.
     - supply at tt with group figures; 10.09 uA on the rebuilt read path,
       7.72 uA after the cuts of the failure note on the supply current
   * - F8
     - Block benches carried hand copies of loads.
     - weakens every block row
     - Block benches instantiate sram8t_cell, sram8t_load and the column;
       one pin driver include serves every bench.
     - the block benches; ``test_benches``
   * - F9
     - CI took 265 CPU minutes.
     - blocks landing
     - trtol 3, reltol 1e-3 with device bypass in the pattern and
       full-array benches (a looser reltol moves the split), the verifying
       read scored, a 146-cycle full array and the own block rows outside
       CI: 110.1 minutes, 495 CPU minutes, budget not met.
     - the CPU record of the CI run (sections 1, 6, 9 and 10)
   * - F10
     - The 0.42/0.15 read device spread the split over a decade.
     - blocks bitline_split with mismatch
     - Read devices and their copies are 1.0/0.30; the sense amp's pair is
       3/0.5.
     - pattern_mismatch at tt; sense_offset with 30 samples at every corner
   * - F11
     - Wide pfets drawn as one gate carried 40% of the current per um.
     - weakens F2
     - Every pfet that drives an edge is drawn as 1 um fingers, each its
       own instance.
     - read_path stage table at ss 0 C and sf 0 C
   * - G1
     - A cut that waits for SAE cannot bound the swing at sf 0 C.
     - blocks errors on mixed words
     - The cut's gate is x; SAE follows three stages later.
     - read_path floor_v and idle_rwl_v at sf 0 C
   * - G2
     - Ending RDEN at SAE equalises the bitlines before the sense amps
       decide.
     - blocks errors
     - rde ends at clk falling, after every column has decided; a far-column
       completion detect was tried and removed (failure note on the read
       ended by the far column alone).
     - read_path read_errors at every corner; sense_resolve with 30
       samples at every corner
   * - G3
     - The CPU budget had no means and did not fit 2 cores.
     - blocks landing
     - Runs timed first, then cut (see F9).
     - the CPU record of the CI run
   * - G4
     - The lvt allowance and the wider pfets exceed the leakage limit.
     - blocks standby_leakage
     - No lvt pfet in the macro; the standby bench reports each group.
     - standby at ff 70 C with group figures; 1.239 uA on the rebuilt read
       path
   * - G5
     - Write drivers released together with WWL upset the written row.
     - corrupts a word at fs 70 C
     - wde falls only after a replica of the row's wordline stage has
       fallen.
     - write_path wde_after_wwl_ns at every corner; pattern at fs 70 C

5. Review of the corners-and-cell work
======================================

The landed macro was measured in separate clones at the corners, and the
controller, its benches and the flow were tried with planted slips. The
table gives each finding with the state of its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Standard-threshold gates take about 9 ns an edge at ss 0 C, so the
       read took 115.2 ns with the least setup and 139.2 ns in the pattern
       bench.
     - blocks read_access
     - Periphery nfets as nfet_01v8_lvt; the rde, n1, sense enable and
       timing-node precharge pull-ups as pfet_01v8_lvt at L 0.5; the input
       latch pull-ups at L 0.75.
     - read_access in the pattern bench at ss 0 C; the stage figures of
       read_path at every corner; standby at ff and fs 70 C
   * - H2
     - The pattern bench stepped across the sense decision at sf 0 C, and
       sense amps latched against an 81 mV split of the right sign.
     - blocks pattern_errors, bitline_split
     - The pattern and full-array decks run at reltol 1e-3 with trtol 3,
       which gave the same 272 decisions as a 1 ns step limit in the
       16-read deck at 5 MHz on the standard periphery; sign-off's reltol
       3e-3 did not. The deck has not been run on the present netlists.
     - make sense-step and its record; pattern at every corner
   * - H3
     - The sense amp was judged with an SAE edge that the macro does not
       give it.
     - weakens sense_resolve
     - sense_offset takes SAE from the delay chain's own driver at code 0,
       with the sense enable load of the other 15 columns.
     - sense_offset and sense_resolve at every corner, 30 samples
   * - H4
     - The cell load averaged the lines over the dummy ring, 4 to 14 % short.
     - weakens every array bench
     - The load is the per-pitch difference of a 4x4 and an 8x8 tile; the
       access devices are nfets that follow the corner.
     - tests of the load generator with synthetic tiles; make loads
   * - H5
     - The load columns split more than a transistor column at sf 0 C.
     - weakens split figures
     - read_path prints a load column's split beside the transistor
       column's. A load whose read gates are held like a cell's was tried
       and is not in the macro yet (failure note on the load read gates).
     - read_path split_cell_mv and split_load_mv at every corner
   * - H6
     - The cross-coupling contacts are not point-symmetric.
     - weakens cell matching
     - Not made yet (pending list).
     - none yet
   * - H7
     - Nothing checks the clock-gate latch.
     - blocks a correct controller in silicon
     - Not made yet (pending list).
     - none yet
   * - H8
     - The logic checks miss whole classes of slips.
     - weakens the logic checks
     - Not made yet (pending list).
     - none yet
   * - H9
     - The main job and the test set-up failed a new user.
     - blocks a new user
     - make runs read_path at tt in a few minutes; make sim passes the job
       count and samples; the Makefile names PDK_ROOT when it is missing;
       .ci/run installs pytest, numpy and time from Debian.
     - CI on a clean clone

6. Review of revision 4
=======================

The plan's revision 4 was worked by hand from its device tables. The table
gives each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - lvt precharge and equaliser of L 0.35 drain the held split at
       fs 70 C.
     - blocks bitline_split
     - The bitline precharge and equaliser stay pfet_01v8. The timing-node
       precharge is lvt at L 0.5, whose leakage into x at fs 70 C is under
       1 % of the copies' current.
     - read_path held_mv and split at fs 70 C; pattern at fs 70 C
   * - J2
     - More read-device copies buy time with split.
     - blocks bitline_split
     - Seven copies kept; a fixed 19 fF unit lifts code 0; the sense enable
       trip is an lvt pull-up against a long standard nfet.
     - read_path split_code0 (at least 24 mV) and step (at least 20 mV) at
       every corner
   * - J3
     - Standby depends on the pin state and the clock level.
     - blocks standby_leakage outside the bench's state
     - Pin-following pull-ups are pfet_01v8 or lvt at L 0.75, counted at
       their worst state; clk is parked low.
     - standby_high at ff and fs 70 C
   * - J4
     - Standby at fs 70 C exceeds the limit.
     - weakens
     - Measured at 1.74 uA (pins low) and 2.08 uA (pins high); the lvt
       pfets leak three times their ff figure there (failure note on
       standby at fs 70 C). Not met yet (pending list).
     - standby_leakage_fs and standby_pins_high at fs 70 C
   * - J5
     - Faster data paths make the input hold time positive at sf 0 C.
     - weakens
     - le and dle are pulled low by clk through nfet_01v8_lvt, ahead of
       their pfet edges.
     - hold at sf 0 C and ff 70 C
   * - J6
     - The kit-cell controller stalls at 0.8 V on a 5 MHz clock.
     - blocks start-up
     - clkbuf_16 on the gated clock and reset; the gate skips the release
       edge; a 250 kHz start-up clock.
     - startup_bypass and startup_calibration; pattern, full_array, supply
       and standby start the controller at 250 kHz
   * - J7
     - The kit's falling-edge flop (dfrtn_1) never captures at sf 0 C,
       0.8 V, so the controller wrote nothing and saw no read error.
     - blocks calibration
     - Synthesis and the flow leave out falling-edge flops: dfrtp_1 on a
       buffered inverted gated clock.
     - startup_calibration at every corner
