=======================================
sunretainsram sense-decision time step
=======================================

Each column's StrongARM regenerates within a few nanoseconds of sense
enable (SAE). In that time its internal nodes (xs and xr) fall from VDD
towards ground, and the output whose side fell first goes low and sets the
output latch. Before SAE only the read bitlines and the timing node move,
and slowly, so ngspice lets its time step grow to several nanoseconds. A
step that spans the regeneration ends with both internal nodes near ground,
and the outputs then resolve on what is left of the difference, which can
be the decision of the read before. The pattern bench's calibration reads
met this at sf_0C_0v80 and delay code 4 (Design review of the architecture
plan, section 4, H2).

This note holds a short testbench that shows the hazard without the
controller, and the runs that compare solver settings on it. Every figure
comes from ngspice on the extracted bitcell (the sign-off configuration
gives sram8t_cell its layout, built by ``make build``), the extracted cell
load in the other 225 places of the reduced array, and the schematic
periphery. The runs of sections 2 to 4 were made on the standard-threshold
periphery, before the read path moved to the kit's low-threshold devices
and calibration to 5 MHz; section 5 holds the runs on the present netlists.

1. Testbench
============

The testbench is the macro core without its controller, the reduced array
as in the read_path testbench, with the transistor cells set to the
checkerboard by ``.ic`` (word r holds 0x5555 when r is even and 0xAAAA when
odd). It reads word 15 first, the last word of a probe, and then words 0 to
15 in order through the user port at 5 MHz (clk high 100 ns), with the address
50 ns ahead of each edge and the code pins held at the delay code. Each read
therefore flips every dout bit against the one before. The delay code is the
deck's ``.param code`` (4 in the committed decks), which ``--at code=N``
overrides. The generator writes one deck for each solver setting, and a
configuration outside the sign-off adds them as benches.

The testbench prints the figures listed below for the 16 counted reads.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - sense_rK
     - decision of the column 15 sense amp in read K at clk falling: 1 when
       s_b is low, 0 when r_b is low, 0.5 when neither output has fallen
       by VDD/2 below the other
   * - dout_rK
     - the 16 dout bits of read K at clk falling, where the controller
       registers dout, as a word (threshold VDD/2)
   * - split_mv_rK
     - column 15 split at SAE rising, positive the right way, 0 when SAE
       comes after clk falling
   * - wrong_bits
     - dout bits that differ from the checkerboard, over the 16 reads
   * - wrong_sense
     - column 15 decisions that are wrong or missing
   * - split_mv
     - least column 15 split at SAE over the 16 reads
   * - sae_ns
     - latest SAE after clk rising
   * - delay_code
     - the code the run used

Column 15 is the transistor column: each of its 16 cells is a bitcell, so
its sense amp is the one that the pattern bench scores in every read.

