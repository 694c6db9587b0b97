Bitcell restore at sf 0 C
=========================

With a 0.42/0.18 pull-up and six access fingers a side, cell_margins at sf_0C_0v80 gave
restore_ns of 40 ns without mismatch, but 65 ns mean and 151 ns worst over 30 samples, with
three samples past the 100 ns budget. A 1.0/0.25 pull-up with four fingers still gave 100 ns
worst.

The pull-up runs below threshold at sf 0 C, so its current follows its threshold mismatch
exponentially, and a 0.42 um pfet has the largest mismatch and, through the narrow-width effect,
the highest threshold at sf. A wider pfet at a longer channel keeps the fs 70 C current, which
sets the write trip, while it gains current at sf 0 C (1.0/0.23 carries 39 nA there against
35 nA for 0.42/0.18, at 3.3 against 4.7 uA at fs 70 C).

The pull-up is now 1.0/0.23 and the pull-down 0.42/0.40. restore_ns at sf_0C_0v80 is 37 ns
without mismatch, 49 ns mean and 83 ns worst over 30 samples.
