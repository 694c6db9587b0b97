=========================
sunretainsram CPU record
=========================

The record comes from the closing sign-off run, ``bash .ci/run`` on a clean
clone of d9654c4 with an empty HOME, on the eight-core machine, where
``make test`` runs five simulations at once. The whole run took 87.5
minutes of wall time and 415.8 minutes of user CPU time (``time``). The
minutes of each simulation below are its wall time from signoff writing its
deck to ngspice closing its log. With three cores to spare that is the
ngspice process's own CPU time within a few percent, and for the pattern
runs it agrees with ngspice's analysis time (224.6 against 226.0 minutes).

1. Runs by bench
================

The table gives the simulations of the run by bench.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Bench
     - Runs
     - CPU minutes
     - Longest run
   * - pattern
     - 8
     - 226.0
     - 32.0 (mismatch sample 2 at tt_27C_0v80); the nominal corners
       23.3 to 29.5
   * - full_array
     - 1
     - 48.0
     - 48.0, over the 30 minute bound
   * - sense_offset
     - 150
     - 27.5
     - 0.3
   * - write_path
     - 25
     - 25.9
     - 1.2
   * - read_path
     - 5
     - 19.6
     - 4.2
   * - supply
     - 1
     - 18.8
     - 18.8
   * - standby_high
     - 2
     - 14.4
     - 7.2
   * - hold
     - 2
     - 12.7
     - 6.5
   * - setup
     - 2
     - 10.0
     - 5.2
   * - cell_margins
     - 155
     - 7.6
     - 0.1
   * - standby
     - 2
     - 4.5
     - 2.3
   * - column_read
     - 5
     - 0.5
     - 0.1

The simulations add up to 415 minutes, and the flow, synthesis and the
Icarus benches to a few more. That is over the budget of 160 CPU minutes,
which is not met, and three runs are over the 30 minute bound: the full
array and the two pattern mismatch samples (31.6 and 32.0 minutes). On two
cores the run would take about 3.5 hours, past CI's 120 minutes.

2. What the changes of the low-threshold read path gave
=======================================================

The list below gives what each change did to the CPU time.

- Calibration at 5 MHz in place of 1.25 MHz cut the simulated time of a
  pattern run from 104 to 35 us. Its nominal runs took 23.3 to 29.5
  minutes, against 25 to 29 minutes with the standard periphery at
  1.25 MHz, because the time points gather at the 175 clock edges and not
  in the idle time.
- The full array now runs at the pattern's reltol of 1e-3, because the
  sign-off's 3e-3 gave wrong sense decisions in the 16-read deck (sense
  step record). It took 48.0 minutes, against 37.5 at 3e-3 and 1.25 MHz,
  and its bench allows 90.
- The sense_offset bench takes sense enable from the delay chain, with the
  load of 15 columns, which doubled its time (27.5 against about 12.4
  minutes).
- The setup, hold and standby_high benches are new (37.1 minutes together),
  and read_path runs every code at 5 MHz (19.6 minutes against 34.1).

3. Where the time goes
======================

A pattern run simulates 3067 transistors and about 5600 capacitors of the
extracted cells and loads. The table gives the transistors of the pattern
deck by block.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12

   * - Block
     - Instances
     - Each
     - Transistors
   * - data_latch
     - 16
     - 39
     - 624
   * - sram8t_load
     - 225
     - 2
     - 450
   * - sram8t_cell (extracted)
     - 31
     - 14
     - 434
   * - row_driver
     - 16
     - 23
     - 368
   * - dout_latch
     - 16
     - 16
     - 256
   * - input_latch
     - 6
     - 34
     - 204
   * - sense_amp
     - 16
     - 11
     - 176
   * - write_driver
     - 16
     - 9
     - 144
   * - write_timing
     - 1
     - 107
     - 107
   * - pin drivers and dout loads
     - 66
     - 2
     - 132

The count was taken before the access devices of the load became nfets,
which added 450 transistors. The levers still open are the data latches
(a latch of fewer fingers, since din has a setup of its own), the write
timing's replica rows, a user sequence trimmed to the checks that the rows
need, and the tolerance: the sign-off's reltol of 3e-3 with trtol 1, or a
time point every 2 ns while clk is high, gave the same decisions as a 1 ns
step limit in the 16-read deck.

