=====================
sunretainsram model
=====================

The read model (``model/read_model.py``) gives the bitline split at sense
enable and the bit-error rate against the delay code, from figures of block
runs at one corner and supply. Its equations stand at the top of the file:
the charge that one cell draws from its bitline until sense enable,
``q_cell(code) = q_cell0 + code * q_step``, on the read bitline's
capacitance, ``split = q_cell / c_bl``; and the bit-error rate as the
Gaussian tail of the split against the sense amp's offset and the spread of
the read current.

1. Bench
========

``model/bench.py`` is the command bench ``model`` of the sign-off
configuration, which judges the specification's model_split row at
tt_27C_0v80 by its figure split_error_pct. It runs three decks on the
listed cells, the bitcell extracted:

- cell charge: eight read slices, one a delay code, each with its own read
  enable driver (read_timing, with 60 um of pfet gate for what rde drives in
  the other columns and rows), a replica row and delay chain whose x drives
  the cut of a footer under one selected row driver, and the sixteen cells
  of that row (sram8t_load) reading onto bitlines held at VDD, with the
  core's wire estimates on x (5 fF), rde and sae (10 fF each). The charge
  from clk rising to sense enable, over sixteen, gives q_cell at each code,
  and a straight line through the eight gives q_cell0 and q_step;
- bitline capacitance: one column (sram_column) with sixteen cell loads,
  precharge off, discharged by a 0.2 uA probe for 20 ns;
- reference: the read path bench's deck at delay code 1, the code that
  calibration gives at tt_27C_0v80 (macro core, reduced array, far row read
  after its neighbour at 5 MHz), whose 16 far-row splits at sense enable
  are the transistors' figure.

split_error_pct is the model's split at code 1 against the mean of the 16
transistor splits. The bench takes about 2.5 CPU minutes on the present
machine. The bit-error rate needs the sense amp's offset sigma and the read
current's spread, which no block run of the bench gives yet, so it prints
none.

2. Result
=========

``signoff sim signoff/sunretainsram.toml model --corner tt_27C_0v80``
(run model7, schematic periphery, extracted cell) gives:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - tt_27C_0v80
   * - c_bl
     - 36.7 fF
   * - q_cell at code 0, 1, 7
     - 0.943, 1.889, 8.215 fC
   * - q_cell0, q_step (line)
     - 0.861, 1.046 fC
   * - model split at code 0, 1, 7
     - 23.4, 51.9, 222.8 mV
   * - transistor split at code 1, mean of 16 (least)
     - 64.4 mV (63.3)
   * - split_error_pct
     - 19.4 %, against at most 15

The row is not met. In the slice, the read wordline falls through VDD/2
1.93 ns after rde (1.85 ns in the reference), x 5.95 ns after it (6.03 ns)
and sense enable 10.6 ns after it (11.0 ns).

3. Attempts
===========

The bench was built up in one session; each step below was one run of the
same command at tt_27C_0v80.

1. Tracking alone: the charge that the seven copies draw from x until x
   reaches the level at which a static sweep of x halves the row's read
   current (0.59 V), shared by the copies and scaled by the cell's current
   over a copy's (1.67 against 1.57 uA). The model gave 125 mV against
   64 mV (95 %): the read current does not follow the copies' current at
   the start and end of a window of about 3 ns.
2. The same charge taken to sense enable: 390 mV (505 %), since the
   replica's own cut stays on and x falls to near 0 V by sense enable,
   long after the row's cut has ended the read.
3. The charge of the row itself, with the row driver, the footer and x in
   one slice, and rde from an ideal 0.5 ns edge: 44.0 mV (31.7 %). rde
   reached the read wordline in 0.97 ns against 1.85 ns in the reference.
4. As 3 with rde from its own read_timing and the gate load of the other
   columns and rows: 47.9 mV (25.6 %); x then fell 0.4 ns ahead of the
   reference's.
5. As 4 with the core's wire estimates on x, rde and sae: 51.9 mV
   (19.4 %), x within 0.1 ns of the reference.

The model falls short by about 12 mV at code 1. Copies of the reference
and slice decks of attempt 4 with node voltages sampled every 0.5 ns (run
by hand with the run's header, tt_27C_0v80) show where. The reference's conducting bitline
falls 46 mV in the 3 ns after the read wordline falls, and the slice's
cell draws 1.26 fC in the same 3 ns, 34 mV on 36.7 fF. The reference's
read wordline reaches 0.106 V at its lowest against 0.129 V in the slice,
with the same sixteen read currents on the row; both then rise to about
0.25 V as the cut closes. Rde rises through the bitlines' precharge gates
and lifts both bitlines about 7 mV above VDD before the read in the
reference. Why the slice's wordline stays higher has not been traced; at
about 0.2 V of overdrive, 23 mV of wordline is of the order of the current
that the slice lacks.
