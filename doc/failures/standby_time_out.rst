Standby run over its time limit
===============================

What failed
-----------
The standby bench at ff_70C_0v80 (schematic, whole macro, controller as kit
cells) was stopped by ``signoff sim`` after 30 minutes without a result. The
same bench took 107 s on the first macro.

A rerun of the first microsecond alone (benches/tolerance_window.py on the
same run folder, with ``.option acct``) had printed nothing and written no
waveform after 8.5 minutes, and was stopped. So most of the time is spent
before or near the start of the transient, not over the 16.8 us that the
bench simulates.

Cause
-----
Not found. Two things changed since the 107 s run, and no run has separated
them. The core now has a supply port for each block group and new bitcell
sizes. The bench's rig now connects the core and the controller itself, with
an ammeter on each group's supply, takes its pin drivers from
benches/pin_driver.inc, and loads dout with the input stage of
sky130_fd_sc_hd__buf_2 in place of the whole cell.

Fix
---
None yet. The next run is the bench with the earlier rig on the present
cells, which separates the two changes.
