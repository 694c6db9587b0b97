=========================
sunretainsram CPU record
=========================

Every run below is one ngspice process on one thread, started with
``signoff sim`` on the schematic netlists (no extracted layout). The runs
shared the eight-core machine with other simulations (load average about 10),
so a run on an idle machine will be shorter. The CPU minutes are the ngspice
process's own time, which stayed within a few seconds of its wall time.

1. Runs
=======

The table lists the runs made for this record, with the command that made
each one. A pattern run at one corner also starts the mismatch samples and
the 0.7 V run of its rows. Those were stopped, so each pattern figure is the
nominal run alone.

.. list-table::
   :header-rows: 1
   :widths: 14 16 9 12 10 39

   * - Bench
     - Corners
     - Samples
     - Wall time
     - CPU minutes
     - Run
   * - pattern
     - tt_27C_0v80
     - none
     - 17.5 min
     - 17.5
     - ``signoff sim signoff/sunretainsram.toml pattern --corner
       tt_27C_0v80`` with ``klu reltol=3e-3`` and trtol 1, before the cut.
       Errors 0, split 583.4 mV, access 46.33 ns
   * - pattern
     - tt_27C_0v80
     - none
     - 12.7 min
     - 12.7
     - the same with ``set xtrtol=3`` (section 2) and ``--samples 0 -j 1``.
       Errors 0, split 593.8 mV, access 46.23 ns
   * - full_array
     - tt_27C_0v80
     - none
     - 28.3 min
     - 28.3
     - ``signoff sim signoff/sunretainsram.toml full_array --corner
       tt_27C_0v80 --samples 0 -j 1`` with ``set xtrtol=3``. Errors 0,
       38 reads checked, code 1, peak memory 4.0 GB
   * - sense_offset
     - all five
     - 30
     - 2.4 to 2.6 min a corner, 12.4 min in all
     - 2.3 at tt
     - ``signoff sim signoff/sunretainsram.toml sense_offset --corner
       NAME --samples 30 -j 1``, one corner at a time. The CPU time comes
       from a repeat of the tt corner, which gave the same figures
   * - column_read, replica_delay
     - all five
     - none
     - 3.7 min for the ten runs
     - 3.7
     - ``signoff sim signoff/sunretainsram.toml column_read replica_delay
       --corner`` (all five) ``-j 1``
   * - standby
     - ff_70C_0v80
     - none
     - 30 min, stopped
     - 30.0
     - ``signoff sim signoff/sunretainsram.toml standby --corner
       ff_70C_0v80 -j 1`` on the rig with an ammeter a group. No result:
       signoff stopped the run at its 30 minute limit (design failure note
       on the standby time-out)
   * - standby
     - ff_70C_0v80
     - none
     - about 3 min
     - about 3
     - the same command with ``--samples 0`` on the macro top with the
       shared pin driver, as committed. 0.842 uA

The pattern runs at ss_0C_0v80, ff_70C_0v80, sf_0C_0v80 and fs_70C_0v80,
its two mismatch samples and its 0.7 V run were not made with the new
settings, nor were supply, cell_margins and the full sign-off. The CPU total
of a sign-off run is therefore not measured here. The pattern run at tt takes
12.7 minutes against the plan's 10, and the full array 28.3 minutes against
25.

2. Time points of the co-simulated benches
==========================================

ngspice sets trtol to 1 in every deck that holds XSPICE devices, which makes
its truncation error test seven times tighter than the default. The pattern
and full_array decks hold the controller in co-simulation, so they took about
120 accepted time points a 1 MHz calibration cycle. The start-up line
``set xtrtol=3`` in the sign-off configuration sets trtol to 3 in those decks
only, and cuts that to about 85.