4. Start-up benches
===================

The startup_bypass bench was added after that run. It simulates the macro
top with its kit-cell controller (3141 transistors) on the reduced array,
about 6300 transistors in all, with a 20 ns step limit over 33 us. In its
first runs, made one corner each with ``signoff sim`` and five runs at once,
it took 11.0 CPU minutes at ff_70C_0v80, 11.6 at fs_70C_0v80, 14.6 at
tt_27C_0v80, 20.3 at sf_0C_0v80 and 27.8 at ss_0C_0v80, and each run held
4.4 GB. Those runs were made on the machine of section 6, where one run
each at tt_27C_1v00, ff_70C_1v00, ss_0C_1v00, ss_70C_0v80 and ff_0C_0v80
also took 12.6, 12.0, 17.5, 17.3 and 13.9 CPU minutes (``time``, four or
five simulations at once). Its five runs take about 85 CPU minutes, and
its row stands in ``startup/startup.toml``, outside CI (section 6). The
bench allows 45 minutes a run.

A calibration on the same rig (startup_calibration, outside CI) runs 116
start-up edges over 465 us, with the pattern bench's device bypass. Its
first runs (``signoff sim``, four or five simulations at once) took 108.6
CPU minutes at tt_27C_0v80, 113.1 at ss_0C_0v80 and 85.4 at sf_0C_0v80, and
the bench allows 240 minutes a run (section 10).

5. A run on a slower machine
============================

A closing run of 7406d5d (``bash .ci/run`` on a clean clone, empty HOME,
five simulations at once) was stopped unfinished, and CI's own run of the
following revision ended at its 120 minutes inside ``signoff run``. The
closing run's five nominal pattern runs printed the figures of the
record's run to the last digit shown (splits 49.1, 35.3, 69.9, 55.2 and
73.6 mV, read access 58.8 ns, codes 1 and 3) and took 50.7 (tt), 57.4 (ss),
43.3 (ff), 53.8 (sf) and 49.0 (fs) minutes of ngspice analysis time, against
23.3 to 29.5 minutes of wall time in the record's run. The machine ran about
1.9 times slower, at which the whole CI run would take far more than its
120 minutes and the pattern run at ss_0C_0v80 comes within 3 minutes of its
bench's 60. The supply run, 18.8 minutes in the record's run and with no
limit of its own, reached signoff's 30-minute time-out and gave no figure.

6. CI on the present machine
============================

