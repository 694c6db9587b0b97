Bitcell write trip at fs 70 C
=============================

The first bitcell had a 0.42/0.15 pull-up, a 0.84/0.15 pull-down and a 0.42/0.15 access
device. In cell_margins at fs_70C_0v80 (schematic, no mismatch) the write bitline sweep never
flipped the cell, so write_margin_mv had no value. A 0.42/0.30 pull-up with a 0.84/0.15 access
device still gave only 117 mV.

At fs 70 C the access nfet does not conduct until its gate is about 0.55 V above the bitline,
while the pfet carries six times the nfet current at equal size. A longer pull-up fixes the write
but starves the restore at sf 0 C (see bitcell_restore_sf.rst).

Two kit facts gave the margin back. An nfet_01v8 at L 0.25 carries three times the current of
one at L 0.15 at fs 70 C (3.6 against 1.2 uA for W 0.42), and narrow fingers carry the most per
micron. The access device is now four fingers of 0.55/0.25 a side, and the pull-down is narrow
(0.42/0.40) so that the trip point of the other inverter stays high. The write trip at
fs_70C_0v80 is now 200 mV mean over 30 samples, 161 mV at mean minus 3 sigma.