The relaxed settings were checked against a tight run on the first 28 us of
the pattern run at tt_27C_0v80. That window holds the reset, the 17
calibration writes of the checkerboard at 1 MHz and the first six reads.
``benches/tolerance_window.py`` reruns the window from the run folder that
``signoff sim`` wrote and compares every vdd/2 crossing of the saved nodes,
and the read bitlines at each SAE, from 23 us on. Before the first read
dout holds its power-up state, which settled differently from run to run.
The table gives the result, with the tight run first.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 12 12 12

   * - Options
     - Accepted points
     - Rejected points
     - Analysis CPU
     - Largest SAE shift
     - Largest dout shift
     - Largest bitline change at SAE
   * - ``reltol=1e-3``, trtol 1 (tight)
     - 5067
     - 1638
     - 226 s
     -
     -
     -
   * - ``reltol=3e-3``, trtol 1 (before)
     - 3311
     - 949
     - 151 s
     - 142 ps
     - 149 ps
     - 0.5 mV
   * - ``reltol=3e-3``, trtol 3 (taken)
     - 2306
     - 386
     - 97 s
     - 237 ps
     - 119 ps
     - 9.0 mV
   * - ``reltol=1e-3``, trtol 7
     - 2524
     - 450
     - 102 s
     - 529 ps
     - 202 ps
     - 8.2 mV
   * - ``reltol=3e-3``, trtol 7
     - 1827
     - 159
     - 86 s
     - 785 ps
     - 527 ps
     - 29.9 mV

Every read in the window gave the same data in all five runs. The bitline
change at SAE comes from the SAE shift, because at tt the read bitlines are
still falling at SAE. trtol 3 was taken, since it moves SAE and dout by a
quarter of a nanosecond at most. trtol 7 with ``reltol=3e-3`` moves SAE by
0.8 ns and the bitlines by 30 mV, which is too close to the 40 mV split
limit. On the whole pattern run the split moved from 583.4 to 593.8 mV and
the access from 46.33 to 46.23 ns.

3. Other cuts
=============

The user sequence of the pattern and full_array benches reads the
checkerboard, writes the inverse of each word and reads it in the next cycle,
then writes and reads four mixed words on the far row in consecutive cycles.
It has 61 cycles at 5 MHz after the 114 calibration cycles at 1 MHz. The
controller's outputs reach the core through the bench's pin drivers in place
of kit buffers. Calibration itself was not shortened, since its sequence is
the controller's.

3. Sign-off run on a clean clone
================================

``bash .ci/run`` on a clean clone of commit d3a1426 (schematic macro,
``signoff run -j 5``) took 2607 s of wall time. The table gives each
bench's runs, taken from the time between the start of each run folder and
the end of its ngspice log, which for these single-thread runs is their CPU
time within a few seconds. ngspice printed its own elapsed time for the
pattern, full_array, standby and supply runs, and it agrees.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 20

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, min
   * - pattern
     - 8
     - 122.6
     - 17.0
   * - full_array
     - 1
     - 26.3
     - 26.3
   * - sense_offset
     - 150
     - 11.4
     - 0.1
   * - supply
     - 1
     - 8.7
     - 8.7
   * - cell_margins
     - 155
     - 7.3
     - 0.1
   * - replica_delay
     - 5
     - 3.2
     - 0.7
   * - standby
     - 1
     - 1.7
     - 1.7
   * - column_read
     - 5
     - 0.4
     - 0.1
   * - total
     - 326
     - 181.5
     -

No run is over 30 minutes, but the total is 181.5 CPU minutes against the
160 budget, so the budget is not met. The eight pattern runs (five corners,
two mismatch samples and the 0.7 V stretch run) take two thirds of it.

4. Runs of the rebuilt read path
================================