The settings below differ only in their ``.option`` and ``.tran`` lines,
after the sign-off's own ``klu reltol=3e-3``. The sign-off's ``set
xtrtol=3`` sets trtol only in decks with XSPICE devices, so a plain deck
states trtol itself (ngspice's default is 7). The windowed settings add a
source that drives nothing and whose PWL corners fall every 1 or 2 ns from
clk rising to clk falling. ngspice places a time point at every corner of
a PWL source and cuts the step after it to a tenth of the gap, so the step
is held to about 0.5 ns (1 ns corners) or 1 ns (2 ns corners) while clk is
high (0.52 and 1.06 ns on a small RC deck run by hand) and is left alone
while clk is low.

.. list-table::
   :header-rows: 1
   :widths: 20 38 14 28

   * - Setting
     - Options
     - Step limit
     - Time points while clk is high
   * - pattern
     - reltol=1e-3 trtol=3
     - 100 ns
     - none
   * - reference
     - reltol=1e-3 trtol=3
     - 1 ns
     - none
   * - window
     - reltol=1e-3 trtol=3
     - 100 ns
     - every 1 ns
   * - window2
     - reltol=1e-3 trtol=3
     - 100 ns
     - every 2 ns
   * - trtol1
     - reltol=1e-3 trtol=1
     - 100 ns
     - none
   * - trtol7
     - reltol=1e-3 trtol=7 (ngspice's default trtol)
     - 100 ns
     - none
   * - chgtol
     - reltol=1e-3 trtol=3 chgtol=1e-15
     - 100 ns
     - none
   * - reltol3
     - reltol=3e-3 trtol=3
     - 100 ns
     - none
   * - reltol3_window, reltol3_window2, reltol3_trtol1, reltol3_chgtol
     - as window, window2, trtol1 and chgtol with reltol=3e-3
     - 100 ns
     - as named

The pattern setting is the pattern bench's own (reltol 1e-3 from the deck,
trtol 3 from ``set xtrtol=3``, ``.tran 10n END 0 100n``). The reltol3
setting is the sign-off's own, which the full_array bench keeps.

2. Runs at sf_0C_0v80, code 4
=============================

The pattern and reference runs come from ``make sense-step SENSE_CODE=4``,
which runs ``signoff sim benches/sense_step.toml sense_step_pattern
--corner sf_0C_0v80 --samples 0 -j 1 --at code=4 --out
build/sense_step/code4/pattern`` and the same for the reference, two at a
time, and then compares them. Every other run is the same command with its
own bench and ``--out build/sense_step/record/SETTING``. The CPU time is
ngspice's own analysis time from the run log. The machine ran other
simulations alongside (load average about 5 on eight cores), which made the
pattern and reference runs 25 to 30 % slower than the same decks on a
quieter machine earlier.

The table gives every setting against the reference: the decisions that
differ out of 272 (16 dout bits and the column 15 sense amp in each of 16
reads), the wrong bits and sense decisions, and the least split.

.. list-table::
   :header-rows: 1
   :widths: 20 17 12 12 13 13 13

   * - Setting
     - Differing decisions
     - Reads that differ
     - Wrong dout bits
     - Wrong sense decisions
     - Least split
     - CPU minutes
   * - reference
     - (reference)
     -
     - 0
     - 0
     - 27.7 mV
     - 4.70
   * - pattern
     - 0, agrees
     -
     - 0
     - 0
     - 28.1 mV
     - 4.05
   * - window
     - 0, agrees
     -
     - 0
     - 0
     - 26.4 mV
     - 7.86
   * - window2
     - 0, agrees
     -
     - 0
     - 0
     - 26.5 mV
     - 5.08
   * - trtol1
     - 17, disagrees
     - 10
     - 16
     - 1
     - 28.0 mV
     - 4.77
   * - trtol7
     - 144, disagrees
     - all 16
     - 128
     - 16
     - 20.4 mV
     - 2.04
   * - chgtol
     - 0, agrees
     -
     - 0
     - 0
     - 28.0 mV
     - 5.71
   * - reltol3
     - 158, disagrees
     - all 16
     - 143
     - 15
     - 22.5 mV
     - 2.98
   * - reltol3_window
     - 0, agrees
     -
     - 0
     - 0
     - 27.0 mV
     - 7.09
   * - reltol3_window2
     - 0, agrees
     -
     - 0
     - 0
     - 26.9 mV
     - 4.32
   * - reltol3_trtol1
     - 0, agrees
     -
     - 0
     - 0
     - 28.2 mV
     - 4.02
   * - reltol3_chgtol
     - 92, disagrees
     - 1, 3, 4, 5, 8, 9, 11, 12, 13, 15
     - 82
     - 10
     - 26.4 mV
     - 3.09

The reference itself was checked once against a tighter run: the reference
run's netlist (the run.sp that signoff wrote) with reltol 1e-4, trtol 1 and
a 0.25 ns step limit, run by hand with ``ngspice -b -r``, gave the same 272
decisions in 13.2 CPU minutes.

3. Findings at 5 MHz
====================

On the present design the pattern setting gives the same decisions as the
reference at 5 MHz, so the testbench does not reproduce the pattern bench's
failure at that setting. It does catch the hazard at every setting next to
it: at the sign-off's reltol 3e-3 and at trtol 7 every read differs, and at
trtol 1 one read does, although trtol 1 takes smaller steps than trtol 3.
The column 15 split is 28 mV the right way in each of those reads.

A rerun by hand of the trtol1 netlist with the sense amp's internal nodes
saved shows the failing read 10 (a stored 0). At 77.9 ns after clk rising
xr was at 0.33 V and xs at 0.54 V, the right way. The next step took
4.0 ns, and at its end both were below 0.08 V. s_b then fell first, and the
sense amp repeated the decision of read 9. The reference crossed the same
phase in steps of 1 ns or less.

Which setting fails depends on where the large steps happen to fall, not on
how small the tolerance is. A tolerance change (trtol 1 or chgtol 1e-15)
agrees at one of the two reltols and disagrees at the other, so neither is a
cure. Only the windowed step bounds agreed at both reltols, and the 1 ns
limit is the reference itself.

The cheapest candidate that agrees at both reltols is window2, which holds
the step to about 1 ns while clk is high: 5.08 CPU minutes at reltol 1e-3
and 4.32 at 3e-3, against 4.70 for the reference's global 1 ns limit and
4.05 for the pattern setting. At the sign-off's reltol alone trtol 1 is
cheaper (4.02 minutes), but it fails at reltol 1e-3. The windows cost as
much as a global limit
here because clk is high for half of every 5 MHz cycle, and corners every
1 ns cost more than a 1 ns limit (7.86 minutes), since each corner cuts the
step after it to a tenth. A window saves time only where the reads are a
small part of the run.

4. Calibration clock
====================

The pattern bench calibrates at 1.25 MHz (clk high 400 ns), and on the
present design the 5 MHz reads differ from its calibration reads. With
100 ns of clk low the timing node x is restored only to 0.61 V at sf 0 C and
code 4 (the reference run's netlist rerun by hand with x saved), so x
reaches the cut sooner, and the column 15 split at SAE is 26 to 31 mV (40 to
42 mV in read 15, the far row) where the calibration reads see 69 to 83 mV.
The dout bits that rise are at 0.47 to 0.55 V when clk falls, just past the
controller's VDD/2 threshold.

The four decks with the suffix ``_cal`` run the same reads at 1.25 MHz. The
table gives them against reference_cal.

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 12 12 12 12

   * - Setting at 1.25 MHz
     - Differing decisions
     - Reads that differ
     - Wrong dout bits
     - Wrong sense decisions
     - Least split
     - CPU minutes
   * - reference_cal
     - (reference)
     -
     - 0
     - 0
     - 74.2 mV
     - 10.08
   * - pattern_cal
     - 0, agrees
     -
     - 0
     - 0
     - 73.7 mV
     - 3.32
   * - reltol3_cal
     - 0, agrees
     -
     - 0
     - 0
     - 70.9 mV
     - 2.88
   * - trtol7_cal
     - 152, disagrees
     - all 16
     - 136
     - 16
     - 70.3 mV
     - 2.64

At 1.25 MHz the column 15 splits are those of the pattern bench's failing
reads (70 to 82 mV, 109 to 115 mV on the far row). The pattern setting and
the sign-off's reltol agree with the reference there too. At trtol 7 the
column 15 sense amp repeats the previous read's decision in all 16 reads
against splits of 70 to 79 mV the right way (109 mV on the far row). That
is the failure of the pattern bench's calibration reads, where 14 of 16
reads repeated the decision before them. The testbench therefore
catches the hazard at the calibration clock as well, one setting coarser
than the pattern bench's. A plain deck steps differently from the
co-simulated bench, whose bridges and controller add time points of their
own, so agreement on this testbench does not clear a setting for the
pattern bench. It only rules out the settings that fail here.

5. Present netlists, codes 2 and 4
==================================

The runs below are on the present netlists (low-threshold read path,
calibration at 5 MHz), at sf_0C_0v80, where the pattern bench calibrates
to code 3, so that code 2 is the lowest passing code. Each is one
``signoff sim benches/sense_step.toml`` run with ``--at code=N``, three to
five simulations at once, so their CPU times vary with the load by 10 to
20 %. The settings added for them, each a deck of the generator:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Options
   * - reltol3_probe
     - reltol=3e-3 trtol=3 and the step probes of ``benches/stimulus.py``:
       each sense amp's s_b, r_b, xs and xr copied by a voltage-controlled
       source across 10 pF, and each column's read bitline split across
       1 pF, so that the local error test holds those waveforms to reltol
   * - reltol2_probe
     - as reltol3_probe with reltol=2e-3
   * - reltol3_trtol7_probe
     - as reltol3_probe with trtol=7
   * - reltol3_chgtol13_probe
     - as reltol3_probe with chgtol=1e-13
   * - bypass
     - the pattern setting with device bypass (``bypass=1``): a device
       whose terminal voltages moved less than the tolerances since its
       last evaluation keeps that evaluation
   * - reltol3_bypass
     - reltol=3e-3 trtol=3 and device bypass

.. list-table::
   :header-rows: 1
   :widths: 24 8 18 11 13 12 14

   * - Setting
     - Code
     - Against the reference
     - Wrong dout bits
     - Least split
     - Latest SAE
     - CPU seconds
   * - reference
     - 2
     - (reference)
     - 0
     - 54.88 mV
     - 24.61 ns
     - 548
   * - pattern
     - 2
     - agrees
     - 0
     - 55.02 mV
     - 24.71 ns
     - 429
   * - reltol3
     - 2
     - agrees
     - 0
     - 50.87 mV
     - 24.91 ns
     - 284
   * - reltol2_probe
     - 2
     - agrees
     - 0
     - 51.17 mV
     - 24.25 ns
     - 414
   * - reltol3_probe
     - 2
     - agrees
     - 0
     - 51.98 mV
     - 25.41 ns
     - 311
   * - reltol3_trtol7_probe
     - 2
     - 28 of 272 differ
     - 14
     - 43.18 mV
     - 26.41 ns
     - 251
   * - reltol3_chgtol13_probe
     - 2
     - 69 of 272 differ
     - 68
     - 29.26 mV
     - 24.77 ns
     - 255
   * - bypass
     - 2
     - agrees
     - 0
     - 54.82 mV
     - 24.47 ns
     - 280
   * - reltol3_bypass
     - 2
     - 12 of 272 differ
     - 6
     - 50.82 mV
     - 24.87 ns
     - 216
   * - reference
     - 4
     - (reference)
     - 0
     - 90.28 mV
     - 29.04 ns
     - 489
   * - pattern
     - 4
     - agrees
     - 0
     - 89.97 mV
     - 29.54 ns
     - 393
   * - reltol3
     - 4
     - agrees
     - 0
     - 98.41 mV
     - 29.18 ns
     - 323
   * - bypass
     - 4
     - agrees
     - 0
     - 90.36 mV
     - 29.30 ns
     - 314

Since the CPU times follow the load, the pattern and bypass decks at code 2
were rerun by hand side by side, with ``.option acct`` added: 14156 Newton
iterations (2036 accepted and 561 rejected time points) and 388 seconds of
analysis time without bypass, 13310 iterations (1983 and 517) and 282
seconds with it, of which device loading took 238 and 170 seconds. The
reltol2_probe deck, rerun the same way, took 13339 iterations (1846 and
574).

On the present netlists the testbench no longer shows the hazard at the
sign-off's reltol: 3e-3 gives the reference's decisions at both codes. It
moves the least split, though, by -4.0 mV at code 2 and +8.1 mV at code 4,
and the probes do not bring it back: at 2e-3 with probes it is 3.7 mV low
at code 2. Copies of the reltol3 netlist at code 4 run by hand gave 97.1 mV
with the sense amp probes alone, 94.9 mV with the split probes at 1 or
10 pF as well, 87.1 mV (SAE 1.6 ns late) with probes on the 16 read
wordlines too, and 88.9 mV at reltol 2e-3 with the sense amp and split
probes. Probes on the sense amps, the splits and the read wordlines
therefore do not hold the split's error, which was not traced further, and
only reltol 1e-3 keeps it within 0.3 mV. The probes
do not guard the decisions either: with them, trtol 7 and chgtol 1e-13 both
latch wrong bits, and at chgtol 1e-13 the least split falls to 29 mV. Device
bypass keeps reltol 1e-3, gives the reference's decisions and its least
split within 0.1 mV, and cuts the analysis time by about a quarter, so the
pattern and full-array benches run with it (CPU record, section 8). With
the sign-off's reltol, bypass latched 6 wrong bits at code 2, so the full
array, which measures no split, keeps reltol 1e-3 as well.

6. Not done
===========

None of the candidates of sections 2 to 4 was timed on the full pattern
deck. The windows in those decks follow clk high, which lasted 400 ns in
each of the pattern bench's 114 calibration cycles then, so a window there
would have held about 46 us of its 104 us to steps of about 1 ns, more than
any candidate could save. The settings of section 5 were run at sf_0C_0v80
only, at codes 2 and 4; of them only bypass was run on the pattern and
full-array decks (CPU record, section 8).

7. Rerunning
============

``make sense-step SENSE_CODE=N`` runs the bypass setting, which is the
pattern bench's, and the reference setting at
sf_0C_0v80 and code N, two runs at a time, each with its own folder under
``build/sense_step/codeN``, and prints the decisions of both side by side.
``SENSE_CLOCK=_cal`` runs the 1.25 MHz decks in place of the 5 MHz ones
(the bypass deck at 1.25 MHz has not been run). The
target ends with ``agree`` or ``disagree`` and the count of differing
decisions, and exits non-zero on a disagreement, a failed run, a missing or
failed figure or a code other than N. The comparison script takes any two
run folders, for example a candidate against the reference::

    python3 benches/sense_step_compare.py --code 4 build/sense_step/record/window2 build/sense_step/code4/reference

The generator writes every deck at code 4 by default. A run at another code
needs only ``--at code=N``.