The machine that runs CI now is slower than the one of the record's run.
``signoff sim signoff/sunretainsram.toml hold --corner sf_0C_0v80`` took
11.5 minutes of wall and CPU time (``time``) with one other simulation
running, against 6.5 minutes in the record's run with five at once, and a
pattern run at tt_27C_0v80 by ``signoff sim`` took 55.2 minutes of
ngspice analysis time with up to four others running (0 errors, code 1,
split 49.1 mV, as in the record's run), against 23.3 to 29.5 for the
record's nominal pattern runs. The benches therefore take about 1.8 to 2.2
times the CPU time of the tables above.

signoff starts the runs in the order of the rows, the specification's rows
first: the cell margins, the five nominal pattern runs, the two mismatch
samples, then the full array, standby, supply and the pattern at 0.7 V.
With five runs at once the full-array run starts when the third nominal
pattern run ends. At the record's speed that is about 5 + 26 + 48, or 80
minutes, and CI's whole run took 87.5 minutes. At 1.8 to 2.2 times the
record's time it is about 145 to 170 minutes, past CI's 120 minutes
whatever the project's own rows add, and the specification's rows alone,
305 CPU minutes in the record's run, fill five cores for 110 to 135
minutes. CI can therefore not end in time on this machine with the present
pattern and full-array benches; section 7 gives the closing run of this
revision.

CI now runs the specification's rows and the own rows whose runs are
short (cell_restore, which shares the cell-margin runs, the column_read
rows and standby_leakage_fs). The other own rows moved outside CI, to
``characterise/characterise.toml`` (``make characterise``) and
``startup/startup.toml`` (``make startup``). Their benches took the CPU
time below in the record's run, and startup_bypass in its first runs on
the present machine (section 4).

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Bench
     - CPU minutes
     - Rows, now outside CI
   * - startup_bypass
     - 85.3
     - startup_bypass_errors
   * - sense_offset
     - 27.5
     - sense_offset, sense_resolve
   * - write_path
     - 25.9
     - write_pulse_nested, write_errors, write_errors_mismatch,
       write_wordline_end
   * - read_path
     - 19.6
     - read_split_code0, read_split_step, read_decide_code7,
       read_split_code1, read_floor_code1, idle_rwl, read_path_errors
   * - standby_high
     - 14.4
     - standby_pins_high
   * - hold
     - 12.7
     - hold_errors
   * - setup
     - 10.0
     - setup_errors

The write_path row on mismatch now draws 30 samples a corner outside CI;
its run at ss_0C_0v80 and fs_70C_0v80 with ``signoff sim`` (62 runs, five
at once) took 105.8 minutes of user CPU time on the present machine.

The model bench, new in CI with this revision, took 2.5 CPU minutes at
tt_27C_0v80 on this machine (three ngspice runs one after the other).
That leaves about 308 CPU minutes at the record's speed in CI, against its
budget of 160, which is still not met, and three runs over the 30-minute
bound (the full array and the two mismatch samples). Each bench's time
limit stands above its longest run at 2.2 times the record's time: pattern
75 minutes (ss_0C_0v80, 29.5 in the record's run), full_array 120 (48.0),
and supply 45 (18.8; its run reached signoff's default 30 minutes in the
run of section 5).

The solver settings tried on this machine to shorten a run are listed
below, each on a copy of a deck that ``signoff sim`` wrote, run by hand
with signoff's start-up file, with up to five simulations at once.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Setting, deck
     - Analysis time
     - Result
   * - ``bypass=1`` (device bypass), hold at sf_0C_0v80
     - 629 s against 673 s
     - 7 % less; not taken
   * - ``abstol=1e-10``, 16-read sense deck at sf_0C_0v80, code 4
     - 467 s against 463 s
     - no change; same decisions
   * - ``vntol=1e-5``, same deck
     - 414 s against 463 s
     - 11 % less, all of it in the operating point; not taken
   * - ``method=gear``, same deck
     - 595 s against 463 s
     - 38 % more transient time (991 rejected time points against 525)

The 16-read deck spent 136 of its 463 seconds in the operating point,
although that took 561 of its 12875 Newton iterations: a deck with
``.ic`` and no ``uic`` has ngspice zero each held node's matrix row by a
search over every node at every iteration of the operating point. The
decks with cells set by ``.ic`` and no ``uic`` (setup, hold, read_path,
startup_bypass and the 16-read decks) pay that; the pattern and full-array
decks set no node and do not. A transient point of that deck took 6.2
Newton iterations on average (12314 over 1983 accepted points), and
device evaluation took about 77 % of the time (load time 252 of 327
seconds), so the time of a run follows its transistor count and its
accepted time points; the pattern and full-array benches hold 3517 and
5767 transistors over 175 cycles of 200 ns.

7. Closing run of 27ceb52
=========================

``bash .ci/run`` on a clean clone of 27ceb52, empty HOME, five simulations
at once, with no other simulation on the machine, took 136.9 minutes of
wall time and 558.7 minutes of user CPU time (``time``), past CI's 120
minutes. Its verdicts were SIGNOFF OPEN for sunretainsram (every failure on
the pending list: bitline_split, model_split with no bench yet, and
standby_leakage_fs) and SIGNOFF PASS for sram8t_cell, with the figures of
the record's run for every row, and supply_current 7.742 uA and
standby_leakage 1.081 uA with the present controller netlist.

The table gives the ngspice analysis time of the long runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Run
     - Minutes
   * - pattern at ff_70C_0v80, fs_70C_0v80, tt_27C_0v80, sf_0C_0v80,
       ss_0C_0v80
     - 46.3, 50.8, 52.7, 53.9, 56.9
   * - pattern mismatch samples 1 and 2 at tt_27C_0v80
     - 52.0, 53.1
   * - pattern at 0.7 V, tt_27C_0v80
     - 48.4
   * - full_array at tt_27C_0v80
     - 79.5
   * - supply at tt_27C_0v80
     - 29.9
   * - standby at ff_70C_0v80 and fs_70C_0v80
     - 2.3, 2.9

By bench, the pattern's eight runs took 414.1 minutes of analysis time,
full_array 79.5, supply 29.9 and standby 5.2; the cell margins, the column
read, the controller benches, the flow, the build and pytest took the rest
of the 558.7 minutes. That is 3.5 times CI's budget of 160 CPU minutes, and
every pattern run and the full array are over the 30-minute bound, with
supply just under it.

The signoff run began about 1.5 minutes after the start. The full-array run
started 55 minutes in, when the third nominal pattern run ended, and ended
at 137 minutes; the runs behind it had ended by then. The model bench came
after this run (2.5 CPU minutes, beside the full array's). For CI to end
inside 120 minutes on this machine, the nominal pattern runs and the full
array together must take about 20 minutes less than they do; the
specification's pattern and full-array rows, which no configuration of the
project may drop, set that path.

8. Device bypass and the verifying read
=======================================

Two changes cut the pattern and full-array runs after section 7. Every run
below was made on this machine, by hand or with ``signoff sim``, with up to
four other simulations running, and its minutes are ngspice's analysis time.

Where the time goes was read off a 6 us window of the pattern deck at
tt_27C_0v80 (reset and 27 calibration cycles, ``.option acct``): 2868
accepted and 781 rejected time points, 16745 Newton iterations and 429
seconds, of which 327 went to device loading. Of the accepted points, 24 %
lay in the first nanosecond after clk's source corners or 2.5 to 3 ns after
clk falling (not traced further), and half within 30 ns after clk falling,
where the read ends and every column precharges.
The sign-off's reltol of 3e-3 took 26 % less time on that window, but it
moves the least split by 3 to 8 mV (sense step record, section 5).
Netlisting each group of parallel fingers as one kit device with ``m`` and
``mult`` took 1785 of the 19100 equations off the deck and about 5 % off a
1.5 us window (42.2 against 44.2 seconds), and was not taken, since it
would draw every mismatch sample anew. ``itl4=40`` changed no iteration.

Device bypass (``bypass=1``) at reltol 1e-3 is now in both decks: in the
16-read sense-step deck at code 2 it took 13310 Newton iterations and 282
seconds against 14156 and 388 without it, with the reference's decisions
and its least split within 0.1 mV. The pattern deck of 27ceb52 with bypass,
run by hand at tt_27C_0v80, took 39.0 minutes (117854 iterations, 19611
accepted and 5443 rejected time points) and gave split 49.13 mV and code 1,
as the runs of section 7 (49.1 mV, code 1), whose pattern run at tt took
52.7 minutes.

The co-simulation scoreboard now also counts the controller's verifying
read, the checkerboard at the calibrated code, and the pattern bench
measures the split in it. The reduced array's user sequence is unchanged
(175 cycles in all). A stimulus that left out the user port's checkerboard
reads (165 cycles) took 40.5 minutes at ss_0C_0v80 and 39.5 at sf_0C_0v80,
with 0 errors and codes 1 and 3, but its least split at ss_0C_0v80 rose from
35.3 to 37.1 mV: those were the reads that change the address at the 16 ns
setup, so the reduced array keeps them. The full array, whose row asks for
the checkerboard and its inverse, now writes the inverse after the verifying
read and reads it back with the address changing ahead of every edge, 146
cycles against 175. A full-array stimulus of the same length, with the
inverse in write and read pairs, took 55.0 minutes at tt_27C_0v80 with
bypass (0 errors, code 1), against 79.5 minutes in section 7.

9. Closing run of 72619a9
=========================

``bash .ci/run`` on a clean clone of 72619a9, empty HOME, five simulations
at once, with no other simulation on the machine, took 107.5 minutes of
wall time and 482.7 minutes of user CPU time (``time``), inside CI's 120
minutes. Its verdicts were SIGNOFF OPEN for sunretainsram (19 of 22 items
passed; the three that failed, bitline_split, model_split and
standby_leakage_fs, are on the pending list) and SIGNOFF PASS for
sram8t_cell. The figures are those of section 7 except the least splits,
which bypass moved by 0 to 1.2 mV (35.2 mV at ss_0C_0v80, 54.4 at
sf_0C_0v80 and 72.4 at fs_70C_0v80, against 35.3, 55.2 and 73.6); each of
those least splits comes from a user read, not from the verifying read.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Run
     - Minutes
   * - pattern at ff_70C_0v80, fs_70C_0v80, tt_27C_0v80, sf_0C_0v80,
       ss_0C_0v80
     - 37.5, 40.7, 43.1, 44.0, 47.1
   * - pattern mismatch samples 1 and 2 at tt_27C_0v80
     - 48.0, 48.3
   * - pattern at 0.7 V, tt_27C_0v80
     - 43.5
   * - full_array at tt_27C_0v80
     - 59.5
   * - supply at tt_27C_0v80
     - 35.4
   * - standby at ff_70C_0v80 and fs_70C_0v80
     - 2.6, 2.8

The pattern's eight runs took 352.2 minutes of analysis time against 414.1
in section 7, and the full array 59.5 against 79.5. The full array started
47 minutes in, when the third nominal pattern run ended, and ended at about
106.5 minutes; the supply run, whose bench allows 45 minutes, took 35.4
against 29.9 in section 7. CI therefore ends about 12 minutes inside its
time on this machine, and its 482.7 CPU minutes are three times the budget
of 160, which is still not met; every pattern run and the full array are
over the 30-minute bound, and the supply run too.

10. Start-up clock in every bench
=================================

The pattern and full-array benches now calibrate the controller's RTL on
the 250 kHz start-up clock (114 edges, 456 us) before the 5 MHz user
cycles, and supply, standby and standby_high start the kit-cell controller
with the bypass on it (6 edges, 24 us) instead of a 1 MHz clock. The
runs below were made one corner each with ``signoff sim``, four or five
simulations at once, on the netlist before the falling-edge flops were
left out (the pattern and full-array benches run the RTL, not that
netlist). The idle microseconds cost little: the
pattern run at ss_0C_0v80 took 45.8 minutes of analysis time (47.1 in
section 9) and gave 0 errors, code 1 and a least split of 34.1 mV (35.2),
and at sf_0C_0v80 45.7 minutes (44.0), 0 errors, code 3 and 54.4 mV
(54.4). The full array at tt_27C_0v80 took 62.9 minutes (59.5), 0 errors,
code 1. Wall times (``time``): supply at tt_27C_0v80 34.1 minutes (35.4),
7.742 uA; standby 4.7 and 4.5 minutes at ff_70C_0v80 and fs_70C_0v80 (2.6
and 2.8), 1.081 and 1.740 uA; standby_high 16.2 and 18.9 minutes there,
1.310 and 2.078 uA, whose 10 ns step limit spans the start too.

The calibration start (startup_calibration) took 108.6 CPU minutes at
tt_27C_0v80, 113.1 at ss_0C_0v80 and 85.4 at sf_0C_0v80 (``time``), and the
bypass start on the present netlist 21.0 CPU minutes at sf_0C_0v80 and 10.9
at fs_70C_0v80, with four or five simulations at once.

``bash .ci/run`` on a clean clone of f63602b, empty HOME, five simulations
at once, with no other simulation on the machine, took 110.1 minutes of
wall time (6607 s of ``make test``) and 495.1 minutes of user CPU time,
inside CI's 120 minutes by about 10. Its verdicts were SIGNOFF OPEN for
sunretainsram (19 of 22 items; bitline_split 34.1 mV at ss_0C_0v80,
model_split 19.43 % and standby_leakage_fs 1.741 uA failed, all on the
pending list) and SIGNOFF PASS for sram8t_cell. ngspice analysis times:
pattern 42.5 (ff), 45.9 (fs), 47.7 (tt), 49.9 (sf) and 52.5 minutes (ss),
mismatch samples 44.2 and 43.9, 0.7 V 41.1, full array 58.0 (started about
52 minutes in), supply 34.0, standby 3.3 and 3.4. The budget of 160 CPU
minutes and the 30-minute bound are still not met.
