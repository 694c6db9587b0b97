=========================
sunretainsram CPU record
=========================

Every figure below is the wall time of one ngspice run, which runs on one
thread, taken from the first full sign-off run (`bash .ci/run` on a clean
clone, eight cores, eight runs at once). Times of runs that shared the
machine are longer than those of runs alone.

1. Benches
==========

The table lists each bench against the plan's budget for one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Total
     - Budget a run
   * - cell_margins
     - 150 (5 corners, 30 samples)
     - 2 to 4 s
     - 401 s
     - 5 s
   * - column_read
     - 5
     - 4 to 5 s
     - 22 s
     - none
   * - replica_delay
     - 5
     - 46 to 64 s
     - 244 s
     - none
   * - pattern
     - 8 (5 corners, 2 mismatch samples, 0.7 V)
     - 1168 to 1618 s
     - 11608 s
     - 600 s
   * - full_array
     - 1
     - 2870 s
     - 2870 s
     - 1800 s
   * - standby
     - 1
     - 107 s (run alone)
     - 107 s
     - 120 s
   * - supply
     - 1
     - 615 s
     - 615 s
     - 180 s

The total is about 265 CPU minutes against the plan's 155. The sign-off run
took 48 minutes on eight cores, and the standby run was lost to memory there
(see the design failure note on it); runs are now limited to five at once,
which puts the expected wall time near 60 minutes on this machine and about
135 minutes on two cores, over the 120 minutes that CI allows there.

2. Where the time goes
======================

A pattern run costs about 50 accepted time points at each clk edge, with
four to five Newton iterations each, and about 10 ms an iteration for the
2,600 devices of the reduced array and its periphery. The steps were cut as
follows, each measured on a 10 us window of the pattern deck at tt:

- KLU instead of Sparse: factor time 8.7 s to 0.9 s in a 3 us window.
- A largest step of 100 ns between events.
- Load cells with capacitors in place of their access devices: 1,125
  devices fewer.
- A relative tolerance of 3e-3: 28% fewer time points.
- One calibration read a cycle instead of every other cycle: 111 calibration
  cycles instead of 196.

The pattern and full_array runs are still over budget. The next cuts are a
shorter user sequence at the corners that only need errors, and fewer
devices in the bench's kit buffers and pin drivers.