The read path that ends the read at clk falling and calibrates at
1.25 MHz was timed by the runs below, before its first sign-off run. Each
is one ``signoff sim signoff/sunretainsram.toml BENCH --corner CORNER``
process on one thread, on the schematic netlists, with five to seven other
simulations sharing the eight cores. The CPU time is the analysis time
that ngspice printed.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Bench
     - Corner
     - CPU minutes
     - Note
   * - pattern
     - tt_27C_0v80
     - 17.7
     - 104 us of simulated time, 113 calibration cycles at 1.25 MHz
   * - pattern
     - ss_0C_0v80, sf_0C_0v80
     - 17.7, 17.4
     -
   * - full_array
     - tt_27C_0v80
     - 28.0
     - peak memory 4.7 GB
   * - read_path
     - each of the five
     - 4.9 to 5.9
     - 9.5 us at a 1 ns largest step
   * - read_path
     - tt_27C_0v80, 2 ns largest step
     - 3.1
     - moved the code 0 split from 28.5 to 41.6 mV, so not taken

The rebuilt core holds 3217 transistors in the pattern bench against 2368
before, most of them in the NAND input latches (39 each) and the wide
drivers drawn as 1 um fingers, and a pattern run takes about 80 accepted
time points a clock cycle, as before. Counting eight pattern runs at about
18 minutes, the full array at 28, read_path at 5 x 6, write_path at 25
and the other benches at about 30, a sign-off run needs about 270 CPU
minutes. That is well over the 160 budget, with no run over 30 minutes.
The record of the closing sign-off run follows it.

5. Sign-off run of the rebuilt read path
========================================

``bash .ci/run`` on a clean clone of the commit that brought in the
rebuilt read path took 3080 s of wall time on the eight-core machine with
five runs at once, and ended SIGNOFF OPEN for sunretainsram (only rows of
the pending list failed) and SIGNOFF PASS for sram8t_cell. A supply run of
another work folder shared the machine during it, and the sign-off's own
supply run was ended by the kernel (exit code -9, no figure; the
supply_current row is pending). The table gives the CPU minutes that
ngspice printed in the run folders; the benches whose logs print no time
are given from their earlier records and marked so.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 16 38

   * - Bench
     - Runs
     - CPU minutes
     - Longest run
     - Source
   * - pattern
     - 8
     - 147.3
     - 23.2
     - run logs
   * - full_array
     - 1
     - 29.5
     - 29.5
     - run log
   * - read_path
     - 5
     - 30.6
     - 6.3
     - run logs
   * - standby
     - 1
     - 1.2
     - 1.2
     - run log
   * - write_path
     - 25
     - about 25
     - about 1
     - earlier runs of about one minute each
   * - sense_offset
     - 150
     - about 11
     - 0.1
     - section 3
   * - cell_margins
     - 155
     - about 7
     - 0.1
     - section 3
   * - column_read
     - 5
     - about 0.4
     - 0.1
     - section 3
   * - supply
     - 1
     - none
     - ended
     - killed; 7.8 minutes when it completes (run su8)

The total is about 260 CPU minutes against the 160 budget, which is not
met. No run was over 30 minutes. The eight pattern runs take 57 % of it.

6. Closing sign-off run
=======================

``bash .ci/run`` on a fresh clone of b871131, with nothing else running,
took 2998 s of wall time and ended SIGNOFF OPEN for sunretainsram (only
rows of the pending list failed) and SIGNOFF PASS for sram8t_cell. The
CPU minutes that ngspice printed were: pattern 141.6 over eight runs
(longest 21.4), full_array 27.7, read_path 28.8 over five runs (longest
6.0), supply 7.3 (9.93 uA) and standby 1.2. With write_path, sense_offset,
cell_margins and column_read at about 43 minutes from section 5, the run
needs about 250 CPU minutes against the 160 budget, which is not met. No
run was over 30 minutes.

7. Supply and standby with a source a group
===========================================

The supply bench now runs at trtol 1 with a 10 ns step limit, because at
the earlier settings it read wrong words (design failure note on the supply
time step). The table gives the runs of the two benches with a source for
each block group, on the read path that still ended the read at the far
column's completion.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 12 46

   * - Bench
     - Corner
     - Wall time
     - CPU minutes
     - Run
   * - supply
     - tt_27C_0v80
     - 10.9 min
     - 10.8
     - ``signoff sim signoff/sunretainsram.toml supply --corner
       tt_27C_0v80`` on the macro top, trtol 7 and 100 ns steps as before.
       144 wrong dout bits
   * - supply
     - tt_27C_0v80
     - 15.7 min
     - 15.7
     - the same command on the committed bench. 10.09 uA, no wrong bit
   * - standby
     - ff_70C_0v80
     - 1.8 min
     - 1.7
     - ``signoff sim signoff/sunretainsram.toml standby --corner
       ff_70C_0v80``. 1.239 uA

The supply run adds about 7 CPU minutes to the sign-off run, which stays
over its budget.

8. Pattern run at a tighter tolerance
=====================================

The pattern bench misread mixed words at reltol 3e-3 and trtol 3, because
the solver crossed the sense decision in one step (design failure note on
the pattern time step). The runs below are copies of the deck that
``signoff sim signoff/sunretainsram.toml pattern --corner CORNER --samples
0`` wrote, each run to the end on one thread with four to six other
simulations on the machine, on the read path before the supply cuts and
with the schematic cell. The CPU time is the analysis time that ngspice
printed.

.. list-table::
   :header-rows: 1
   :widths: 16 36 12 36

   * - Corner
     - Setting
     - CPU minutes
     - Result
   * - tt_27C_0v80
     - reltol 3e-3, trtol 3, 100 ns step limit
     - 17.5
     - 38 wrong bits, code 2
   * - tt_27C_0v80
     - reltol 1e-3, trtol 1, 10 ns step limit
     - 35.1
     - 0, code 1
   * - tt_27C_0v80
     - reltol 3e-3, trtol 1
     - 24.8
     - 0, code 1
   * - tt_27C_0v80
     - reltol 1e-3, trtol 3 (the committed bench)
     - 25.8
     - 0, code 1
   * - sf_0C_0v80
     - the committed bench
     - 24.7
     - 15 wrong bits, code 3
   * - ss_0C_0v80
     - the committed bench
     - 25.8
     - 79 wrong bits, code 3

A pattern run therefore takes about 26 CPU minutes in place of 18, and
the eight pattern runs of a sign-off run about 205. The first
ss_0C_0v80 run at the committed setting was stopped by signoff's default
time-out of 30 minutes of wall time on a loaded machine, so the pattern
bench has a 60 minute time-out, as the full array has. The full
array with the extracted cell took 41.5 CPU minutes at the sign-off's own
tolerances (design failure note on the extracted cell in the full array),
over the 30 minute bound for one run.

9. Closing sign-off run
=======================

``bash .ci/run`` on a clean clone of 9361905, with an empty HOME and
FLOW_HOME unset, took about 71 minutes of wall time on eight cores. It
ended SIGNOFF PASS for sram8t_cell and SIGNOFF FAIL for sunretainsram,
whose only failure outside the pending list was the pending row of
pattern_mismatch, which had nothing left to fail (both mismatch samples
read every word). That row was then removed from the pending list, with no
other change to what the run judges. The table gives the CPU minutes that
ngspice printed for each bench.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 50

   * - Bench
     - Runs
     - CPU minutes
     - Longest run
   * - pattern
     - 8
     - 208.5
     - 29.0 (mismatch sample 2 at tt_27C_0v80)
   * - full_array
     - 1
     - 37.5
     - 37.5, over the 30 minute bound
   * - read_path
     - 5
     - 34.1
     - 7.4
   * - supply
     - 1
     - 17.7
     - 17.7
   * - standby
     - 1
     - 1.5
     - 1.5

write_path, sense_offset, cell_margins and column_read print no analysis
time. Taken at about 43 minutes from section 5, with about 3.5 minutes for
the flow and under a minute for the two Icarus benches, the run needs about
345 CPU minutes against the budget of 160, which is not met. The full
array, at 37.5 minutes, is over the 30 minute bound for one run, and the
pattern runs at the tighter tolerance come within a minute of it.
